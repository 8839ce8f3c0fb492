# The model bench stopped on the input stage's new GAIN_SEL port

## What we saw

Once presla_input gained its ninth port, GAIN_SEL, every deck of the model bench that instantiates the stage failed with ngspice's "Too few parameters for subcircuit type presla_input". The drawing does not carry GAIN_SEL yet, so the bench has to run on the schematics (`signoff sim signoff/presla.toml model --corner tt --schematic`), and there it stopped next on "presla_input has no capacitor between INN and OUTP or INP and OUTN". The new gate deck then failed its own check that the data hold the ramp's points.

## Cause

The decks wrote the stage's instance with eight nodes. The wiring part of the input-to-output coupling, `ccross_wiring_ff`, is read from the capacitors of the stage's netlist, and a schematic has none, so the bench refused it as a missing extraction. The gate's ramp runs between levels taken from the stage's operating point, and wrdata's default nine digits round them by up to 5 nV, more than the check's 1 nV.

## Fix

Every deck drives GAIN_SEL from a source of its own: VSS for the resistors, the pair, the capacitances and the normal stage, VDD for the high stage and the gate. A stage with no capacitor at all is a schematic, and the bench then leaves `ccross_wiring_ff` out and says so in `model.params`; a stage with capacitors but none between the inputs and the opposite outputs still fails. The gate deck writes its data with 15 digits, as the transient benches do. The bench then ran at tt, slow and fast on the schematics, with a gain error of 0.009, 0.003 and 0.114 % at the high setting.
