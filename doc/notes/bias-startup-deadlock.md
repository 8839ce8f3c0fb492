# Bias core stayed off after the start-up kick

## What we saw

The first start-up bench (`benches/startup.sp`, typical corner) left the core current at about 16 nA after the supply ramp and after the enable edge. The kick did pull VG down to 1.17 V, and M1 conducted into the kick device, but VN never rose above 35 mV.

## Cause

The cascode MC2 that gives M2 the V_SD of M1 takes its gate from VC, the diode of the replica branch. That branch is fed by the mirror sink XNC, so with no current VC floats up to about VDD and MC2 is off. M2 then has nowhere to send its current, and the mirror stays dark. This is a second zero-current state that the kick on VG alone cannot leave.

## Fix

We added MS4, which pulls VC down from the same KICK node and through the same EN footer as MS1. After the fix the core settles within 1% in 2.0 us from the start of a 2 us supply ramp and in 0.51 us from an enable edge (`signoff sim signoff/presla.toml startup --corner tt`, schematic). KICK is discharged by MS3 once VN rises, so the start-up draws nothing afterwards.
