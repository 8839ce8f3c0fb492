# Fixed sequencer ports broke met3's least area

## What we saw

The first flow run with the sequencer's ports fixed by flow/pins.tcl (`tclsh flow/presla_seq.tcl`) reported two items of the KLayout deck, both m3.6 (met3 area of at least 0.24 um²), at the bias_en and clamp ports on the block's right edge. Timing and routing were clean.

## Cause

The ports were 0.8 by 0.3 um, exactly the least area. The flow's GDS carries a port on the pin purpose only (datatype 16), so the met3 drawing at each of the two ports was just the router's via landing and its short stub, about 0.4 by 0.33 um.

## Fix

The ports are 1.0 by 0.3 um. The router then lands and runs along each port differently, the deck reports no item, and in presla_top the wires to the analog macro cover the ports' met3 in any case.
