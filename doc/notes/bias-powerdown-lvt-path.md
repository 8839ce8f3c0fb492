# Two lvt devices held the supply off in power-down

## What we saw

While checking the power-down paths of presla_bias against the rule that no lvt device may hold the supply off, we found one path that the footers did not cut. The powerdown bench at the fast corner gave 0.235 uA.

## Cause

XOFFN holds VN at VSS while EN is low, which is what turns the output sinks off. The branch of M2 runs from VDD through R_B, M2 and its cascode MC2 straight into VN, so the footer under the NMOS diode is bypassed. Only M2 and MC2, both pfet_01v8_lvt, with VG at VDD and VC floating, stood between the supply and XOFFN.

## Fix

One pfet_01v8 header (XHEAD, gate ENB) now feeds M1, R_B and the replica branch. It is wide enough that its drop is about 1 mV, and the drop is common to both sides of the core, so gm is not disturbed. The powerdown bench at the fast corner now gives 0.186 uA (`signoff sim signoff/presla.toml powerdown --corner fast`, schematic).
