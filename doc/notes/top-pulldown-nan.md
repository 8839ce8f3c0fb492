# The GAIN pull-down stopped the hard macro's operating point at slow

## What we saw

In the first clean-clone run with GAIN drawn, every bench that instantiates presla_top failed at the slow corner with GAIN low: the top bench's function row, the powerdown row and switch_us ("Transient op failed, timestep too small" after gmin and source stepping), while tt and fast passed and the powerdown bench with GAIN at half the supply or at the supply passed at slow. The failed runs end with NaN on nearly every node. A scratch deck with the supplies ramped from zero failed the same way, so no bias state was to blame.

## Cause

The pull-down was an nfet_01v8 of w 0.42 um and l 20 um. At ss and −40 °C the kit's model of that size gives NaN with its drain, gate and source all at 0 V: a lone device in a scratch deck (`signoff sim` at slow) fails the same way, while w 0.5 um or l 15 um at w 0.42 um solve at all three corners. With GAIN at a nonzero level the device's drain sits away from that point and the solve passed.

## Fix

The pull-down is w 0.5 um and l 20 um: 145, 169 and 184 kohm at slow, tt and fast (0.1 V across it) and 3.4 to 3.6 uA with GAIN at the supply. The top bench's operating point at slow then solves (a 0.3 us scratch run of the extracted presla_top).
