# Bridge model put the inputs at 0 V

## What we saw

When the bridge model moved into `benches/bridge.inc`, the typical transfer bench gave a gain of 1.75 and an INL of 0.66%, against 2.00 and 0.065% one run earlier.

## Cause

The source that lifts the top of the bridge by 0.5 V above the common mode was written with its nodes swapped. Both ends of the bridge then sat at vcm − 0.5 V, so the inputs were at 0 V, far below the input common-mode range, and the V_SD of the pair fell to about 0.15 V, at the edge of triode.

## Fix

We swapped the nodes of VTOP. The top now sits at vcm + 0.5 V and the bottom at vcm − 0.5 V, and the transfer bench is back at a gain of 1.999 and an INL of 0.065% at 1.8 V and 0.5 V common mode.
