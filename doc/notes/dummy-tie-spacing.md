# The tail dummies' gate ties broke the met1 spacing rule

## What we saw

The first build of the redrawn input stage failed DRC with two errors of m1.2 in KLayout's deck and eight of met1.2 in Magic's, all at the outer strips of the tail row (x ±57 um).

## Cause

Each dummy's gate pad is tied to the outer strip beside it by a short met1 rectangle that started 4.7 um above the row's centre. The strip's via to the VDD bus reaches 4.61 um, so the two left a 0.09 um slot of met1, under the 0.14 um rule. In the pair the via to the source bus stops at 4.56 um and the slot was just wide enough.

## Fix

The tie now starts at 4.5 um and is as wide as the via's metal, so it overlaps the via in every device. DRC has zero errors in both rule sets.
