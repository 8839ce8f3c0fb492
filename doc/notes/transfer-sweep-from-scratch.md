# The transfer sweep solved every point from scratch

## What we saw

The transfer bench's DC sweep of the flat macro took 111 to 720 s a corner (`signoff sim signoff/presla.toml transfer --corner C` at the commit before the fix), up to 239 s for one point set, and in seven of the eight point sets of tt and slow its ngspice logs hold a "Starting dynamic gmin stepping" note for 39 to 101 of the 101 points. At slow, three point sets landed single points 1.7 to 6.4 µV off: at 1.89 V and vcm 0.6 V the point at −44 mV read −88.36256 mV against −88.35611 mV from an operating point at that input solved to a reltol of 1e-9, so the INL read 0.07927 % where it is 0.07865 %. The model bench's transistor sweeps of the extracted stage ran at the default reltol of 1e-3 the same way, and its fast corner read a transistor INL of 0.334 % for a stage whose INL is 0.046 %.

## Cause

The sign-off's .spiceinit sets the kit's hs compatibility mode, and in that mode ngspice starts every .dc point afresh with junction initialisation instead of from the point before. A scratch copy of the deck swept at 11 points logged 11 gmin-stepping starts with `ngbehavior=hsa` and 2, both at the start of the sweep, with `ngbehavior=a`. Each point then stops wherever its own solve meets the tolerance, and a point that needed true gmin stepping lands off by several microvolts even at a reltol of 1e-5. Turning hs off is no fix, since the kit's models then read differently.

## Fix

The transfer bench and the model bench's transistor sweeps are transient ramps of one point a millisecond, with a millisecond of lead-in, still at a reltol of 1e-5, and `linearize` returns the sweep's points. Each point then starts from the one before. The ramp lags by about 26 ns, 26 nV of input at every point alike. The step is held to a tenth of a point: at one point a step the gain read 2.7 ppm high at tt.

On the same flat extraction the ramp agrees with the DC sweep within 0.000001 % of span in INL and 0.03 ppm in gain at all eight point sets of tt and fast. At slow the two differ by up to 0.00062 % of span and 12 ppm, and at the two points checked there the ramp agrees with the tightly solved operating points within 0.06 µV, the lag, while the sweep is 5.5 and 6.4 µV off. A corner takes 30 to 37 s, extraction included, against 111 to 720 s.
