.subckt presla_input VDD VSS INP INN OUTP OUTN VBT VBC GAIN_SEL

* TAILS
* pfet_01v8 for its high threshold, so the stack leaks little when down, L 2 um for output resistance and low flicker noise
XMT1 T1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.2 pd=266.8 ps=289.6
XMT2 T2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.2 pd=266.8 ps=289.6
* cascodes at 0.1 V overdrive keep the tail output resistance above 20 Mohm for CMRR
XMC1 S1 VBC T1 VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=18.6 pd=133.4 ps=144.8
XMC2 S2 VBC T2 VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=18.6 pd=133.4 ps=144.8

* PAIR
* lvt for headroom, L 2 um halves g_ds and its mismatch for CMRR at the hot corner, W/L and gm/I kept, 4000 um2 a side for low flicker noise
* bodies at their own sources, each side in its own n-well
XMP1 OUTN INP S1 S1 sky130_fd_pr__pfet_01v8_lvt w=2000 l=2 nf=200 ad=290 as=295 pd=2258 ps=2289
XMP2 OUTP INN S2 S2 sky130_fd_pr__pfet_01v8_lvt w=2000 l=2 nf=200 ad=290 as=295 pd=2258 ps=2289

* DEGENERATION
* one 2R_S body of 2.44 kohm, no DC current flows in it; its length trims the gain to 2.0 at tt
XRS S1 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=20.2

* HIGH-GAIN PATH
* R_P, gate, R_P in parallel with 2R_S takes the gain to 4.0; the gate sits at the path's middle,
* where only the sources' common mode lies. R_P is a short body at the width of R_S and R_D, so
* about 0.14 kohm of its 0.24 kohm is the kit's head, which tracks the body within 1.5 % over the corners;
* its length trims the high gain to 4.0 at tt
XRP1 S1 P1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.88
XRP2 P2 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=0.88
* the nfet carries the low source levels of the fast corner, the pfets the high ones of the slow
* corner, where the nfet is off; 16 to 40 ohm over the sources' range at every corner, under a
* tenth of 2R_P
XSN P1 GAIN_SEL P2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=11.35 as=11.35 pd=74.54 ps=74.54
* each pfet half in its own n-well at one end of the gate, since a body at VDD adds up to 0.15 V
* to |V_T| at the low source levels and steepens R_on against the common mode
XSPA P1 GAIN_SELB P2 P1 sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=18.85 as=17.4 pd=137.54 ps=126.96
XSPB P1 GAIN_SELB P2 P2 sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* inverter sized for the pfets' 0.8 pF of gate
XIP GAIN_SELB GAIN_SEL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN GAIN_SELB GAIN_SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRAIN LOADS
* R_D of 4.07 kohm as two series pairs of parallel 4.07 kohm units, 392 um2 of body a side for 0.2% matching
* the length sets V_ocm = I_t R_D near 0.27 V at slow and cold, where INL is set by (50 mV/V_ocm)^2
XRD1A OUTN DN1 VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD1B OUTN DN1 VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD1C DN1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD1D DN1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD2A OUTP DP1 VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD2B OUTP DP1 VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD2C DP1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
XRD2D DP1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=34.4
.ends presla_input
