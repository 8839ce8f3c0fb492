.subckt stress_block VDD VSS IN OUT BIAS

* SOURCES
XMA A BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2
+ ad=1.16 as=0.58 pd=10.32 ps=5.16
XMB B BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=10.32 ps=5.16

* CASCODE
XMC OUT IN A VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

XR B VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10
.ends stress_block
