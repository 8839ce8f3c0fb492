# Wide met4 jogs of the swapped tracks

## What we saw

The first build of the input stage with swapped tracks failed DRC. KLayout's deck found 16 errors of m4.5ab (0.4 um spacing to met4 wider than 3 um) and Magic's rules 344 of met4.5b and 8 of met4.5a, all at the crossings in the middle of the well gaps (x = ±58.48 um), on the source bars and the output bars.

## Cause

Where two tracks swap nets, one net jogs across on met4 and the other jumps over it on met3. The bars are 4 and 5 um tall, so they count as wide metal, and we had left 0.35 um between the end of one net's bar and the other net's jog. With that fixed to 0.45 um, Magic still found met4.5a: its halo of large metal reaches 0.4 um into the 1 um jog from each bar, and the two halo pieces, 0.2 um apart across the 1 um gap between the tracks, count as features too close to each other, although they belong to one shape.

## Fix

The gaps at the crossing are 0.45 um, and the met4 jogs are 3.1 um wide, so that each jog is large metal itself and the halo covers it whole. The met2 jogs of the gate buses stay 1 um wide. DRC has zero errors in both rule sets.
