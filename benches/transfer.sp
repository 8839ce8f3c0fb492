PRESLA transfer, slow ramp over the input span
.include cells/presla.spice
.param vcm=0.5
.param high_gain=0
.param span_in=50m

.param rarm=3.5k
.include benches/bridge.inc
VID vid 0 PWL(0 {-1.02*span_in} 101m {span_in})

* MACRO, AWAKE AND RELEASED
VDD vdd 0 {vdd}
VEN en_d 0 {vdd}
VCL clamp_d 0 0
VGS gain_sel_d 0 {high_gain*vdd}
XDUT vdd 0 inp inn outp outn en_d clamp_d gain_sel_d presla
CLP outp 0 2p
CLN outn 0 2p

* SOLVER
* The INL is judged to 0.1 % of span, so each point is solved to 1e-5. The sweep
* is a transient ramp of 1 mV/ms (0.5 mV/ms over the high-gain setting's +-25 mV),
* not a .dc: in the kit's hs compatibility mode ngspice solves every .dc point from
* scratch, and most points of the whole macro then fall back to gmin stepping and
* stop wherever that solve ends. The ramp carries each point from the one before.
* The outputs lag it by about 26 ns, 26 nV of input at every point alike, which
* moves neither gain nor INL. The step is held to a tenth of a point: at one point
* a step the gain read 2.7 ppm high. The first millisecond is a lead-in; linearize
* gives the 101 points.
.option reltol=1e-5 itl1=500 itl2=500

.control
set wr_singlescale
set wr_vecnames
save vid outp outn
tran 1m 101m 1m 0.1m
linearize vid outp outn
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata transfer.dat vin vout

.endc
.end
