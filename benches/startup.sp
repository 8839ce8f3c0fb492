PRESLA bias start-up from a supply ramp and from an enable edge
.include cells/presla.spice
.param vcm=0.5
.param rarm=3.5k
.include benches/bridge.inc
VID vid 0 0

* SUPPLY AND ENABLE
* the supply ramps in 2 us with the enable following it, then the enable falls at 20 us and rises at 30 us
VDD vdd 0 pwl(0 0 0.5u 0 2.5u {vdd})
VENIN en_in 0 pwl(0 0 0.5u 0 2.5u {vdd} 20u {vdd} 20.002u 0 30u 0 30.002u {vdd})
XBUF en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BIAS CORE WITH ITS LOADS
XBIAS vdd 0 en vbt vbc presla_bias
XCASC vdd 0 en vbt vbc presla_casc
* GAIN_SEL low, the specification's setting
XINPUT vdd 0 inp inn outp outn vbt vbc 0 presla_input
CLP outp 0 2p
CLN outn 0 2p

* KLU solver, faster than Sparse 1.3 on extracted cells. The configurations leave it out
* of their options, because ngspice's .noise refuses it.
.option klu

* The core current is read as the drop across R_B over its typical value.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5n 45u
let ibias = (v(vdd)-v(xbias.sb))/17.3k
wrdata startup.dat ibias
echo "t_ramp = 0.5e-6" > startup.par
echo "t_disable = 20e-6" >> startup.par
echo "t_enable = 30e-6" >> startup.par
echo "t_end = 45e-6" >> startup.par
.endc
.end
