# Unused gate pads of the clamp were under the least m1 area

## What we saw

The first draw of presla_clamp matched its schematic, but `signoff run signoff/presla_clamp.toml --only drc,lvs,pex` failed DRC: KLayout gave 3 errors of m1.6 (least m1 area 0.083 um²) and Magic 9 of met1.6, at the upper pads of both transmission gate devices and the lower pad of the inverter's pfet.

## Cause

The kit's generator contacts a 0.15 um gate at both ends with an m1 pad of 0.29 by 0.23 um, 0.067 um². Where the wiring lands on the pad at one end, the pad at the other end stays alone and too small.

## Fix

Each unused pad is extended away from its device to 0.29 by 0.40 um, 0.116 um². DRC has zero errors in both rule sets. The gate and its pads stay on the axis, so the capacitance from CLAMP to OUTP and to OUTN stays equal (0.117 fF each in the extraction).
