# The gate's supply landing sat too close to the output bar

## What we saw

The same first build failed DRC once in each rule set: KLayout's m4.5ab (0.4 um from metal4 over 3 um wide) and Magic's met4.5b, at the axis just above the OUTP bar.

## Cause

The inverter of the high-gain gate takes VDD from a met5 strap down the axis, which lands through a via4 between the OUTP bar and the INP bus. We placed its met4 0.34 um above the bar, over the 0.3 um rule for metal4, but the bar is 4 um wide and the wide-metal spacing of 0.4 um applies.

## Fix

The landing moved up by 0.1 um. Its met4 is now 0.44 um from the OUTP bar and its met2 0.44 um from the INP bus, and DRC is clean in both rule sets.
