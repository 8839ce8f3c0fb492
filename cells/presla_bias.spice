.subckt presla_bias VDD VSS EN ITAIL ICAS

* CORE
* lvt at the pair's current per square, 5 uA at W/L 62.5 against 80 uA at W/L 1000, so 1/gm tracks R_B
* fingers of 10.42 um, 62.5/6 rounded to 0.01 um
* bodies at their own sources, as in the pair
XM1 VG VG VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=62.52 l=1 nf=6 ad=9.1 as=10.3 pd=70.7 ps=80.5
XM2 D2 VG SB SB sky130_fd_pr__pfet_01v8_lvt w=250.08 l=1 nf=24 ad=36.3 as=39.2 pd=277.4 ps=301.9
* R_B of 17.3 kohm at the width of R_S and R_D, which sets 5 uA with K = 4
XRB VDDC SB VSS sky130_fd_pr__res_high_po w=2.85 l=150

* EQUAL V_SD
* replica of M1 and R_B feeding a diode like the cascode, so the cascode source sits I*R_B under VG
* and M2 sees the V_SD of the diode M1
XM3 VG3 VG3 VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=62.52 l=1 nf=6 ad=9.1 as=10.3 pd=70.7 ps=80.5
XRB3 VG3 SC VSS sky130_fd_pr__res_high_po w=2.85 l=150
XMX VC VC SC SC sky130_fd_pr__pfet_01v8_lvt w=250.08 l=1 nf=24 ad=36.3 as=39.2 pd=277.4 ps=301.9
XMC2 VN VC D2 D2 sky130_fd_pr__pfet_01v8_lvt w=250.08 l=1 nf=24 ad=36.3 as=39.2 pd=277.4 ps=301.9

* NMOS MIRROR
* L 4 um, so the 0.8 V difference in V_DS between the two sides moves the current by about 3.5%
XNA VN VN FA VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNB VG VN FB VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNC VC VN FC VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6

* OUTPUT SINKS
* 20 uA for the tail reference and 10 uA for the cascode bias
XNT1 ITAIL VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNT2 ITAIL VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNT3 ITAIL VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNT4 ITAIL VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNC1 ICAS VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XNC2 ICAS VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6

* POWER-DOWN
* a pfet_01v8 header and nfet_01v8 footers hold the supply off, so no lvt device sits across it
* with its gate at its source; one header serves every lvt branch, so its 1 mV drop is common to M1 and M2
XHEAD VDDC ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XFA FA EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XFB FB EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XFC FC EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um wide, the narrowest whose two strips both take a via at this length
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFN VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFG VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFG3 VG3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* KICK is charged to VDD while EN is low and by the supply edge through CKICK, pulls VG and VC down
* once through MS1 and MS4, and is discharged by MS3 as soon as the mirror conducts, so nothing flows once running
* VC must be kicked too, since with no current its diode holds the cascode MC2 off
XMSP KICK EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCKICK VDD KICK sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMS1 VG KICK SS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS4 VC KICK SS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS2 SS1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 KICK VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends presla_bias
