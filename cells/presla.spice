.include presla_bias.spice
.include presla_casc.spice
.include presla_input.spice
.include presla_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt presla VDD VSS INP INN OUTP OUTN BIAS_EN_D CLAMP_D GAIN_SEL_D

* CONTROL BUFFERS
* the sequencer drives the analog controls through kit cells
XBUFEN BIAS_EN_D VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
XBUFCL CLAMP_D VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
XBUFGS GAIN_SEL_D VSS VSS VDD VDD GAIN_SEL sky130_fd_sc_hd__buf_2

XBIAS VDD VSS BIAS_EN VBT VBC presla_bias
XCASC VDD VSS BIAS_EN VBT VBC presla_casc
XINPUT VDD VSS INP INN OUTP OUTN VBT VBC GAIN_SEL presla_input
XCLAMP VDD VSS OUTP OUTN CLAMP presla_clamp

.ends presla
