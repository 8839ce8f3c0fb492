PRESLA transfer, DC sweep over +-50 mV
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

* SOLVER
* The INL is judged to 0.1 % of span, so each point is solved to 1e-5; at the
* default 1e-3 single points of the whole macro landed 0.2 mV off.
.option reltol=1e-5 itl1=500 itl2=500

.control
set wr_singlescale
set wr_vecnames
dc vid -0.05 0.05 0.001
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata transfer.dat vin vout

* HEADROOM
* output common mode at zero input, and the least V_SD of the pair, cascode and tail over the sweep
let vocm = (v(outp)+v(outn))/2
let vocm_v = vocm[50]
let pair_a = vecmin(v(xdut.xinput_s1)-v(outn))
let pair_b = vecmin(v(xdut.xinput_s2)-v(outp))
let cascode_a = vecmin(v(xdut.xinput_t1)-v(xdut.xinput_s1))
let cascode_b = vecmin(v(xdut.xinput_t2)-v(xdut.xinput_s2))
let tail_a = vecmin(v(vdd)-v(xdut.xinput_t1))
let tail_b = vecmin(v(vdd)-v(xdut.xinput_t2))
let pair_vsd = (pair_a+pair_b-abs(pair_a-pair_b))/2
let cascode_vsd = (cascode_a+cascode_b-abs(cascode_a-cascode_b))/2
let tail_vsd = (tail_a+tail_b-abs(tail_a-tail_b))/2
echo "vocm_v = $&vocm_v"
echo "pair_vsd_v = $&pair_vsd"
echo "cascode_vsd_v = $&cascode_vsd"
echo "tail_vsd_v = $&tail_vsd"
.endc
.end
