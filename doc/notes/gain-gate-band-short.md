# The high-gain gate's P1 band shorted the outputs

## What we saw

The first LVS of the input stage with the high-gain path drawn (`signoff run signoff/presla_input.toml --only drc,lvs,pex`) stopped with "the ports OUTP and OUTN are shorted". In Magic's extraction P1, OUTN and OUTP were one node.

## Cause

P1 takes the lower half of every finger of the gate through a met2 band, which ran to ±19.8 um so as to reach the outer strip of each pfet half. We had checked its end against the output buses, which start at ±20.0 um, but not against the via2 that takes each output from its met3 leg onto its met2 jog at the same height. That via's met2 reaches ±19.68 um, so the band joined both outputs' jogs.

## Fix

Both bands end at ±18.8 um. The outer strip of each pfet half, which no band reaches now, joins the next strip of its own net on met1 under the fingers, where the pfets have no gate contacts. LVS matches and DRC is clean in both rule sets.
