.subckt presla_input VDD VSS INP INN OUTP OUTN VBT VBC

* TAILS
* pfet_01v8 for its high threshold, so the stack leaks little when down, L 2 um for output resistance and low flicker noise
XMT1 T1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.2 pd=266.8 ps=289.6
XMT2 T2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.2 pd=266.8 ps=289.6
* cascodes at 0.1 V overdrive keep the tail output resistance above 20 Mohm for CMRR
XMC1 S1 VBC T1 VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=18.6 pd=133.4 ps=144.8
XMC2 S2 VBC T2 VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=18.6 pd=133.4 ps=144.8

* PAIR
* lvt for headroom, L 1 um for an Early voltage near 4 V, 1000 um2 a side for gm/I near 18 and low flicker noise
* bodies at their own sources, each side in its own n-well
XMP1 OUTN INP S1 S1 sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=100 ad=145 as=150 pd=1129 ps=1160
XMP2 OUTP INN S2 S2 sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=100 ad=145 as=150 pd=1129 ps=1160

* DEGENERATION
* one 2R_S body, no DC current flows in it
XRS S1 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=17.4

* DRAIN LOADS
* R_D of 3.9 kohm as two series pairs of parallel 3.9 kohm units, 375 um2 of body a side for 0.2% matching
XRD1A OUTN DN1 VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD1B OUTN DN1 VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD1C DN1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD1D DN1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD2A OUTP DP1 VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD2B OUTP DP1 VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD2C DP1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=32.9
XRD2D DP1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=32.9

* WIRING ESTIMATE
cw_s1 S1 VSS 40f
cw_s2 S2 VSS 40f
cw_outp OUTP VSS 60f
cw_outn OUTN VSS 60f
cw_vbt VBT VSS 80f
cw_vbc VBC VSS 60f
.ends presla_input
