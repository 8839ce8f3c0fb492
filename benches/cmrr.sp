PRESLA common-mode rejection at 1 kHz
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

* One circuit carries both runs, so a mismatch sample sees its own differential and common-mode gain.
.control
alter vid acmag=1
ac lin 1 1k 1k
let adm = mag(v(outp)-v(outn))
alter vid acmag=0
alter vcm acmag=1
ac lin 1 1k 1k
let acm = mag(v(outp)-v(outn))
let cmrr_db = 20*log10(ac1.adm/acm)
echo "gain_dm = $&ac1.adm"
echo "gain_cm = $&acm"
echo "cmrr_db = $&cmrr_db"
.endc
.end
