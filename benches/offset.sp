PRESLA untrimmed input offset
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

* The output at zero input over the small-signal gain, taken from a second point 10 mV away.
.control
op
let out_zero = v(outp)-v(outn)
alter vid dc=0.01
op
let out_step = v(outp)-v(outn)
let gain_dc = (op2.out_step - op1.out_zero)/0.01
let offset_mv = 1000*abs(op1.out_zero/gain_dc)
echo "offset_mv = $&offset_mv"
.endc
.end
