# The Liberty views gave the pins the routed block's ports alone

## What we saw

The three Liberty views of presla_top gave EN 2.4 to 2.5 fF, GAIN 2.5 to 2.6 fF, CLK 7.3 to 7.8 fF, RST_N 2.4 fF and READY 1.2 to 1.8 fF. On presla_top extracted as one flat cell, the charge of a 1 ns step puts 83.4 to 84.8 fF into EN, 9.3 to 9.5 fF into GAIN, 10.7 to 10.8 fF into CLK and 4.8 to 4.9 fF into RST_N at the views' three corners. A chip's timing would have sized its EN driver for a load 35 times too small, and a kit buf_1, which may drive 81.5 fF in ss_100C_1v60, would have passed its max-capacitance check.

## Cause

write_timing_model characterises the routed sequencer alone, and views/liberty.tcl copied its port capacitances to the macro's pins. presla_top's own load never entered the views: on EN the GAIN pull-down's gate (0.5 by 20 um) and the and2's B pin, on GAIN the and2's A pin and the pull-down's drain, and on every pin its wire from the edge. GAIN does not reach the block's gain port at all; the and2 drives that port. tests/test_views.py compared pins and directions, not capacitance.

## Fix

views/liberty.tcl adds presla_top's own load to each pin's port capacitance at each corner, and gives GAIN presla_top's load alone; views/README.md has the table and the extraction behind it. tests/test_views.py checks that every signal pin of each view carries more than the block's port. The first version of the change named its captured prefix `head`, which already held the library's header, and the script stopped with "the model gives no nominal voltage"; the capture has its own names now.
