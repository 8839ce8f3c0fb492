# Input stage: mirrored capacitance and drain-path resistance

The redrawn input stage (four equal pair pieces A B B A, dummy gates, 2R_S beside the R_D array) meets both the 2 % capacitance match and the 5 ohm drain-path budget, so we did not need to redraw it. One small fault turned up on the way: the VSS port label was written on met3.

## Capacitance

We add up every wiring capacitor of the sign-off extraction that touches a net, so coupling between two nets counts on both. The figures come from the extracted layout, from `signoff run signoff/presla_input.toml` (its pex check) followed by `python3 layout/wiring.py capacitance build/signoff/presla_input/netlists/presla_input.spice`. Magic gives one capacitance set with no corner. The same run gives a gain of 1.971 to 2.012 V/V over tt, slow and fast on this extraction. For the first drawing, we ran the same two commands on a scratch copy.

| Nets | First drawing (fF) | Difference | This drawing (fF) | Difference |
|---|---|---|---|---|
| INP / INN | 726.6 / 686.5 | 5.84 % | 768.1 / 773.1 | 0.65 % |
| S1 / S2 | 1670.0 / 1583.9 | 5.44 % | 1828.8 / 1819.3 | 0.53 % |
| OUTP / OUTN | 713.3 / 728.9 | 2.19 % | 800.9 / 792.0 | 1.13 % |

The difference is taken against the smaller value. The largest couplings are matched side for side: INN to S2 is 467.0 fF and INP to S1 459.8 fF, OUTP to S2 451.2 and OUTN to S1 445.0, and INN to OUTP 248.4 and INP to OUTN 247.5. In the extracted netlist the two sides also have the same junction area: 745.3 um² at each of S1 and S2, and 290.0 um² at each of OUTN and OUTP.

## Drain-path resistance

Sign-off extracts capacitance only, so we used Magic's resistance extraction on the flattened stage. `make layout-wiring` runs extresist in build/wiring and then `python3 layout/wiring.py resistance build/wiring`. That script hands ngspice the network of OUTN, OUTP, DN1, DP1 and VSS, with each R_D unit replaced by an ideal 4 kohm. It drives 1 A into an output port with the VSS port at ground and reads the voltages at the unit heads. The figures come from the extracted layout, with the kit's nominal sheet and via resistances; the R_D units are ideal, so no corner applies. For the first drawing, we ran the same extraction and script on a scratch copy.

For each R_D head, Magic lumps everything from the poly terminal to the first bus node into one resistor. Lumps whose met1 stubs differ by 6.0 and 7.1 um differ by 0.052 ohm/um, which is met1 at 0.125 ohm/sq over 2.4 um, so the part that does not depend on the stub is 5.30 ohm. Of that, 0.19 ohm is mcon (48 cuts) and 0.13 ohm is via1 (36 cuts). The remaining 4.99 ohm is the poly contact, which the kit model's head resistance already includes, so the script takes it off every R_D head.

| Path (ohm) | First drawing, OUTN / OUTP | This drawing, OUTN side | This drawing, OUTP side |
|---|---|---|---|
| Output port to R_D heads | 0.66 / 0.51 | 1.35 | 1.42 |
| DN1 or DP1 between the unit pairs | 0.50 / 0.52 | 0.91 | 0.77 |
| R_D ground heads to VSS port | 2.80 / 2.72 | 1.00 | 0.96 |
| Total, one side driven | 3.97 / 3.75 | 3.27 | 3.15 |
| Total, both sides driven | 6.45 / 6.23 | 3.31 | 3.20 |

In the first drawing, both sides returned through the met1 of the tap ring. With both sides driven, the shared ring raised each side to 6.45 and 6.23 ohm, over the 5 ohm budget. Now each side returns on its own met2 and met3 bus, and the buses join only in the bar at the VSS port. Driving the other side adds 0.04 ohm. At the plan's sensitivity of 0.03 % of gain per ohm in an R_D path, 3.3 ohm raises the gain by about 0.1 %, and the 0.12 ohm difference between the sides is 0.004 %.

These figures leave out two paths. The first is the path from the pair's drains to the output port: no gain current flows between the port and the drains, so it has no effect on the gain. The second is the source trees, which we did not estimate again here. In the OUTN and OUTP rows, the drive point is the corner of the port label's box (x = ±21.35 um, y = −30.1 um).

## VSS label on met3

### What we saw

The GDS carried the VSS label on met3 (70/5), although the script labels it on m2 and the macro above will connect to it on met2.

### Cause

The label at (0, −77.3) sat on a via2 cut of the VSS bar, and Magic writes a label on a via on its upper metal.

### Fix

We centred the bar's via2 cuts, and the via1 cuts from the ring below it, on odd um from −27 to 27 um. That makes both rows mirror images and leaves x = 0 free of cuts. The label keeps its place and is now on met2 (69/5). The VSS return rose from 0.96 and 0.92 ohm to the 1.00 and 0.96 ohm in the table above.
