PRESLA hard macro supply current while powered down, the routed sequencer in transistors
.include cells/presla_top.spice
.param vcm=0.5
.param rarm=3.5k
* GAIN as a fraction of the drivers' supply: 0 as the chip holds it, 1 high, 0.5 a pin left
* at mid-supply, which EN's gate must keep from conducting while down
.param gain_level=0
.include benches/bridge.inc
VID vid 0 0

* SUPPLIES
* the macro has its own supply, the bench drivers another, so VDD carries the macro alone
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* CHIP-SIDE DRIVERS
* 10 MHz clock and the digital inputs reach the macro through kit buffers, as from the chip
VCLKIN clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
VENIN en_in 0 0
VRSTIN rst_in 0 {vdd}
XBCLK clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XBEN en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
XBRST rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
VGAIN gain 0 {gain_level*vdd}

* HARD MACRO
* the routed block's port buffers, clock gate and gated tree sit on VDD with the analog macro
XDUT vdd 0 inp inn outp outn en clk rst_n ready gain presla_top
CLP outp 0 2p
CLN outn 0 2p
CRDY ready 0 5f

* KLU solver, faster than Sparse 1.3 on extracted cells. The configurations leave it out
* of their options, because ngspice's .noise refuses it.
.option klu

.control
tran 1n 6u
meas tran pd_avg avg i(vdd) from=2u to=6u
meas tran ready_max max v(ready) from=2u to=6u
meas tran bias_en_max max v(xdut.bias_en) from=2u to=6u
let pd_ua = -1e6*pd_avg
echo "pd_ua = $&pd_ua"
echo "ready_max_v = $&ready_max"
echo "bias_en_max_v = $&bias_en_max"
.endc
.end
