# The bias core's short switches needed wider drawing

## What we saw

Three sizes in cells/presla_bias.spice could not be drawn as written from the kit's generators. XIN and XMS2, 0.5/0.15 um, left no room for a via on each strip. XHEAD, 20/0.15 um in two fingers, came out with one gate contact at the top and the other at the bottom. After the first fixes, DRC gave 7 KLayout and 21 Magic errors of met1.6, the met1 minimum area of 0.083 um².

## Cause

At 0.15 um the two strips sit 0.44 um apart, so two via1 landings of 0.38 um meet unless they are staggered along a strip, and a 0.5 um strip is too short for that. For two fingers at this length the generator alternates the gate contacts, and each lower gate contact of a 0.15 um gate is 0.29 by 0.23 um of met1.

## Fix

XIN and XMS2 are 1/0.15 um in the schematic and the layout, and XHEAD is one finger of 20 um. The lower gate contact of every 0.15 um gate carries a met1 patch that brings it over the minimum area. DRC then had zero errors in both rule sets.
