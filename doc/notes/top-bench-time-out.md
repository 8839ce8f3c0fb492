# The top bench ran past its time-out in CI

## What we saw

In a CI run at 50cf649, the top bench of signoff/presla_top.toml at tt had not finished when the sign-off command's 30 minutes ran out. The function row had no value at tt, and presla_top ended in SIGNOFF FAIL while the other corners passed. In our own clean-clone run of the same commit the bench took 27 minutes, and 11.7 minutes when it ran alone.

## Cause

The deck ran `tran 1n 10u`, so ngspice never stepped more than 1 ns. That gave 12,642 points on the flat extracted cell (1,555 device instances and 2,607 capacitors), solved with Sparse 1.3. The seven sign-off runs share the machine's 8 cores, so a run of 12 minutes alone takes about 2.3 times as long in CI, and a slightly slower machine took it past the limit.

## Fix

The bench's largest step is 10 ns, since the clock edges set their own short steps, and it solves with KLU. Alone at tt it now takes 5.0 minutes and 4,666 points. KLU alone gave the same figures to six digits. The longer step moves the wake-up at tt from 1.3757 to 1.3726 µs and the supply current from 206.75 to 206.79 µA, and leaves the gain at 1.99536 V/V and READY at 2.1118 µs after EN.

The other transient benches on extracted cells (macro, powerdown, startup and switch) solve with KLU too, which lightens the shared load. At tt their figures matched those of Sparse 1.3 to the digits that the documents give. In the next clean-clone run, at 378e3ee, the power-down currents at fast moved by up to 0.9 % (0.3029 to 0.3042 µA with GAIN low), and no other row's figure in the seven sign-off reports moved. The top bench took 13 minutes at each corner in that run. The option stands in each deck, not in a configuration's options, because ngspice 45 stops a .noise analysis under KLU.
