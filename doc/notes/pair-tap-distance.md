# The first pair layout broke Magic's tap distance rule

## What we saw

The first draw of presla_input had n-taps only around the edges of the pair's wells. `signoff run signoff/presla_input.toml` failed DRC in Magic's rules with 285 errors of LU.3, "P-diff distance to N-tap must be < 15.0um", along the rows of the pair. The same run reported no error from KLayout's deck.

## Cause

The pair is five rows of 2 um fingers, about 55 um tall, so its middle rows were more than 15 um from any tap.

## Fix

An n-tap strip now runs under the first row, over the last and between every second pair of rows, which keeps every p-diffusion within 15 um of a tap. DRC has zero errors in both rule sets.
