PRESLA headroom of the tails, cascodes and pair over +-50 mV, whole macro
.include cells/presla.spice
.param vcm=0.5

.param rarm=3.5k
.include benches/bridge.inc
VID vid 0 0

* MACRO, AWAKE AND RELEASED
VDD vdd 0 {vdd}
VEN en_d 0 {vdd}
VCL clamp_d 0 0
VGS gain_sel_d 0 0
XDUT vdd 0 inp inn outp outn en_d clamp_d gain_sel_d presla
CLP outp 0 2p
CLN outn 0 2p

* REPLICA FINGERS
* Extraction renumbers the macro's devices, so V_dsat comes from one kit finger of each unit
* whose terminals copy the extracted nodes; the copies draw nothing from the macro.
ERTD1 rt_d1 0 xdut.xinput_t1 0 1
ERTD2 rt_d2 0 xdut.xinput_t2 0 1
ERTG rt_g 0 xdut.vbt 0 1
ERTS rt_s 0 vdd 0 1
XRT1 rt_d1 rt_g rt_s rt_s sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XRT2 rt_d2 rt_g rt_s rt_s sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29

ERCD1 rc_d1 0 xdut.xinput_s1 0 1
ERCD2 rc_d2 0 xdut.xinput_s2 0 1
ERCG rc_g 0 xdut.vbc 0 1
ERCB rc_b 0 vdd 0 1
XRC1 rc_d1 rc_g rt_d1 rc_b sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XRC2 rc_d2 rc_g rt_d2 rc_b sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29

ERPD1 rp_d1 0 outn 0 1
ERPD2 rp_d2 0 outp 0 1
ERPG1 rp_g1 0 inp 0 1
ERPG2 rp_g2 0 inn 0 1
XRP1 rp_d1 rp_g1 rc_d1 rc_d1 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XRP2 rp_d2 rp_g2 rc_d2 rc_d2 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29

* The node names are those of the macro's flat extraction, so this bench runs
* only where presla is listed with its layout.
.option itl1=500 itl2=500

.control
* both ends and the centre of the sweep
save vdd inp inn outp outn xdut.xinput_t1 xdut.xinput_t2 xdut.xinput_s1 xdut.xinput_s2
save @m.xrt1.msky130_fd_pr__pfet_01v8[vdsat] @m.xrt2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrc1.msky130_fd_pr__pfet_01v8[vdsat] @m.xrc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vid -0.05 0.05 0.05

let tail_vsd_a = v(vdd) - v(xdut.xinput_t1)
let tail_vsd_b = v(vdd) - v(xdut.xinput_t2)
let cascode_vsd_a = v(xdut.xinput_t1) - v(xdut.xinput_s1)
let cascode_vsd_b = v(xdut.xinput_t2) - v(xdut.xinput_s2)
let pair_vsd_a = v(xdut.xinput_s1) - v(outn)
let pair_vsd_b = v(xdut.xinput_s2) - v(outp)
let tail_vdsat_a = abs(@m.xrt1.msky130_fd_pr__pfet_01v8[vdsat])
let tail_vdsat_b = abs(@m.xrt2.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_vdsat_a = abs(@m.xrc1.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_vdsat_b = abs(@m.xrc2.msky130_fd_pr__pfet_01v8[vdsat])
let pair_vdsat_a = abs(@m.xrp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_vdsat_b = abs(@m.xrp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* least margin of either side at any of the three points
foreach device tail cascode pair
  let margin_a = {$device}_vsd_a - {$device}_vdsat_a
  let margin_b = {$device}_vsd_b - {$device}_vdsat_b
  let least_a = vecmin(margin_a)
  let least_b = vecmin(margin_b)
  let least = (least_a + least_b - abs(least_a - least_b)) / 2
  let vsd_least = vecmin({$device}_vsd_a)
  let vsd_least_b = vecmin({$device}_vsd_b)
  let vsd_least = (vsd_least + vsd_least_b - abs(vsd_least - vsd_least_b)) / 2
  let vdsat_most = vecmax({$device}_vdsat_a)
  let vdsat_most_b = vecmax({$device}_vdsat_b)
  let vdsat_most = (vdsat_most + vdsat_most_b + abs(vdsat_most - vdsat_most_b)) / 2
  echo "headroom_{$device}_v = $&least"
  echo "vsd_{$device}_v = $&vsd_least"
  echo "vdsat_{$device}_v = $&vdsat_most"
end
let vocm = (v(outp) + v(outn)) / 2
let vocm_v = vocm[1]
echo "vocm_v = $&vocm_v"
.endc
.end
