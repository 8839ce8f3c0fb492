PRESLA input-referred noise, 10 Hz to 10 kHz
.include cells/presla.spice
.param vcm=0.5
.param high_gain=0
.param rarm=3.5k
.include benches/bridge.inc
VID vid 0 0

* MACRO, AWAKE AND RELEASED
VDD vdd 0 {vdd}
VEN en_d 0 {vdd}
VCL clamp_d 0 0
VGS gain_sel_d 0 {high_gain*vdd}
XDUT vdd 0 inp inn outp outn en_d clamp_d gain_sel_d presla
CLP outp 0 2p
CLN outn 0 2p

.control
set wr_singlescale
set wr_vecnames
alter vid acmag=1
noise v(outp,outn) vid dec 50 1 20k 1
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
