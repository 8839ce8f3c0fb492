PRESLA whole macro, wake-up with the sequencer acting, then a full-scale step
.include cells/presla.spice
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

* SEQUENCER
* Icarus runs the RTL. The first node of each vector is its most significant bit.
* One threshold at half the supply, because an input between two thresholds reaches Icarus as X,
* and 0 to X to 1 is two rising edges to the flops.
.param vhalf={0.5*vdd}
* The sequencer's gain input is tied to 0, so the macro stays at 2.0 V/V.
VGAIN gain 0 0
ASEQIN [gain en rst_n clk] [gain_d en_d rst_n_d clk_d] seq_in
.model seq_in adc_bridge in_low={vhalf} in_high={vhalf}
ASEQ [gain_d en_d rst_n_d clk_d] [gain_sel_d ready_d clamp_d bias_en_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/presla_seq_cosim.vvp"]
ASEQOUT [gain_sel_d ready_d clamp_d bias_en_d] [gain_sel_a ready clamp_a bias_en_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* MACRO
XDUT vdd 0 inp inn outp outn bias_en_a clamp_a gain_sel_a presla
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
tran 1n 10u
let vout = v(outp)-v(outn)
let supply = -i(vdd)
let bias_en = v(bias_en_a)
let clamp = v(clamp_a)
let ready = v(ready)
wrdata macro.dat vout supply bias_en clamp ready
meas tran t_bias when v(bias_en_a)={0.5*vdd} rise=1
meas tran t_release when v(clamp_a)={0.5*vdd} fall=1
meas tran t_ready when v(ready)={0.5*vdd} rise=1
echo "t_enable = 1e-6" > macro.par
echo "t_step = 8e-6" >> macro.par
echo "t_end = 10e-6" >> macro.par
echo "vin_before = 0.05" >> macro.par
echo "vin_after = -0.05" >> macro.par
echo "span_v = 0.2" >> macro.par
.endc
.end
