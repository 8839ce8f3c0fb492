PRESLA headroom of the input stage over +-50 mV, whole macro
.include cells/presla.spice
.param vcm=0.5

.param rarm=3.5k
.include benches/bridge.inc
VID vid 0 0

* MACRO, AWAKE AND RELEASED
VDD vdd 0 {vdd}
VEN en_d 0 {vdd}
VCL clamp_d 0 0
XDUT vdd 0 inp inn outp outn en_d clamp_d presla
CLP outp 0 2p
CLN outn 0 2p

* The node names are those of the macro's flat extraction, so this bench runs
* only where presla is listed with its layout.
.option itl1=500 itl2=500

.control
* output common mode at zero input, and the least V_SD of the pair, cascode
* and tail over the sweep, at both ends of the common-mode range
foreach cm 0.4 0.6
  alterparam vcm = $cm
  reset
  dc vid -0.05 0.05 0.005
  let vocm = (v(outp)+v(outn))/2
  let vocm_v = vocm[10]
  let pair_a = vecmin(v(xdut.xinput_s1)-v(outn))
  let pair_b = vecmin(v(xdut.xinput_s2)-v(outp))
  let cascode_a = vecmin(v(xdut.xinput_t1)-v(xdut.xinput_s1))
  let cascode_b = vecmin(v(xdut.xinput_t2)-v(xdut.xinput_s2))
  let tail_a = vecmin(v(vdd)-v(xdut.xinput_t1))
  let tail_b = vecmin(v(vdd)-v(xdut.xinput_t2))
  let pair_vsd = (pair_a+pair_b-abs(pair_a-pair_b))/2
  let cascode_vsd = (cascode_a+cascode_b-abs(cascode_a-cascode_b))/2
  let tail_vsd = (tail_a+tail_b-abs(tail_a-tail_b))/2
  if $cm = 0.4
    echo "vocm_low_cm_v = $&vocm_v"
    echo "pair_vsd_low_cm_v = $&pair_vsd"
    echo "cascode_vsd_low_cm_v = $&cascode_vsd"
    echo "tail_vsd_low_cm_v = $&tail_vsd"
  else
    echo "vocm_high_cm_v = $&vocm_v"
    echo "pair_vsd_high_cm_v = $&pair_vsd"
    echo "cascode_vsd_high_cm_v = $&cascode_vsd"
    echo "tail_vsd_high_cm_v = $&tail_vsd"
  end
end
.endc
.end
