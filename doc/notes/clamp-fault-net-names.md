# The clamp fault in the drawing alone could not reach the gain row

## What we saw

Once the clamp was drawn, we planted clamp_gate_swapped in layout/presla_clamp.tcl alone. The fault run of `signoff run signoff/presla.toml` then reported that no item of spec:gain went from pass to fail: all twelve transfer runs stopped on `vecmin(v(xdut.xinput_s1)-v(outn))`, an unknown vector.

## Cause

The patched drawing no longer matched the clamp's schematic, so LVS failed and the flat extraction of the macro kept Magic's own net names instead of the schematic's. The transfer bench then probed S1, S2, T1 and T2 by names that did not exist, and ngspice stopped before it wrote a gain.

## Fix

The fault now puts the nfet's gate on the inverter's output in the schematic and in the drawing alike, as a designer's slip carried into both views would be, so LVS matches and the gain bench runs; it gives 0.056 to 0.066 V/V at tt on a patched copy. The probes of S1, S2, T1 and T2 also left the transfer bench for benches/headroom.sp.
