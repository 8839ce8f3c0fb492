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

## Attempts

We swept the gate alone, its ends held together at each source level and its gate driven from the corner's supply (a scratch deck of the kit's devices, `signoff sim` at tt, slow and fast), over the sources' range of each corner.

| Attempt | Gate | Spread over the range at slow | tt | fast |
|---|---|---|---|---|
| 1 | nfet 40/0.15 um, one pfet 120/0.35 um with its body at VDD | R_on 102 to 60 ohm, about ±26 % | 46 to 67 ohm, ±19 % | ±10 % |
| 2 | nfet 60/0.15 um, two pfet halves 120/0.35 um, each body at its own end (drawn) | 39.5 to 27 ohm, about ±19 % | ±12 % | ±9 % |
| 3 | as 2 with the nfet four times wider, 240/0.15 um | 39 to 27 ohm, unchanged | 10 to 25 ohm, about ±43 % | ±17 % |

The second is the drawn gate; the model bench's figures in the table above are for it.

## Analysis

At slow the sources sit 0.44 to 0.64 V under the 1.71 V supply, and the nfet's threshold at −40 °C with its body at VSS, about 1.1 V under its source, is about 0.7 V: the nfet is off over the whole range, whatever its width, and the conductance is the pfets' alone. Theirs grows with their overdrive, which runs from about 0.5 to 0.7 V across the range, so its spread is set by that ratio and not by any size. Bodies at their own ends (attempt 2) remove the body effect that made attempt 1 worse. A wider nfet (attempt 3) leaves slow as it was and steepens tt, where the nfet dominates. Flat conductance at slow would need a gate drive above the supply or an nfet whose body follows its source (an isolated p-well), neither of which the plan's gate has, so the figure stays open with its best value, +19.0 % at slow, in signoff/pending.

## Effect

The model follows the measured curve, so the model's gain error at the high setting is 0.003 % at slow. R_on is 31.9 of the 573 Ω of the path at slow, so the spread moves the path by about ±1.1 % over the range, and that slope is what the same section's CMRR argument at the high setting rests on; cmrr_hi is the row that judges it.
