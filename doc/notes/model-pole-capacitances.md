# The model's pole from capacitances measured apart

## What we saw

The model bench fitted the model's output capacitance so that its pole met the stage's at 2 pF, and the fit carried about 400 fF that the output admittance did not show (1242 fF fitted against 842 fF at tt). The model had no coupling from an input to the opposite output, although the extraction holds 248 fF from INN to OUTP and from INP to OUTN.

## Cause

The output pole's first time constant holds the output's own capacitance, the input's, and the current that the output sends back into the opposite input, which the input's source resistance turns into a Miller term. The fit put all of these into one output capacitance. The forward transadmittance cannot give the coupling either: at tt its imaginary part is 2.77 pF at 100 kHz, mostly the pair's transcapacitance, against 0.34 pF in the reverse direction, and both parts of it grow in proportion to frequency, so no frequency separates them.

## Fix

The model carries three capacitances, each measured on the extracted stage at its operating point as an admittance at 100 kHz, with the ports that are not driven held by sources: cout (each output to ground), cin (each input to ground) and ccross (each input to the opposite output). At tt they are 533, 3998 and 334 fF, of which 248 fF of ccross is wiring in the extraction and the rest the pair's own gate-drain capacitance. Nothing is fitted to the pole.

The model then has the stage's first time constant: in a scratch AC run at tt with 2 pF the low-frequency delay is 25.7 ns for the stage and 20.8 ns for the model, and 20.2 ns for both once the delay of each one's forward zero (5.5 and 0.7 ns) is taken off. Its −3 dB frequency is 2.4 to 6.0 % high over the three corners and 1, 2 and 4 pF (`signoff sim signoff/presla.toml model --corner C`, model against the extracted blocks). Near the pole the stage's admittances grow: between 100 kHz and 10 MHz at tt its reverse coupling rises from 0.336 to 0.415 pF, its output capacitance with the coupling from 0.865 to 0.921 pF, and its output conductance falls by 4 %. We take this to come from the pair's source nodes, which carry the pair's gate capacitance of several picofarads and the wells, where the model's carry none; a gate-to-source capacitance on the model's source nodes, measured the same way, is the next step if the pole has to be closer.
