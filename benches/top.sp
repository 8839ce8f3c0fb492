PRESLA hard macro presla_top, wake-up with the routed sequencer in transistors, then a full-scale step
.include cells/presla_top.spice
.param vcm=0.5
.param rarm=3.5k
.include benches/bridge.inc

* INPUT
* +50 mV during the wake-up, stepped to -50 mV at 8 us in 10 ns
VID vid 0 pwl(0 0.05 8u 0.05 8.01u -0.05)

* SUPPLIES
* the macro has its own supply, the bench drivers another, so VDD carries the macro alone
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* CHIP-SIDE DRIVERS
* 10 MHz clock, reset released at 0.2 us, enable at 1 us, each through a kit buffer
VCLKIN clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
VRSTIN rst_in 0 pwl(0 0 0.2u 0 0.201u {vdd})
VENIN en_in 0 pwl(0 0 1u 0 1.001u {vdd})
XBCLK clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XBEN en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
XBRST rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
VGAIN gain 0 0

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
save v(outp) v(outn) v(ready) v(vdd) i(vdd)
* Largest step 10 ns, because the clock edges set their own short steps. A 1 ns step runs
* 1.8 times as long on the flat extracted cell and moves the wake-up by 3 ns at tt.
tran 10n 10u
let vout = v(outp)-v(outn)
let supply = -i(vdd)
let ready = v(ready)
wrdata top.dat vout supply ready
meas tran t_ready when v(ready)={0.5*vdd} rise=1
let ready_us = 1e6*(t_ready-1e-6)
echo "ready_us = $&ready_us"
echo "t_enable = 1e-6" > top.par
echo "t_step = 8e-6" >> top.par
echo "t_end = 10e-6" >> top.par
echo "vin_before = 0.05" >> top.par
echo "vin_after = -0.05" >> top.par
echo "span_v = 0.2" >> top.par
.endc
.end
