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

.endc
.end
