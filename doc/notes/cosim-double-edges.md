# Sequencer counted twice as fast in the macro bench

## What we saw

In the first macro bench at the typical corner, bias_en rose 12 ns after en, the clamp fell 7 cycles later and ready rose after 11, against the 2, 12 and 20 cycles of the RTL. The slow and fast corners of the same deck gave the right counts, and so did a standalone d_cosim deck.

## Cause

The adc_bridge in front of d_cosim had two thresholds, 0.3 and 0.7 of the supply. A clock edge that lands on a time step between them reaches Icarus as X, and for a flop 0 to X and X to 1 are both rising edges. Whether a step fell inside the window depended on the corner's edge rates, so some corners counted each clock edge twice.

## Fix

The bridge now has one threshold at half the supply (in_low = in_high), so an input is never X. The macro bench gives 2, 12 and 20 cycles at every corner (`signoff sim signoff/presla.toml macro --corner tt`, and slow and fast).
