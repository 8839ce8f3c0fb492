# The first input stage drawing had 3.6 mV of edge-stress offset

## What we saw

Magic's extraction writes no sa or sb, so no sign-off run shows the stress of a finger's place in its active area. We rebuilt the stage as a scratch netlist with every finger of the pair and the tails a device of its own, carrying the sa and sb of its place (0.29 um end diffusion, 2.29 um pitch), and the rest as in the schematic. The input that zeroes the output of the offset bench's circuit was −3.56 mV at tt, −3.73 mV at slow and −3.43 mV at fast: 1.33 mV from the pair and 2.23 mV from the tails at tt. The same netlist without sa and sb gave 0.00 mV.

## Cause

An end finger beside the edge of its active area carries several percent more current than an inner one. The pair's B side was one active area per row against two for the A side, so A owned twice the end fingers, and T1 owned both ends of the tail row.

## Fix

Each row of the pair is now four equal active areas, A B B A, and every active area of the pair and the tails ends in a dummy gate. The tail row goes T1 T2 T2 T1 over its left half and T2 T1 T1 T2 over its right, so each tail owns one end and the finger k places from one end belongs to the other tail than the finger k places from the other end. The same estimate gives 0.00 mV at tt, slow and fast.
