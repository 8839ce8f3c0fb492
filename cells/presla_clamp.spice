.subckt presla_clamp VDD VSS OUTP OUTN CLAMP

* TRANSMISSION GATE
* about 400 ohm at the 0.31 V output level, a tenth of R_D, so the shorted outputs sit within a millivolt
XMN OUTP CLAMP OUTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP OUTP CLAMPB OUTN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INVERTER
XIP CLAMPB CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN CLAMPB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends presla_clamp
