# One power-down switch of presla_casc had a floating gate

## What we saw

The first draw of presla_casc put both power-down switches in one active area of two fingers (VBT, VDD, VBC) and joined their gates with an m1 bar under the gate pads. `signoff extract signoff/presla_casc.toml presla_casc` failed: port EN lacked one pfet_01v8 gate, and the layout had one more net than the schematic, a lone gate near the top of the second finger.

## Cause

For a narrow gate with two fingers, the kit's generator staggers the gate contacts: the first finger has its pad below the active area and the second above it, each shifted outward by 0.1 um. The bar below reached the first gate only.

## Fix

EN now also runs round the left of the switches on m1 and down onto the upper pad of the second finger. LVS matches, and DRC has zero errors in both rule sets.
