# A lone via cut of the macro went missing in the GDS

## What we saw

The first LVS of the analog macro (`signoff run signoff/presla_analog.toml --only drc,lvs`) found BIAS_EN split in two: the bias-enable buffer's output stage on one net, and the enable gates of the bias core and the cascode bias on another. DRC was clean.

## Cause

Each buffer pin is brought from li to met2 through one via1 of the least size, 0.26 um, which holds exactly one cut. The buffer sat at x = −161.54 um and its X pin at 1.1875 um within the cell, so the via region's edges fell on 0.005 um. Magic held the via in its database, but its GDS writer places cuts on the 0.01 um grid and found no place for the one cut, so it wrote none. The clamp buffer's via happened to round onto the grid and kept its cut.

## Fix

Every pin contact and via of the buffers is now centred so that its edges fall on the 0.01 um grid, the contact beside the via rather than under it. LVS matches and DRC stays clean in both rule sets.
