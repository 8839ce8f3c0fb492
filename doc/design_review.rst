Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it. The table keeps each finding with the fix that the first cut carries and the bench and row that cover it. Figures are from the schematic, with junction areas and estimated wire capacitance, and name their run. "The sign-off run" is ``signoff run signoff/presla.toml`` as ``make test`` runs it, and ``sim`` stands for ``signoff sim signoff/presla.toml``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, and what the first cut shows
     - Test or run that covers it
   * - 1
     - The lvt V_SG spreads from 0.66 V (ss, −40 °C) to 0.25 V (ff, 85 °C) at 80 uA, so the plan's thresholds left the tails 0.35 V at slow and put the pair in triode at fast.
     - blocker
     - Budget from the kit at both ends, output common mode I_t·R_D of about 0.31 V, pair bodies at their sources. The transfer bench gives an output common mode of 0.302 to 0.307 V at tt, 0.256 V at slow and 0.345 V at fast. At slow, 1.71 V and vcm 0.6 V the tail keeps 0.171 V of V_SD and the cascode 0.280 V, with gain 1.992 and INL 0.098 % (``sim transfer --corner slow --at vcm=0.6``). At fast, 1.71 V and vcm 0.4 V the pair keeps at least 0.278 V of V_SD over the sweep, with gain 1.969 and INL 0.081 % (``sim transfer --corner fast --at vdd=1.71 --at vcm=0.4``).
     - gain and inl at every corner, vdd 1.71 and 1.89 V, vcm 0.4 and 0.6 V
   * - 2
     - The gain formula left out the pair's output conductance, which at L 0.5 um takes the typical gain to about 1.81.
     - blocker
     - Pair L of 1 um, R_S set from the simulated gain, equal V_SD in the bias core. An operating point of the typical transfer bench, run once with ``signoff sim --schematic`` from a scratch deck that is not kept, gave gm 1.27 mS and g_ds 23.4 uS for each pair device, so ε = g_ds(R_S + R_D)/(1 + gm·R_S) is 4.9 %. With 2R_S at 2.12 kohm the typical gain is 1.991 to 2.005 over supply and common mode (the sign-off run). The two core devices see 0.455 and 0.462 V of V_SD.
     - gain at tt; model_gain once the model is built (pending)
   * - 3
     - A common-mode input moves each pair device's V_SD, and a g_ds/gm mismatch then moves the sources apart. Near triode at fast and 0.4 V this gives far less than 74 dB.
     - major
     - L of 1 um, R_D of four 94 um² units a side. The sign-off run gives a worst sample of 96.5 dB at tt, 92.4 dB at slow and 92.8 dB at fast and 0.6 V, but 71.9 dB at fast and 0.4 V (sample 17), where the pair has only 0.28 V of V_SD at full scale. This is the one missed row of the first cut. It is listed in signoff/pending and will be closed with the corners (L of 2 um or a lower output common mode at fast).
     - cmrr, 30 samples at every corner and both ends of the common-mode range
   * - 4
     - A power-down that pulls gates to the rails leaves one lvt device of the beta multiplier holding the whole supply off, 0.7 to 2 uA at fast.
     - blocker
     - nfet_01v8 footers under every NMOS branch of the core and one pfet_01v8 header over its lvt branches. The header was added after the first cut showed a path around the footers (doc/notes). The powerdown bench gives 0.186 uA at fast (``sim powerdown --corner fast``, and the sign-off run).
     - powerdown at every corner
   * - 5
     - With power-down waiting for a clock edge, a chip that drops EN and stops CLK together leaves the macro on with READY high.
     - major
     - A low en clears every register of the sequencer asynchronously, and only the release is synchronous. The sequencer bench checks en falling with the clock stopped high and low, and the outputs reach bias_en = 0, clamp = 1 and ready = 0 with no clock edge (``make seq-test`` and ``make seq-test-netlist``, failures = 0).
     - sequencer bench in Icarus; the sequencer row once its sign-off bench is built (pending)
   * - 6
     - A sequencer clocked at 10 MHz while down draws 2 to 3 uA, and a d_cosim model draws nothing, so a bench could not see it.
     - blocker
     - The clock is gated by sky130_fd_sc_hd__dlclkp_1 while en is low. The powerdown bench simulates the synthesised sequencer as kit cells with the clock running, and gives 0.083 uA at tt and 0.186 uA at fast for the whole macro (the sign-off run).
     - powerdown
   * - 7
     - The worst headroom is at ss and −40 °C with low resistors, which no locked corner runs.
     - major
     - The crossings are run once per block before the corners close. Not run yet, and listed in signoff/pending.
     - crossing runs, to be recorded here
   * - 8
     - A noise bench driven through the bridge's real resistance counts the bridge's own 0.9 to 1.3 uVrms.
     - minor
     - The bridge arms are noiseless (noisy=0) and the kit resistors in the macro stay noisy. The noise bench prints the thermal noise of the 2R_S body referred to the input at 1 kHz, 5.88 nV/√Hz at tt against 5.93 nV/√Hz from 4kT·2R_S, which shows that the kit resistors make noise. The total is 2.74 uVrms at tt (the sign-off run).
     - noise and noise_typical
   * - 9
     - The plan's operating point gave R_D/(R_S + 1/gm) = 1.98.
     - minor
     - R_S was set from the simulated typical gain, 1.999 at 1.8 V and 0.5 V (``sim transfer --corner tt --at vdd=1.8 --at vcm=0.5``).
     - gain at tt
   * - 10
     - The kit's flicker coefficients gave 3.7 uVrms for a 300 um² pair and 1500 um² tails.
     - minor
     - Pair gate area of 1000 um² a side and R_S of about 1.06 kohm. The noise bench gives 2.74 uVrms at tt, 2.57 at slow and 2.82 at fast (the sign-off run).
     - noise_typical
   * - 11
     - VBT swings about 1.35 V from VDD at wake-up, which the wake-up budget had as 0.8 V.
     - minor
     - VBT and VBC come from kit devices and are pulled to VDD while down. A scratch copy of the start-up bench, run once at each corner, put the output common mode within 0.1 % 0.92 us after the enable edge at slow, so N_REL is 12 cycles (0.92 us plus 30 %) and N_RDY is 20. The macro bench gives a wake-up of 1.36 us at tt and 1.37 us at slow (the sign-off run).
     - wakeup at every corner; startup
   * - 12
     - A lower output common mode raises the modulation of the pair and the INL, about 0.08 % at −40 °C in weak inversion.
     - major
     - Output common mode kept near 0.31 V at tt. The INL is worst at slow, 0.099 % at 1.71 V and 0.4 V, which meets the limit with little margin. It is watched first when the corners are closed.
     - inl at slow

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, and what the first cut shows
     - Test or run that covers it
   * - 1
     - No configuration judges the extracted input stage. A drawn R_D with two of its units shorted would still pass every row, because the benches read the schematic.
     - major
     - Holds for the plan. When presla_input is drawn it gets its own configuration of kind analog with DRC, LVS and the transfer, noise, cmrr and offset rows on its extracted netlist, and the macro bench uses that netlist too. Nothing is drawn yet, so the case is listed in signoff/pending.
     - the input stage's kind analog configuration (not built yet)

What the first cut showed
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 38 24

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - The bias core stayed at 16 nA after the kick, because the cascode MC2 takes its gate from a diode that no current biases.
     - blocker
     - The kick pulls VC down as well as VG. The core settles in 2.00 us from a supply ramp and 0.51 us from an enable edge at tt.
     - startup at every corner
   * - Two lvt devices held the supply off through the VN pull-down.
     - major
     - A pfet_01v8 header over the lvt branches of the core, which takes the powerdown bench at fast from 0.235 to 0.186 uA.
     - powerdown at fast
   * - The sequencer counted twice as fast at some corners in the macro bench, because an input between the two adc_bridge thresholds reached Icarus as X.
     - major
     - One bridge threshold at half the supply. The macro bench gives 2, 12 and 20 cycles at every corner.
     - wakeup, function
   * - The NMOS mirror of the bias core sees 0.8 V more V_DS on the M1 side, so M1 carries 4.97 uA and M2 4.80 uA at tt, which changes the core's effective K by about 3.5 %.
     - minor
     - None yet. The gain tracks within 1.969 to 2.015 over the corners, and a cascoded NMOS mirror is the fix if the corners need it.
     - gain at every corner
   * - CMRR misses at fast and vcm 0.4 V (finding 3).
     - major
     - Open, in signoff/pending with its figure.
     - cmrr

Reopening the output common-mode window
---------------------------------------

The first cut's two thin ends were one window, the output common mode V_ocm = I_t·R_D. At slow it was 0.256 V and INL 0.0986 %: the transfer is compressive and odd, the pair's 1/gm term, and with the 1/gm share fixed by the constant-gm bias the INL scales as (50 mV/V_ocm)². At fast it was 0.345 V, which left the pair 0.28 V of V_SD at full scale, and the g_ds mismatch of the pair converted common mode to 71.9 dB. We aimed for INL of 0.085 % or less and CMRR of 77 dB or more on the worst sample at every corner and crossing; these are design targets, not rows. Each attempt ran ``sim transfer`` at slow, tt and fast and ``sim cmrr`` at fast, on the schematic, from a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 12 16 12 16

   * - Attempt
     - Pair (W/L a side)
     - R_D unit / 2R_S length
     - Gain, all corners
     - V_ocm slow / tt / fast
     - INL worst (slow)
     - CMRR worst (fast, vcm 0.4 V)
   * - First cut
     - 1000/1 um, 100 fingers
     - 32.9 / 17.4 um
     - 1.969 to 2.018
     - 0.256 / 0.305 / 0.345 V
     - 0.0986 %
     - 71.9 dB
   * - 1
     - 2000/2 um, 200 fingers
     - 32.9 / 17.4 um
     - 2.05 to 2.10
     - not kept
     - 0.1055 %
     - 80.4 dB
   * - 2
     - 2000/2 um
     - 34.9 / 20.7 um
     - 1.969 to 2.014
     - 0.272 / 0.320 / 0.360 V
     - 0.0787 %
     - 77.5 dB
   * - 3 (kept)
     - 2000/2 um
     - 34.4 / 20.2 um
     - 1.970 to 2.015
     - 0.268 / 0.316 / 0.355 V
     - 0.0821 %
     - 78.3 dB

Attempt 1 halved g_ds at the same W/L and gm/I, which took CMRR to 80.4 dB, but the drain resistance no longer shunted R_D, so the gain and the output swing rose and INL got worse (doc/notes/pair-length-gain-rise.md). Attempt 2 trimmed the gain back with longer R_D and 2R_S and moved V_ocm up by 16 mV, which met both targets but left CMRR 0.5 dB from its target at fast (doc/notes/window-overshoot.md). Attempt 3 sits between them. On it, in the runs ``sim BENCH --corner C`` for every bench at slow, tt and fast (schematic, cells as committed), the worst figures are: gain 1.970 (fast, 1.71 V, 0.4 V) to 2.015 (slow, 1.89 V, 0.4 V); INL 0.082 % at slow, 0.055 % at tt and 0.066 % at fast; CMRR 78.3 dB at fast (sample 17), 94.3 dB at slow and 102.3 dB at tt; offset 1.09 mV; noise 2.60, 2.80 and 2.91 uVrms at slow, tt and fast; wake-up 1.37 us; power-down 0.186 uA at fast; supply 200.6 uA at tt and 256.5 uA at fast; start-up 2.11 us.

The pair's gate area doubled to 4000 um² a side. Its gate capacitance is common to both inputs and loads the bridge only, and the wake-up did not move (1.36 us at tt).

The bias core's NMOS mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror sees 0.8 V more V_DS on the M1 side, which changes the core's effective K by about 3.5 %. We lengthened every NMOS of the mirror and its sinks at the same W/L, from 16/4 um to 32/8 um and to 64/16 um, in scratch copies, and ran ``sim transfer`` at slow, tt and fast. The gain moved by 0.2 % at most (fast, 1.71 V, 0.4 V: 1.9703 with L 4 um, 1.9671 with L 8 and 16 um), V_ocm by 3 mV at most, and INL by less than 0.001 %. The gain's dependence on the supply, 0.8 % from 1.71 to 1.89 V at slow, stayed the same, so it does not come from the mirror. The mirror's error is a fixed shift of the current that the 2R_S length already trims. A cascode would add a device and its headroom to every branch and move no row, so we keep the L 4 um mirror.

Crossings
---------

The locked corners pair slow process with cold, low supply and high resistors, and fast with the opposite. We ran every bench once at four crossings, on the schematic of attempt 3, with ``sim BENCH --corner C`` in a scratch copy whose limits file adds these corners (the cmrr row's corner list is widened there too); the project's limits file is unchanged. The transfer bench sweeps both supplies at every corner, so its figures at the first crossing equal those at slow.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Row (worst over the corner's points)
     - ss, 1.89 V, −40 °C, R and C high
     - ff, 1.71 V, 85 °C, R and C low
     - ss, 1.71 V, −40 °C, R and C low
     - ff, 1.89 V, 85 °C, R and C high
   * - gain (V/V)
     - 1.994 to 2.015
     - 1.970 to 1.994
     - 1.988 to 2.006
     - 1.982 to 2.007
   * - inl (%)
     - 0.082
     - 0.066
     - 0.079
     - 0.070
   * - V_ocm (V)
     - 0.268 to 0.274
     - 0.355 to 0.360
     - 0.271 to 0.277
     - 0.345 to 0.350
   * - pair V_SD at zero input, vcm 0.4 V (V)
     - 0.729
     - 0.269
     - 0.742
     - 0.257
   * - tail V_SD (V)
     - 0.171
     - 0.278
     - 0.189
     - 0.252
   * - cmrr (dB, worst of 30 samples)
     - 96.6
     - 78.9
     - 94.6
     - 78.2
   * - offset (mV, worst of 30 samples)
     - 1.08
     - 1.08
     - 1.04
     - 1.10
   * - noise (uVrms)
     - 2.64
     - 2.89
     - 2.38
     - 3.15
   * - wakeup (us)
     - 1.37
     - 1.35
     - 1.35
     - 1.37
   * - powerdown (uA)
     - 0.091
     - 0.162
     - 0.081
     - 0.186
   * - supply (uA)
     - 156.8
     - 253.1
     - 206.6
     - 187.3
   * - function (V/V)
     - 2.009
     - 1.980
     - 1.986
     - 2.001
   * - startup (us)
     - 2.03
     - 2.00
     - 2.03
     - 2.00

Every row is met at every crossing, and both design targets hold: the worst INL is 0.082 % and the worst CMRR 78.2 dB (ff with high resistors, vcm 0.4 V, sample 17), where the pair keeps the least V_SD. No block stopped working, so no crossing became a row. The noise limit of 3.5 uVrms is set at typical only, and the 3.15 uVrms at ff with high resistors comes from the longer 2R_S.
