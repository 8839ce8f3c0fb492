# The model's sources had no DC path at a cold start

## What we saw

In the first CI run with the model bench, the planted pair-body fault was not caught. At slow the model deck stopped the bench with ngspice's "singular matrix: check nodes n1#s2 and n1#s1", so the row had no value there, although ngspice went on to converge by gmin stepping. At tt and fast the same fault gave gain errors of 18.9 and 18.0 %. The clean design passed at every corner.

## Cause

The model's pair branches follow the EKV interpolation, and S1 and S2 connect to the rest of the circuit only through them. At the zero start of the operating point, V_SG is zero. With the body effect the fit at slow gave V_T = 0.93 V and n = 1.89, so (V_SG − V_T)/(2nU_T) is about −12 at −40 °C and the branch conductance underflows. The two nodes then float, held only by the ideal tail currents and 2R_S between them.

## Fix

Each pair branch of model/presla.va carries a leakage of 1 nS (parameter gleak), about a millionth of the pair's g_m, so the start is never singular. The bench still rejects any singular-matrix warning. With the change, the fault gives a 20.3 % gain error at slow (`signoff sim signoff/presla.toml model --corner slow` on a scratch copy with tests/faults/pair_body_vdd.patch applied).
