# The whole macro's transfer sweep landed off by 0.2 mV at single points

## What we saw

The first transfer bench on the flat extraction of the analog macro gave an INL of 0.234 % at tt, 1.71 V and vcm 0.6 V, against 0.054 % for the same point with the blocks extracted one by one (`signoff sim signoff/presla.toml transfer --corner tt`). The two curves agreed to within a microvolt except at two points, 0.2 mV and 0.06 mV off. The run also took five minutes where it had taken one.

## Cause

With the bias core extracted, ngspice could not carry the operating point from one sweep point to the next within its 50 iterations and fell back to gmin stepping at almost every point. At the default reltol of 1e-3 such a point may stop 0.1 % of a node voltage away from the solution, which is 0.3 mV on the outputs, as large as the INL limit of 0.1 % of span.

## Fix

The transfer bench solves each point to a reltol of 1e-5 with 500 iterations, and the INL at that point is 0.054 % again. The probes of S1, S2, T1 and T2 left the transfer bench for benches/headroom.sp, which runs only in signoff/presla.toml: in the flat extraction these nets are xinput_s1 and its kin, while the block configurations simulate presla as a schematic with one block extracted.
