# Gate flatness, attempt 1: one pfet with its body at VDD

Gate: nfet_01v8_lvt 40/0.15 um (body VSS) beside one pfet_01v8_lvt 120/0.35 um with its body at VDD.

Run: a scratch deck of the gate alone, its ends held together at each source level from 0.5 to 1.4 V with 1 mV across it and its gates at the corner's supply and VSS, `signoff sim` at tt, slow and fast (kit devices, no layout).

| Corner | Sources' range (V) | R_on over the range (ohm) | Spread of the conductance |
|---|---|---|---|
| tt | 0.87 to 1.07 | 46 to 67 | about ±19 % |
| slow | 1.07 to 1.27 | 102 to 60 | about ±26 % |
| fast | 0.69 to 0.89 | 27 to 33 | about ±10 % |

The body at VDD adds up to 0.15 V to the pfet's |V_T| at the low source levels, which steepens its conductance against the source level; at slow the nfet is off over the whole range.
