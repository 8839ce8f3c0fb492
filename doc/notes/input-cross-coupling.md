# Input stage: mirrored couplings

Each net of the input stage matched its partner within 2 % in total extracted capacitance, but the couplings between one side's nets and the other side's did not. Such a coupling turns common mode at the inputs into a differential signal, so we redrew the stage until each coupling matched its mirror image. Two attempts on the way failed, one on a net's total and one on DRC; the DRC failure has a note of its own, "Wide met4 jogs of the swapped tracks".

## What we saw

The figures are the C lines between the two nets in `signoff extract signoff/presla_input.toml presla_input`, and INP and INN to VDD in `signoff extract signoff/presla_analog.toml presla`, both from the extracted layout, before the redraw:

| Coupling | Side P (fF) | Side N (fF) |
|---|---|---|
| INN–S1 against INP–S2 | 8.35 | 2.28 |
| S1–OUTP against S2–OUTN | 9.35 | 2.59 |
| INP–OUTP against INN–OUTN | 7.98 | 6.32 |
| INP–VDD against INN–VDD, analog macro | 0.60 | 2.15 |

## Cause

The A pieces (INP, S1, OUTN) stand outside the B pieces (INN, S2, OUTP), so no mirror of the drawing swaps the two sides, and every bus or bar that runs across the whole stage passes the nets of both. We found six places, by reading which shapes of the two nets lie within Magic's 8 um side halo of each other and by moving one of them in a scratch copy:

- The B pieces' inner gate straps, INN, ran under both source legs in the channel between them.
- The legs' outer edges overlapped the B pieces' drain buses (OUTP) on met2, and the innermost strap of each B piece, beside a leg, was a drain strap.
- The INN bus, the upper of the two gate buses, lay 1.55 um from the A pieces' well taps (S1); the INP bus lay 2 um further from the B pieces' taps (S2). Moving both buses down by 2 um took INN–S1 from 5.25 to 3.82 fF.
- With only an outer gate strap on each piece, the B pieces' straps (INN) faced the A pieces' source edges (S1) across the well gap.
- The INP bus lay next to the OUTP bar over the whole width, while the INN bus lay two tracks away from the OUTN bar.
- In the analog macro, one met5 supply riser ran beside the INN line at the right edge, and none beside the INP line at the left.

## First attempt: a second gate strap on the A pieces

Giving the A pieces back their inner gate straps shielded the B straps from the A sources (INN–S1 2.24 against INP–S2 1.84 fF), but added 31 fF to INP alone: INP 764.7 against INN 731.1 fF, 4.6 % apart, over the 2 % limit.

## Fix

- Each piece has one gate strap, on its outer side, and the B pieces' gate bars stop short of the channel.
- The B pieces' straps start with a drain at the outer end, so that the strap beside each leg is a source strap (S2); the output legs moved under a B source strap, at x = ±20.54 um.
- The pair's drain buses end at the last drain strip, and the source legs are 3.45 um wide instead of 4.5 um, clear of the B pieces' buses.
- A substrate tap in each well gap stands between the B piece's gate strap and the A piece's sources.
- Over the A pieces each pair of tracks swaps its nets (the gate buses, the output bars and the source bars), with a met3 jumper at the middle of each well gap. The track next to a piece's taps and gate bars carries that piece's own net, and each gate bus lies next to its own side's output bar over one half of the length and next to the other side's bar over the other half.
- The analog macro has a met5 supply riser at both edges of the input stage, mirrored.

The same extractions after the fix:

| Coupling | Side P (fF) | Side N (fF) |
|---|---|---|
| INN–S1 against INP–S2 | 1.27 | 1.11 |
| S1–OUTP against S2–OUTN | 2.35 | 2.09 |
| INP–OUTP against INN–OUTN | 6.62 | 6.87 |
| INP–VDD against INN–VDD, analog macro | 2.44 | 2.12 |

The couplings within a side stay matched (INP–S1 438.7 against INN–S2 437.7 fF, INP–OUTN 244.6 against INN–OUTP 246.2 fF), and so do the totals: INP 734.5 and INN 736.2 fF (0.23 %), S1 1796.7 and S2 1784.2 fF (0.70 %), OUTP 774.3 and OUTN 771.8 fF (0.32 %), from `python3 layout/wiring.py capacitance` on the same netlist. What is left of INP–VDD comes from the A pieces' outer gate straps, both INP, about 6 um from the risers.

The narrower legs and the source bars' jumpers add wiring resistance to the source trees. In Magic's resistance extraction of the flattened stage (`make layout-wiring`), with a scratch deck that drives 1 A from the 2R_S head and draws it evenly from the pair's source terminals, the mean drop rose from 7.48 to 7.91 ohm on S1 and from 7.12 to 7.42 ohm on S2. Both drawings share the 4.99 ohm poly contact of the head, which the kit model's head already carries, and the devices' own strips, so the wiring grew by 0.43 and 0.30 ohm, about 0.04 % of gain at the plan's sensitivity, and stays under 3 ohm a side. The drain paths are 3.37 and 3.26 ohm with both sides driven (3.31 and 3.20 before).
