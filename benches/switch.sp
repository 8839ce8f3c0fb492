PRESLA hard macro presla_top, a change of setting by GAIN with the routed sequencer in transistors
.include cells/presla_top.spice
.param vcm=0.5
.param rarm=3.5k
.include benches/bridge.inc

* INPUT
* +25 mV throughout, the high setting's full scale, so the output steps from 50 to 100 mV and back
VID vid 0 0.025

* SUPPLIES
* the macro has its own supply, the bench drivers another, so VDD carries the macro alone
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* CHIP-SIDE DRIVERS
* 10 MHz clock, reset released at 0.2 us, enable at 1 us; GAIN rises at 4 us and falls at
* 7.03 us, between clock edges, each through a kit buffer
VCLKIN clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
VRSTIN rst_in 0 pwl(0 0 0.2u 0 0.201u {vdd})
VENIN en_in 0 pwl(0 0 1u 0 1.001u {vdd})
VGAININ gain_in 0 pwl(0 0 4u 0 4.001u {vdd} 7.03u {vdd} 7.031u 0)
XBCLK clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XBEN en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
XBRST rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
XBGAIN gain_in 0 0 vdrv vdrv gain sky130_fd_sc_hd__buf_2

* HARD MACRO
XDUT vdd 0 inp inn outp outn en clk rst_n ready gain presla_top
CLP outp 0 2p
CLN outn 0 2p
CRDY ready 0 5f

* KLU solver, faster than Sparse 1.3 on extracted cells. The configurations leave it out
* of their options, because ngspice's .noise refuses it.
.option klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(outp) v(outn) v(ready) v(gain) v(vdd) v(xdut.clamp) v(xdut.gain_sel)
tran 1n 10u
let vout = v(outp)-v(outn)
let gain = v(gain)
let clamp = v(xdut.clamp)
let gain_sel = v(xdut.gain_sel)
let ready = v(ready)
wrdata switch.dat vout gain clamp gain_sel ready
meas tran t_gain_rise when v(gain)={0.5*vdd} rise=1
meas tran t_gain_fall when v(gain)={0.5*vdd} fall=1
meas tran t_ready_fall_1 when v(ready)={0.5*vdd} fall=1
meas tran t_ready_fall_2 when v(ready)={0.5*vdd} fall=2
let ready_rise_ns = 1e9*(t_ready_fall_1-t_gain_rise)
let ready_fall_ns = 1e9*(t_ready_fall_2-t_gain_fall)
echo "ready_lag_rise_ns = $&ready_rise_ns"
echo "ready_lag_fall_ns = $&ready_fall_ns"
echo "t_enable = 1e-6" > switch.par
echo "t_rise = $&t_gain_rise" >> switch.par
echo "t_fall = $&t_gain_fall" >> switch.par
echo "t_end = 10e-6" >> switch.par
echo "span_v = 0.2" >> switch.par
.endc
.end
