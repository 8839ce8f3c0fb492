# The routed sequencer broke DRC once Magic wrote it again

## What we saw

The first sign-off of the hard macro (`signoff run signoff/presla_top.toml --only drc,lvs,pex,lef`) matched in LVS but failed DRC inside the sequencer's block: KLayout's deck found 3 errors of npc.2, 4 of psdm.1 and 2 of licon.4, all in its kit cells (for example at (43.7, 130.5) um), and both rule sets found met3 spacing errors at its bias_en and clamp pins. The flow's own GDS passes the same deck.

## Cause

Magic read the flow's GDS into its own layers and wrote every kit cell and via cell back from them. Its output regrows the implants and the npc layer of each cell on its own, so shapes that the kit draws to merge across abutting cells come out as separate pieces too close together. At the two right-hand pins our 0.4 um met3 stub began at the flow's pin, between the flow's 0.33 um via landing and its 0.3 um pin wire, which left a 0.185 um notch in the met3.

## Fix

The script reads the sequencer's GDS with `gds readonly true`, so Magic writes the routed block back exactly as the flow wrote it. The stubs at bias_en and clamp start 1.6 um inside the block, past the flow's via landing, so that the met3 there is one rectangle. DRC has zero errors in both rule sets.
