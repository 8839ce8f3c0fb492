# A bare via on the switches' middle strip broke Magic's via rule

## What we saw

With the switches' gates joined, `signoff run signoff/presla_casc.toml --only drc,lvs,pex` failed DRC in Magic's rules with 8 errors of via.5a, "Metal1 overlap of Via1 < 0.03um in one direction", all at the VDD strip between the two switch fingers. KLayout's deck reported nothing.

## Cause

The strips of a 0.15 um device sit 0.44 um apart. The padded via that the other strips use is 0.38 um wide and would come within 0.06 um of the next strip, so the middle strip had a bare via1 of 0.26 um on a strip of 0.23 um. The via stuck out of the m1 on both sides by 0.015 um, and Magic's directional rule counts that as no overlap.

## Fix

A patch of m1 0.32 um wide and 0.38 um tall now sits under that via. It keeps 0.165 um from each neighbouring strip, and DRC has zero errors in both rule sets.
