# R_D at 34.9 um left little CMRR margin at fast

## What we saw

With the 2 um pair, R_D units at 34.9 um and 2R_S at 20.7 um gave INL 0.0787 % at slow but left CMRR at fast only 0.5 dB above its 77 dB target (77.54 dB, vcm 0.4 V, worst sample), with V_ocm 0.360 V at fast (transfer at slow, tt, fast and cmrr at fast, schematic).

## Cause

V_ocm = I_t R_D is one window. Each millivolt of V_ocm taken for INL at the cold end comes off the pair's V_SD at the hot end, where g_ds mismatch converts common mode.

## Fix

We took R_D units of 34.4 um and 2R_S of 20.2 um, between the two attempts: INL 0.0821 % at slow and CMRR 78.29 dB at fast, both inside their targets with margin on each side.
