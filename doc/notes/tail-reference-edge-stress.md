# The tails carry 6 to 9 % less than four times the tail reference

## What we saw

The stress bench (`signoff sim signoff/presla.toml stress --corner C`, finger-level copies of the drawn presla_casc and presla_input with each finger's sa and sb, the bias core extracted, mismatch off) gives each tail 72.61 uA against a reference of 19.58 uA at tt, a ratio error of −7.30 %. At slow it is −9.22 % (54.22 against 14.93 uA) and at fast −6.11 % (94.18 against 25.08 uA), against ±1 %. The same copies without the stress terms give −0.03, −0.12 and +0.001 %, and every extracted run gives the exact 1:4, since Magic's extraction writes no sa or sb.

## Cause

The reference is 6 fingers between 2 dummies in one 8-gate active area, so each of its fingers lies within 14 um of an edge (sa or sb 2.58 to 9.45 um). Each tail is 24 of the 48 fingers of one 50-gate active area, 114.8 um long, where most fingers lie tens of micrometres from both ends. The kit's pfet_01v8 gives a finger near the edge of its active area more current, so the reference's fingers carry more per finger than the tails' and the mirror ratio falls short. The error is largest at slow, where the currents are lowest.

## Fix

The reference and the tails are now built from one unit, six fingers between two dummy gates in an active area of their own: the reference is one unit and each tail four, in the order T1 T2 T2 T1 T2 T1 T1 T2. The reference cascode and the tails' cascodes likewise come from one unit of three fingers between two dummies. Every finger of the reference then has its twin in each tail, and the stress bench gives −0.029 % at tt, −0.099 % at slow and +0.0004 % at fast (CI sign-off run, drawn blocks), about what the copy without stress terms gives.
