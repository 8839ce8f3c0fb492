# The high-gain gate is not flat within ±15 % at slow

## What we saw

The model bench measures the high-gain gate apart, with its ends ramped across the sources' range that an input common mode of 0.4 to 0.6 V gives (`signoff sim signoff/presla.toml model --corner C --schematic`, schematic of the stage). Half its peak-to-peak conductance over that range is 13.6 % of its mean at tt, 19.0 % at slow and 7.0 % at fast, where the section "Second degeneration setting" of the PRESLA architecture sizes the gate for ±15 % at every corner.

| Corner | Sources' range (V) | R_on at vcm 0.5 V (ohm) | R_on slope (ohm/V) | Spread (%) |
|---|---|---|---|---|
| tt | 0.868 to 1.066 | 28.71 | +40.4 | −13.6 |
| slow | 1.069 to 1.267 | 31.90 | −61.0 | +19.0 |
| fast | 0.693 to 0.891 | 17.13 | +12.0 | −7.0 |

## Cause

At slow the sources sit 0.44 to 0.64 V below the 1.71 V supply, so the nfet's gate is near or under its threshold at −40 °C, the pfets carry nearly all of the current, and their conductance rises with their overdrive, that is with the source level. A scratch copy with the nfet's gate on VBC, which keeps the nfet off in the biased stage, gives the same high gain at slow as the clean schematic (3.9888 both), so the nfet carries nothing there. At tt the nfet carries most of the current and the conductance falls as the sources rise.

## Fix

None yet; it belongs to the gate's sizing in the schematic. The model follows the measured curve, so the model's gain error at the high setting is 0.003 % at slow. R_on is 31.9 of the 573 Ω of the path at slow, so the spread moves the path by about ±1.1 % over the range, and that slope is what the same section's CMRR argument at the high setting rests on; cmrr_hi is the row that judges it.
