.subckt presla_casc VDD VSS EN VBT VBC

* TAIL REFERENCE
* quarter-width copies of the tail and its cascode, so 20 uA here sets 80 uA in each tail
* the bias core sinks its tail current at VBT, below the cascode copy, the low-voltage cascode diode
XMR VR VBT VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=9.6 pd=66.9 ps=73.2
XMRC VBT VBC VR VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=4.4 as=5.2 pd=34.3 ps=40.1

* CASCODE BIAS
* narrow pfet_01v8 diode at 10 uA whose V_SG is the tail V_SD plus the cascode V_SG
XMB VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POWER-DOWN
* pfet_01v8 switches pull both gate lines to VDD while EN is low, turning the tails off
XMOFFT VBT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFC VBC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends presla_casc
