# Gate flatness, attempt 2: two pfet halves with their bodies at their own ends

Gate: nfet_01v8_lvt 60/0.15 um (body VSS) beside two pfet_01v8_lvt halves of 120/0.35 um, each in its own n-well tied to its own end of the gate. This is the drawn gate.

Runs: the same scratch deck as attempt 1 at tt, slow and fast; then the model bench, which measures the gate apart at the stage's own source levels, on the schematic (`signoff sim signoff/presla.toml model --corner C --schematic`).

| Corner | Sources' range (V) | R_on over the range, scratch deck (ohm) | Spread, model bench (ron_spread_pct) |
|---|---|---|---|
| tt | 0.868 to 1.066 | 25 to 32 | −13.6 % |
| slow | 1.069 to 1.267 | 39.5 to 27 | +19.0 % |
| fast | 0.693 to 0.891 | 16 to 19 | −7.0 % |

Bodies at their own ends remove the body effect of attempt 1. At slow the nfet is still off over the whole range, and the pfets' conductance follows their overdrive, about 0.5 to 0.7 V across it.
