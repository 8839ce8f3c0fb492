# Gate flatness, attempt 3: a nfet four times wider

Gate: as attempt 2 with the nfet_01v8_lvt at 240/0.15 um.

Run: the same scratch deck as attempt 1 at tt, slow and fast.

| Corner | Sources' range (V) | R_on over the range (ohm) | Spread of the conductance |
|---|---|---|---|
| tt | 0.87 to 1.07 | 10 to 25 | about ±43 % |
| slow | 1.07 to 1.27 | 39 to 27 | about ±18 %, as attempt 2 |
| fast | 0.69 to 0.89 | 5 to 7 | about ±17 % |

At slow the nfet's threshold at −40 °C, with its body about 1.1 V under its source, is about 0.7 V, above its 0.44 to 0.64 V of gate drive, so no width brings it in; at tt, where it conducts, a wider nfet steepens the conductance. We kept attempt 2.
