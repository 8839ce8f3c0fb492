# A longer pair raised the gain past the INL target

## What we saw

With the pair at L 2 um (w 2000, nf 200, same W/L) and the resistors unchanged, CMRR at fast rose from 71.9 dB to 80.4 dB on the worst sample, but the gain rose to 2.05 to 2.10 and INL at slow became 0.1055 %, worse than the 0.0986 % of the 1 um pair (runs of `signoff sim signoff/presla.toml transfer` at slow, tt and fast, and `cmrr` at fast, schematic).

## Cause

Half the g_ds means the drain resistance no longer shunts R_D, so the effective load, and with it the gain and V_ocm swing at full scale, went up. A larger output swing across the same V_ocm compresses more.

## Fix

We lengthened R_D units from 32.9 um to 34.4 um and 2R_S from 17.4 um to 20.2 um. That trims the gain back to 1.970 to 2.015 and sets V_ocm at slow to 0.268 V. INL at slow became 0.0821 % and CMRR at fast 78.3 dB.
