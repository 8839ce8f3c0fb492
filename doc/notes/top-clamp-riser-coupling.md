# The clamp riser coupled to the bias core's SB

## What we saw

In the first placement of presla_top's control wires, the extraction of the hard macro (`signoff extract signoff/presla_top.toml presla_top`) gave 0.18 fF between the clamp wire and SB, the bias core's probed source net, where the clamp's met2 riser ran down the channel between the sequencer and the macro.

## Cause

The clamp's riser was the one of the two nearer the macro, so it passed beside the bias core's SB track at the macro's left edge. The clamp falls once in each wake-up, while the bias is settling.

## Fix

The two risers changed places: clamp rises at 78.5 um, nearer the sequencer, and bias_en at 80.0 um. The extraction then gives no coupling from clamp to SB; its only couplings to the macro's analog signal nets are the right-angle crossings of INP (0.292 fF) and OUTN (0.097 fF) under the macro's bottom edge; the rest are its own buffers' nets and the supplies.
