# The first bias core drawing had three opens

## What we saw

The first build of layout/presla_bias.tcl failed `signoff extract signoff/presla_bias.toml presla_bias`: seven lvt devices in the layout against five in the schematic, and 30 nets against 19. D2, VG and VN were each split in two, and the VG of the mirror and switches was apart from the gates of M1 and M2.

## Cause

The core rows are mirrored about the centre, and D2 ran from each M2 half only to the MC2 half below it, so the left and right halves were never joined. VG, VN and the centre lines ended at the near edge of the bus they were meant to reach, while their via2 sat at the bus's middle, 0.14 to 0.4 um past the end of the line.

## Fix

A met4 bar over the M2 drain band joins the two D2 lines, as the VC bar does one row down. Every line that comes down to a bus now runs to its far edge. The same command then reported a match, and DRC, LVS and extraction passed (`signoff run signoff/presla_bias.toml --only drc,lvs,pex`).
