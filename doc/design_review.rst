Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it. The table keeps each finding with the fix that the first cut carries and the bench and row that cover it. Figures in the first three tables are from the first cut's schematic, with junction areas and estimated wire capacitance, and name their run; where a finding has since moved, its row says so and points to the section that covers it. The sections from "Reopening the output common-mode window" on record the second cut, whose input stage is drawn and simulated extracted. "The sign-off run" is ``signoff run signoff/presla.toml`` as ``make test`` runs it, and ``sim`` stands for ``signoff sim signoff/presla.toml``.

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
     - gain at tt; model_gain, whose model carries g_ds fitted at each corner and agrees with the extracted stage within 0.054 % (the CI sign-off run, see "Model, sequencer and flow")
   * - 3
     - A common-mode input moves each pair device's V_SD, and a g_ds/gm mismatch then moves the sources apart. Near triode at fast and 0.4 V this gives far less than 74 dB.
     - major
     - L of 1 um, R_D of four 94 um² units a side. The sign-off run gives a worst sample of 96.5 dB at tt, 92.4 dB at slow and 92.8 dB at fast and 0.6 V, but 71.9 dB at fast and 0.4 V (sample 17), where the pair has only 0.28 V of V_SD at full scale. This was the one missed row of the first cut. The second cut closes it with a 2 um pair: 78.5 dB at fast and 0.4 V on the extracted stage (see "Reopening the output common-mode window" and "The drawn input stage").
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
     - sequencer row: the bench on the RTL and on the synthesised netlist, 0 failures in the CI sign-off run; its fault count_no_clear gives 304
   * - 6
     - A sequencer clocked at 10 MHz while down draws 2 to 3 uA, and a d_cosim model draws nothing, so a bench could not see it.
     - blocker
     - The clock is gated by sky130_fd_sc_hd__dlclkp_1 while en is low. The powerdown bench simulates the synthesised sequencer as kit cells with the clock running, and gives 0.083 uA at tt and 0.186 uA at fast for the whole macro (the sign-off run).
     - powerdown
   * - 7
     - The worst headroom is at ss and −40 °C with low resistors, which no locked corner runs.
     - major
     - The crossings were run once on the second cut's schematic, every bench at four crossings, before the stage was drawn. Every row and both design targets hold (see "Crossings").
     - the crossing runs
   * - 8
     - A noise bench driven through the bridge's real resistance counts the bridge's own 0.9 to 1.3 uVrms.
     - minor
     - The bridge arms are noiseless (noisy=0) and the kit resistors in the macro stay noisy. On the first cut the noise bench printed the thermal noise of the 2R_S body referred to the input at 1 kHz, 5.88 nV/√Hz at tt against 5.93 nV/√Hz from 4kT·2R_S, which showed that the kit resistors make noise. That read named the device, which extraction renumbers, so it left the bench (finding L1). The total is 2.74 uVrms at tt (the sign-off run).
     - noise and noise_typical
   * - 9
     - The plan's operating point gave R_D/(R_S + 1/gm) = 1.98.
     - minor
     - R_S was set from the simulated typical gain, 1.999 at 1.8 V and 0.5 V (``sim transfer --corner tt --at vdd=1.8 --at vcm=0.5``).
     - gain at tt
   * - 10
     - The kit's flicker coefficients gave 3.7 uVrms for a 300 um² pair and 1500 um² tails.
     - minor
     - Pair gate area of 1000 um² a side and R_S of about 1.06 kohm in the first cut; 4000 um² and about 1.22 kohm in the second. The noise bench gives 2.74 uVrms at tt, 2.57 at slow and 2.82 at fast (the sign-off run).
     - noise_typical
   * - 11
     - VBT swings about 1.35 V from VDD at wake-up, which the wake-up budget had as 0.8 V.
     - minor
     - VBT and VBC come from kit devices and are pulled to VDD while down. A scratch copy of the start-up bench, run once at each corner, put the output common mode within 0.1 % 0.92 us after the enable edge at slow, so N_REL is 12 cycles (0.92 us plus 30 %) and N_RDY is 20. The macro bench gives a wake-up of 1.36 us at tt and 1.37 us at slow (the sign-off run).
     - wakeup at every corner; startup
   * - 12
     - A lower output common mode raises the modulation of the pair and the INL, about 0.08 % at −40 °C in weak inversion.
     - major
     - Output common mode kept near 0.31 V at tt. In the first cut the INL was worst at slow, 0.099 % at 1.71 V and 0.4 V. The second cut raises the output common mode at slow to 0.268 V and gives 0.083 % there on the extracted stage (see "Reopening the output common-mode window").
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
     - Held for the plan. presla_input is now drawn. signoff/presla_input.toml judges its DRC, LVS, extraction and gain, and signoff/presla.toml gives it its layout key, so every bench there, the macro bench included, simulates the extracted stage. The planted fault (one R_D unit left without its via) fails LVS (see "The drawn input stage").
     - signoff/presla_input.toml and its fault; every row of the sign-off run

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
     - Shown not to matter: lengthening the mirror fourfold moved the gain by 0.2 % at most, so we keep it (see "The bias core's NMOS mirror").
     - gain at every corner
   * - CMRR misses at fast and vcm 0.4 V (finding 3).
     - major
     - Closed in the second cut with a 2 um pair (see "Reopening the output common-mode window").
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

The drawn input stage
---------------------

This section records the stage's first drawing; the redraw that answers findings L5 to L8 is in "The drawn blocks and the analog macro". layout/presla_input.tcl draws presla_input in Magic from the kit's generators, and ``make layout`` writes build/layout/presla_input.gds. The pair is common-centroid, A B B A in three n-wells over five rows; the outer A pieces (XMP1, source S1) have their wells joined in metal, and the middle B pieces (XMP2, source S2) share one well. The tails and cascodes are interdigitated, the eight R_D units are interdigitated with a shorted dummy at each end, and 2R_S is one body between the cascodes and the pair. N-tap strips run under, over and between the pair's rows, since Magic's rule LU.3 wants every p-diffusion within 15 um of a tap, and a p-tap ring surrounds the block. Every port and the probed nets S1, S2, T1, T2, DN1 and DP1 are labelled on metal in the top cell. That first drawing was 208 by 204 um (42,390 um²) with 4.6 pF of extracted wiring capacitance; the redrawn stage of "The drawn blocks and the analog macro" is 236.1 by 184.9 um. LVS pairs the schematic's res_high_po of w 2.85 with the res_high_po_2p85 that Magic extracts, and the model set that the sign-off loads defines the second as the first, so no schematic change was needed.

In ``signoff run signoff/presla_input.toml`` (the CI run) DRC has zero errors in KLayout's and Magic's rules, LVS matches, and the gain on the extracted stage is 1.971 to 2.012 V/V over the three corners and twelve points. Its fault, tests/faults/rd_missing_via.patch, leaves out the via from one R_D unit to the OUTN bus, and is caught by LVS (five resistors in the layout against three, DN1 unmatched).

The A B B A order means that S1 feeds the two outer pieces and S2 the middle one, so the two source trees cannot be literal mirror images; we matched their resistance instead. Both run from the ends of 2R_S on met3 and met4, at least 2 um wide, and each cascode drain feeds at the head of 2R_S.

Wiring resistance
~~~~~~~~~~~~~~~~~

Only capacitance is extracted, so we estimated the resistance of the gain path from sheet resistance and squares: met1 and met2 0.125 ohm/sq, met3 and met4 0.047 ohm/sq, 4.5 ohm per via1 cut and 3.41 ohm per via2 or via3 cut.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Path
     - S1 or OUTN side
     - S2 or OUTP side
   * - 2R_S head stack (35 via1 and 20 via2 cuts)
     - 0.30 ohm
     - 0.30 ohm
   * - met3 leg, 4.5 um wide
     - 1.4 sq, 0.07 ohm
     - 3.7 sq, 0.17 ohm
   * - via3 into the met4 bar
     - 190 cuts, 0.02 ohm
     - 90 cuts, 0.04 ohm
   * - met4 bar
     - 0.20 ohm
     - 0.12 ohm
   * - met3 straps, 2.4 um wide, eight in parallel
     - 0.08 ohm
     - 0.07 ohm
   * - row vias, met2 buses, strips
     - 0.01 ohm
     - 0.01 ohm
   * - **source total**
     - **0.68 ohm**
     - **0.71 ohm**
   * - R_D top bus, met2, 2.5 um wide
     - 0.29 ohm
     - 0.21 ohm
   * - met1 stubs and via1 groups (42 cuts)
     - 0.60 ohm
     - 0.67 ohm
   * - DN1 or DP1 bus
     - 0.25 ohm
     - 0.08 ohm
   * - **drain total**
     - **1.09 ohm**
     - **0.91 ohm**

The VSS return, common to both sides, adds 1.06 ohm, so the worst drain path is 2.15 ohm and every path is under the 5 ohm budget. From the plan's sensitivities this lowers the gain by about 0.035 % through the sources and raises it by about 0.065 % through the drains; the 0.03 ohm source imbalance is about 3 uV of offset. No li1 sits in a signal path.

The VSS return above was a hand count. Magic's resistance extraction of that drawing gives 2.80 and 2.72 ohm of return through the met1 of the tap ring, and 6.45 ohm for a side when both sides drive it. For the redrawn stage, with four equal pair pieces and a met2 and met3 return bus for each side, the same extraction gives 3.27 ohm on the OUTN side and 3.15 ohm on the OUTP side, from the output port through R_D's wiring to the VSS port. Driving both sides raises these to 3.31 and 3.20 ohm. The return from R_D to VSS is 1.00 and 0.96 ohm of those totals (``make layout-wiring``, extracted layout; the note "Input stage: mirrored capacitance and drain-path resistance" gives the method).

Findings of the layout plan's review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - What we did
     - Run that covers it, and its figure
   * - L1
     - The noise bench reads no device by name; the 2R_S read left it. S1, S2, T1, T2, DN1 and DP1 are labelled on metal in the top cell.
     - The CI sign-off run: noise 2.60 to 2.91 uVrms over the corners and 2.80 uVrms at tt on the extracted stage; the probes of S1, S2, T1 and T2 resolve there in the headroom bench, whose rows the CI run judges (findings H1 and T5). The fault run builds the patched layout, and LVS fails it.
   * - L2
     - Source trees on met3 and met4, at least 2 um wide, from the ends of 2R_S; no li1 in a signal path.
     - The estimate above: 0.68 and 0.71 ohm at the sources and at most 2.15 ohm in a drain path; for the stage as now drawn, 3.37 and 3.26 ohm per drain path including the return (``make layout-wiring``). The CI sign-off run of the redrawn stage: gain 1.971 to 2.013 V/V and offset 1.00 mV at tt (sample 2) on the extracted macro.
   * - L3
     - 2R_S is one body of 20.2 um at the centre.
     - The CI sign-off run of both configurations: gain 1.971 to 2.013 on the extracted stage, against 1.970 to 2.015 on the schematic.
   * - L4
     - The window was reopened before drawing (attempt 3 above).
     - INL at slow on the extracted stage 0.083 % (``sim transfer --corner slow`` and the CI sign-off run), against 0.082 % on the schematic; 0.082 % at worst over the crossings on the schematic.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI sign-off run simulates the extracted stage in every bench, with the other blocks from their schematics. Against the schematic runs of attempt 3, the gain moved from 1.970 to 1.971 at fast and from 2.015 to 2.012 at slow, INL at slow from 0.082 to 0.083 %, CMRR at fast from 78.3 to 78.5 dB (still sample 17), the offset at tt from 1.07 to 1.09 mV and the wake-up at slow from 1.37 to 1.38 us. Noise at tt stayed at 2.80 uVrms. The worst figures are in the README.

What this round changed
~~~~~~~~~~~~~~~~~~~~~~~

The pair went from 1000/1 um to 2000/2 um a side, the R_D units from 32.9 to 34.4 um and 2R_S from 17.4 to 20.2 um. The bias core's mirror stays. The input stage is drawn, judged for DRC, LVS, extraction and gain on its own, and simulated extracted in every bench, and the cw_* capacitance estimates left its schematic. CMRR, the one open row, is met, and the drawn stage, its fault and the crossings left the open list. The whole of ``.ci/run`` on a clean clone with an empty HOME took 338 s on this machine (8 cores), both sign-off runs included.

The drawn blocks and the analog macro
-------------------------------------

Every block is now drawn in Magic by one script in layout/, with the painting helpers they share in layout/paint.tcl, and layout/presla.tcl assembles the four blocks and two kit buffers into the analog macro presla. Each block and the macro has its own configuration (signoff/presla_bias.toml, presla_casc.toml, presla_input.toml, presla_clamp.toml and presla_analog.toml), which judges DRC in KLayout's and Magic's rules, LVS, extraction and one locked row on the drawn cell alone; the cw_* estimates have left every schematic, the macro's included.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Cell
     - Size (um)
     - Area (um²)
     - Matching drawn
   * - presla_bias
     - 167.2 × 180.7
     - 30,196
     - each row A A B A A about one centre, M2 as four units of M1's size around M1, the replicas and MC2 from the same unit; R_B beside its replica between dummies, their bodies along R_S and R_D in the macro (finding S3); the NMOS mirror row of equal units with a dummy at each end
   * - presla_casc
     - 27.0 × 34.7
     - 936
     - the tail reference one unit of the tails (six 10/2 um fingers between two dummies), the reference cascode one unit of the tails' cascodes (three 10/0.5 um fingers between two dummies)
   * - presla_input
     - 236.1 × 186.9
     - 44,116
     - findings L5 to L8 below, and S1, S2 and S4
   * - presla_clamp
     - 6.0 × 24.2
     - 145
     - symmetric about the axis between OUTP and OUTN
   * - presla
     - 414.0 × 238.0
     - 98,532
     - mirrored INP and INN, mirrored OUTP and OUTN, controls away from the inputs

The sizes are the cells' bounding boxes and the areas the area_um2 figures of their configurations.

The macro's floorplan
~~~~~~~~~~~~~~~~~~~~~

The input stage sits at the origin, and its axis is the macro's. Each input leaves its gate bus at the bus's outer end and runs down the stage's edge on met3 to the bottom edge, INP on the left and INN on the right; the outputs leave the feet of their R_D buses and run down on met4 either side of the axis, and the clamp, turned so that its OUTP side faces OUTP, joins them on met3 just under the stage. The bias core and the cascode bias stand to the left, with VBT and VBC carried on met4 over the top of the stage to the tails' and cascodes' gate lines. The bias-enable buffer sits at the top left, by the bias core and cascode bias it drives, and the clamp buffer beside the clamp at the bottom; each has its own p-tap ring, and both are 95 um or more from the nearest input. VDD and VSS are met5 rails at the top and bottom, crossed by the four signal pins alike. The macro passes DRC in both rule sets and LVS in the CI run of signoff/presla_analog.toml.

Which netlist each bench simulates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/presla.toml lists presla with its layout as well as the four blocks. We took that decision from the deck of ``sim transfer --corner tt``: its cells.spice holds the subcircuit presla as one flat extraction, with the blocks' nets under names such as xinput_s1. The probes of S1, S2, T1 and T2 therefore moved from the transfer bench to benches/headroom.sp, which reads v(xdut.xinput_s1) and its kin on the flat macro; the block configurations simulate presla as a schematic around their one extracted block, where the transfer bench now reads the ports alone. The headroom bench now has rows of its own, headroom_tail, headroom_casc and headroom_pair, which every sign-off run judges (findings H1 and T5).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Netlist
   * - transfer, noise, cmrr, offset, macro, powerdown, headroom
     - the analog macro extracted from its layout as one flat cell: four blocks, two kit buffers and their wiring (capacitance only); the sequencer by cosimulation in macro and as kit cells from the kit's SPICE netlist in powerdown
   * - startup
     - presla_bias, presla_casc and presla_input, each extracted from its own layout, with a kit buffer from the kit's SPICE netlist on the enable
   * - model
     - presla_bias, presla_casc and presla_input, each extracted from its own layout, against the Verilog-A model
   * - stress
     - presla_bias extracted from its own layout; presla_casc and presla_input as their schematics, with the pair, tails, cascodes, tail reference and reference cascode split into one kit device per drawn finger, each with the sa and sb of its place in the drawing
   * - sequencer, flow
     - the RTL and gate netlist in Icarus, and the routed sequencer; no transistor netlist

With the whole macro in the transfer bench, single points of the DC sweep at the default reltol of 1e-3 landed up to 0.2 mV off, which gave an INL of 0.23 % at tt (``sim transfer --corner tt``). The extracted bias core made each point start over from gmin stepping. The bench then solved each point to a reltol of 1e-5 with 500 iterations and gave 0.054 % at the same point. That still left single points at slow several microvolts off, and the cause lay in the solver's mode, not its tolerance; the sweep is now a slow transient ramp (finding P1).

Findings L5 to L8, A1 and A2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - What we did
     - Run that covers it, and its figure
   * - L5
     - The pair is four equal active areas a row, A B B A, and every active area of the pair and the tails ends in a dummy gate tied to its outer strip. The tail row went T1 T2 T2 T1 over its left half and T2 T1 T1 T2 over its right, so each tail owned one end; the tails and the cascodes are now eight units each, with dummies of their own (findings S1 and S2).
     - A scratch netlist of the drawing, not kept, with every finger of the pair and the tails a device of its own carrying the sa and sb of its place (0.29 um end diffusion, 2.29 um pitch), and the input that zeroes the output of the offset bench's circuit. Before the repair: −3.56 mV at tt (1.33 mV from the pair, 2.23 mV from the tails), −3.73 mV at slow and −3.43 mV at fast. After: 0.00 mV at all three. The same netlist without sa and sb gives 0.00 mV. The CI sign-off run's offset, which sees no sa or sb, was 1.44 mV at tt (sample 20). The stress bench now repeats this estimate from the drawing at every corner, with the cascodes and the tail reference in the copy too (finding T2).
   * - L6
     - Every bar and bus of the stage is drawn at full width for both sides, and the INP and INN buses run the same length.
     - The pex check of ``signoff run signoff/presla_input.toml`` and ``python3 layout/wiring.py capacitance`` on its netlist, extracted layout: INP 768.1 and INN 773.1 fF (0.65 %), S1 1828.8 and S2 1819.3 fF (0.53 %), OUTP 800.9 and OUTN 792.0 fF (1.13 %), against 5.84, 5.44 and 2.19 % before the repair.
   * - L7
     - 2R_S lies across the block on top of the R_D array, between two dummies of its own length, with its heads contacted beyond the body; no metal crosses it.
     - A KLayout region query of build/layout/presla_input.gds over the body between x = ±10 um finds poly alone. Gain 1.971 to 2.013 V/V in the CI sign-off run.
   * - L8
     - Each side returns its R_D current on its own met2 and met3 bus to the VSS bar, which joins both only at the port.
     - ``make layout-wiring`` (Magic's resistance extraction of the drawn stage, nominal sheet and via resistance): 3.31 ohm on the OUTN side and 3.20 ohm on the OUTP side from the output port through R_D's wiring to VSS with both sides driven, of which 1.00 and 0.96 ohm is the return, against 6.45 and 6.23 ohm before; the budget is 5 ohm.
   * - A1
     - The model carries an output capacitance on each output and an input capacitance on each input. The model bench measures the stage's output admittance at 5 MHz and its differential input capacitance, measures the extracted stage's own pole with the bench's 2 pF, and then fits the model's output capacitance so that the model's pole matches: one step by the ratio of the poles, then two secant steps. It prints both poles.
     - The CI sign-off run, extracted blocks: at tt the transistor pole is 9.371 MHz, the model's 10.159 MHz (8.4 % high) with the admittance's 842 fF and 9.371 MHz (0.004 %) with the fitted 1242 fF, and the input capacitance 4993 fF. At slow the fit is 1198 fF for 9.159 MHz (0.007 %), at fast 1308 fF for 9.603 MHz (0.008 %). The admittance alone leaves about 400 fF out, which the fit carried. Finding H3 replaces the fit with capacitances measured apart.
   * - A2
     - The sequencer bench raises en at 16 evenly spaced phases of the 100 ns clock period and at 0.05 ns before and after each edge (49.95, 50.05, 99.95 and 0.05 ns after a rising edge), and counts the clock edges from en to bias_en, allowing one more only within the 1 ns aperture before a rising edge. It then waits for ready and drops en each time.
     - ``make seq-test`` and ``make seq-test-netlist``, and the sequencer row of the CI sign-off run: 0 failures on the RTL and on the netlist, with 2 edges from en to bias_en at all 20 phases.

The faults of signoff/presla.toml now act on the drawings where a drawing exists. clamp_gate_swapped puts the clamp's nfet gate on the inverter's output in the schematic and in layout/presla_clamp.tcl alike, so that LVS matches and the names the transfer bench probes survive; the gain then falls to 0.056 to 0.066 V/V at tt (``sim transfer --corner tt`` on a patched copy). pair_body_vdd and rd_missing_via plant their slips in the redrawn layout/presla_input.tcl. The CI sign-off runs catch all four faults.

The whole of ``.ci/run`` on a clean clone with an empty HOME took 1838 s on this machine (8 cores), just over the 30 minutes we aim at; an earlier run of the same design took 1943 s. ``make test`` now runs the six configurations side by side. The five small ones ended within 12 minutes of the start of sign-off; signoff/presla.toml took 29 minutes, 18 of them for its rows and 11 for its three faults. Most of that is the transfer bench on the flat macro, whose every point needs gmin stepping and a reltol of 1e-5 (four point sets of 101 points a corner, twelve in all, about 1.5 minutes each, and again for the clamp fault), and the model bench, which fits each corner in about 3 minutes and runs again for the pair-body fault.

Model, sequencer and flow
-------------------------

The Verilog-A model (model/presla.va) states the pair's equation with ideal tails, 2R_S, an EKV branch for each pair device with g_ds, and R_D to VSS, so that the 2 pF loads form the output pole. The model bench (``python3 -m presla.model``) fits it at each corner from block simulations of the extracted stage with the bias and cascode bias, and compares the best-fit gains on the transfer bench's sweep. The sequencer bench runs the self-checking Icarus bench on the RTL and on the Yosys netlist under sign-off, and flow/presla_seq.tcl takes the sequencer through the stock OpenROAD flow for sky130hd and times the routed layout at slow and fast.

In the CI sign-off run (``.ci/run`` on a clean clone, 2026-12-25) the model agrees with the extracted stage within 0.0004 % at tt, 0.019 % at slow and 0.054 % at fast, against 1 %. The sequencer bench has 0 failures on the RTL and on the netlist. The flow's worst setup slack is 8.61 ns and its worst hold slack 0.106 ns, with 0 violations from the router, the antenna check and the kit's KLayout deck.

.. list-table::
   :header-rows: 1
   :widths: 30 8 38 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - The first CI run with the model did not catch the pair-body fault, because at slow the model's EKV branches underflowed at the zero start and the model deck stopped on a singular matrix (doc/notes/model-singular-start.md).
     - major
     - 1 nS of leakage across each pair branch of the model. The fault then gives gain errors of 18.9 % at tt and 20.3 % at slow (``sim model`` on scratch copies with the patch).
     - faults: pair_body_vdd against model_gain
   * - The model is symmetric, so its CMRR is infinite; it carries only the output common-mode gain.
     - minor
     - None needed. The model is compared on the differential gain, and CMRR is judged on transistors with mismatch.
     - cmrr on the extracted stage
   * - The flow's Liberty corners, ss at 1.60 V and 100 °C and ff at 1.95 V and −40 °C, lie outside the macro's 1.71 to 1.89 V.
     - minor
     - Kept, since they bound the macro's range from outside. Hold at fast, the tighter of the two, has 0.106 ns.
     - flow_setup and flow_hold
   * - Removal of the asynchronous clears is not timed, and en and rst_n are bounded by a 40 ns maximum delay instead of a period.
     - minor
     - At the first edge after a clear, only sync_first has D unlike its reset value, and the second synchroniser stage takes a late release. The exception and its reason are in flow/presla_seq.sdc.
     - flow_setup (the bound's recovery checks); the sequencer bench's cases with en falling with the clock stopped and rising at 20 phases (finding A2)
   * - No top level carries the pins EN, CLK, RST_N and READY. The benches join the sequencer to the analog macro presla, by cosimulation in the macro bench and as kit cells in the powerdown bench.
     - minor
     - None yet: the hard macro presla_top stands in signoff/pending, and the datasheet says so.
     - wakeup, function and powerdown, which run the joined macro

Each fault of this round is a slip in a file that a bench reads, and the CI sign-off run catches each one. clamp_gate_swapped puts the clamp's nfet gate on the inverter's output, and the gain fell to 0.045 to 0.079 V/V at all twelve point sets of the transfer bench; the fault is now aimed at function_typical (finding P1). pair_body_vdd draws the pair in the supply well, and the model's gain error rises to 18.0 to 20.3 % at the three corners. count_no_clear leaves the counter without its asynchronous clear, and the sequencer bench counts 304 failed checks. The whole of ``.ci/run`` on a clean clone with an empty HOME took 557 s on this machine (8 cores), with both sign-off runs, the flow and the faults.

Edge stress, headroom and a shorter run
---------------------------------------

The fourth review read the drawn blocks and the analog macro and found one error that no sign-off run can see, the tail reference's edge stress, and a few gaps in the benches and the model. This round answers its findings S1 to S4, H1 to H5, P1, T2 and T5. "The CI run" below is ``.ci/run`` on a clean clone with an empty HOME at the round's last design commit, 2026-12-25; its sign-off runs are the source of every figure that names it, on the extracted layout unless the row says otherwise. All six configurations ended in SIGNOFF PASS, and all five faults were caught.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - What we did
     - Run that covers it, and its figure
   * - S1
     - The tails and the tail reference are built from one unit, six fingers of 10/2 um between two dummy gates in an active area of their own. The reference is one unit in presla_casc and each tail four in presla_input, in the order T1 T2 T2 T1 T2 T1 T1 T2, so the row is common-centroid and its two end units belong to different tails. Every unit is the same generated cell, so every finger of the reference has its twin in each tail.
     - The stress bench (finger-level copy with each finger's sa and sb, extracted bias core, mismatch off). On the drawing at 0c82a71, run once by hand (``sim stress --corner C``), each tail carried 72.61 uA against a reference of 19.58 uA at tt, a ratio error of −7.30 %, and −9.22 % at slow and −6.11 % at fast: the shortfall that the review's own deck put at 0.932, 0.923 and 0.937. Our copy differs from the review's most at slow; we did not trace why. The CI run on the redrawn blocks gives −0.029 % at tt, −0.099 % at slow and +0.0004 % at fast against ±1 %, and a copy without the stress terms gives −0.032, −0.119 and +0.001 %, so what remains is the mirror's own V_SD error.
   * - S2
     - The reference cascode and the tails' cascodes come from one unit, three fingers of 10/0.5 um between two dummy gates; the reference cascode is one unit and each tail cascode four, in the tails' order.
     - The stress bench's copy carries the cascodes finger by finger (12 a side, 3 in the reference); stress_ratio above. The headroom rows below see the cascodes' V_SD.
   * - S3
     - R_B and its replica now lie horizontally above the core rows of presla_bias, in a substrate ring of their own, so that in the macro all 17 resistor bodies (R_B, its replica, 2R_S, R_D and their dummies) lie along x. The bias core grew from 105.2 × 162.7 to 167.2 × 180.7 um and the macro from 377.2 to 414.0 um wide.
     - A KLayout read of build/layout/presla.gds, every res_high_po body along x. Gain 1.971 to 2.013 V/V over the corners in the CI run, against 1.971 to 2.013 before.
   * - S4
     - The input stage's couplings are mirrored, not only each net's total: one gate strap a pair piece on its outer side, the B pieces' straps starting with a drain so that a source strap lies beside each source leg, narrower legs, a substrate tap in each well gap, and the gate buses, output bars and source bars swapping tracks over the A pieces. In the macro a second met5 riser passes INP as the first passes INN. The note "Input stage: mirrored couplings" gives the steps and one failed attempt.
     - The C lines of ``signoff extract signoff/presla_input.toml presla_input`` and, for VDD, of ``signoff extract signoff/presla_analog.toml presla``, extracted layout; the table below.
   * - H1
     - The headroom bench has rows of the project's own at every corner, over vdd 1.71 and 1.89 V and vcm 0.4 and 0.6 V: headroom_tail, headroom_casc and headroom_pair, each the least V_SD − V_dsat of either side at both ends and the centre of the ±50 mV sweep, at least 50 mV.
     - The CI run: tails 66.5 mV at worst (slow, 1.71 V, vcm 0.6 V, with V_SD 0.171 V and V_dsat 0.104 V), cascodes 172 mV (same point), pair 167 mV (fast, 1.89 V, vcm 0.4 V).
   * - H2
     - The model bench's transistor sweeps (the stage's transfer and common-mode sweeps and the pair's sweeps) are slow ramps at the transfer bench's reltol of 1e-5, as in P1.
     - ``sim model --corner C`` before and after: model_gain moved from 0.0008 to 0.0005 % at tt, 0.019 to 0.010 % at slow and 0.062 to 0.054 % at fast, more than the review's 0.0004 %; the old fast transistor INL of 0.334 % was a solver artefact, the stage's INL there is 0.046 %. The CI run: 0.0004, 0.010 and 0.056 %.
   * - H3
     - Nothing is fitted to the model's pole. The model bench measures three capacitances apart on the extracted stage, each as an admittance at 100 kHz with the ports that are not driven held by sources at their operating levels: cout (each output to ground), cin (each input to ground) and ccross (each input to the opposite output, read in the reverse direction, since the forward transadmittance also holds the pair's transcapacitance). model/presla.va carries each as its own parameter. The bench prints the model's pole against the stage's at 1, 2 and 4 pF.
     - The CI run, model against the extracted blocks: at tt cout 535 fF, cin 3976 fF and ccross 332 fF, of which 245 fF is wiring in the extraction. The model's pole is 5.2, 4.3 and 2.6 % above the stage's at 1, 2 and 4 pF at tt, 5.4, 4.0 and 2.1 % at slow, and 4.9, 4.5 and 3.1 % at fast (at 2 pF, 9.83 against 9.43 MHz at tt). The first time constants agree; the rest comes from the pair's source nodes, which the model has without capacitance (note "The model's pole from capacitances measured apart"). No row gates the pole.
   * - H4
     - Each block configuration lists every drawn leaf block with its layout, the block under judgement first, so that its row runs with the whole macro drawn.
     - The CI run of signoff/presla_bias.toml, presla_casc.toml, presla_input.toml and presla_clamp.toml: DRC, LVS and extraction of all four leaves in each, and the locked row on extracted netlists.
   * - H5
     - The stale figures of L1 and L2 are corrected, the count of transfer points is four point sets of 101 points a corner (twelve sets in all), the headroom probes are judged in CI, and the paragraph on the tighter solver says what it did not fix.
     - This document, against the CI run.
   * - P1
     - The sign-off's .spiceinit sets the kit's hs compatibility mode, in which ngspice solves every .dc point from scratch with junction initialisation. A scratch copy of the deck swept at 11 points logged 11 gmin-stepping starts under ``ngbehavior=hsa`` and 2 under ``ngbehavior=a``. Each point then stops wherever its own solve meets the tolerance. The transfer bench is now a transient ramp of 1 mV/ms at reltol 1e-5 (a step of a tenth of a point, since one point a step read the gain 2.7 ppm high), written out by ``linearize`` as the same 101 points. clamp_gate_swapped is aimed at function_typical, the macro bench at tt alone; pair_body_vdd stays on model_gain and count_no_clear on sequencer, the shortest benches that catch them for their own reason.
     - ``sim transfer --corner C`` on the same flat extraction, old sweep against ramp: the same gain within 0.03 ppm and INL within 0.000001 % of span at all eight point sets of tt and fast; at slow within 12 ppm and 0.00062 % of span, where two points checked against operating points solved to 1e-9 put the old sweep 5.5 and 6.4 uV off and the ramp 0.05 uV (note "The transfer sweep solved every point from scratch"). The bench took 720, 530 and 111 s at tt, slow and fast, and takes 37, 31 and 30 s. ``.ci/run`` took 1838 s before this round and 714 s in the CI run, against the 25 minutes we aim at.
   * - T2
     - The stress bench (benches/stress.tcl, presla/stress.py) reads each gate's box and nets from Magic's device records of the flattened drawing, finds its active area in the GDS, and assigns it to its schematic device by model, finger size, gate net and the pair of drain and source nets; a finger left unassigned, or a finger count unlike the schematic's nf, fails the bench. stress_sensitivity is the smaller of two offsets, one side's stress with the other side's terms off (sa = sb = 0) or far from any edge (1000 um), since sa and sb written in metres put every finger at an edge and still read tens of millivolts against terms that are off. Its planted fault, tail_owns_ends, joins both outer strips of the tail row's last unit to T1 and two middle strips of T1 units to T2, so that each tail keeps 24 fingers and LVS matches.
     - The CI run: stress_offset −0.00005 mV at every corner (the bench's own residue; the copy without stress terms reads the same), stress_ratio as in S1, stress_sensitivity 12.0, 12.8 and 11.4 mV at tt, slow and fast (14.2 mV at tt with the other side's terms off, of which 5.5 mV from the pair and 8.6 mV from the tails and cascodes). The fault is caught by stress_offset at 0.93 to 1.06 mV. A 'tool:' row, edge_stress, in signoff/pending says that the sign-off's extraction cannot carry sa and sb and that this bench stands in.
   * - T5
     - V_dsat comes from replica kit fingers of each unit's W and L (10/2 um pfet_01v8 for the tails, 10/0.5 um for the cascodes, 10/2 um pfet_01v8_lvt for the pair) whose drain, gate, source and body copy the extracted nodes through voltage-controlled sources, so that no device of the macro is read by name.
     - The headroom rows of H1 in the CI run.

Couplings of the input stage, from the extraction, before and after the redraw:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coupling (fF)
     - Before
     - After
   * - INN–S1 against INP–S2
     - 8.35 / 2.28
     - 1.27 / 1.11
   * - S1–OUTP against S2–OUTN
     - 9.35 / 2.59
     - 2.35 / 2.09
   * - INP–OUTP against INN–OUTN
     - 7.98 / 6.32
     - 6.62 / 6.87
   * - INP–VDD against INN–VDD, analog macro
     - 0.60 / 2.15
     - 2.44 / 2.12
   * - totals INP / INN
     - 768.1 / 773.1 (0.65 %)
     - 734.5 / 736.2 (0.23 %)
   * - totals S1 / S2
     - 1828.8 / 1819.3 (0.53 %)
     - 1796.7 / 1784.2 (0.70 %)
   * - totals OUTP / OUTN
     - 800.9 / 792.0 (1.13 %)
     - 774.3 / 771.8 (0.32 %)

The rest of INP–VDD's excess comes from the A pieces' outer gate straps, both INP, about 6 um from the supply risers. Within a side the couplings stay matched: INP–S1 438.7 against INN–S2 437.7 fF, and INP–OUTN 244.6 against INN–OUTP 246.2 fF. The drain paths measure 3.37 and 3.26 ohm with the return, against 3.31 and 3.20 before (``make layout-wiring``).

The redraw moved two rows that the stress does not explain. The offset's worst sample at tt went from 1.44 mV (sample 20) to 1.00 mV (sample 2), and CMRR's from 79.8 dB (fast, vcm 0.4 V, sample 21) to 83.8 dB (sample 1). The devices and their sizes are the same; extraction renumbers the fingers, so each seed's mismatch draws now land on other fingers. We read both as the same statistics on a new draw, not as a gain of the redraw.

In the CI run the configurations ran side by side. signoff/presla.toml took 470 s for its rows and 141 s for its four faults, and the other five ended within 5 minutes of the start of sign-off.

The hard macro
--------------

This round builds presla_top, the one cell that the specification calls PRESLA: the drawn analog macro and the sequencer's block as the stock OpenROAD flow routes it, in a VDD ring and a VSS ring, with the pins of the plan's Ports table at its edge. It answers findings T1, T3 and T4 of the plan's review. "The CI run" below is ``.ci/run`` on a clean clone with an empty HOME at 85d90a7, 2026-12-26; its sign-off runs are the source of every figure that names it, on the extracted layout unless the row says otherwise.

The flow now places the sequencer's ports itself (flow/pins.tcl): EN, CLK, RST_N and READY on the block's left edge, towards the cell's edge, and bias_en and clamp on its right, towards the analog macro. ``make`` copies the flow's final GDS, netlist and database to build/top, where the sign-off's own flow bench cannot empty them, and writes 6_final.v as SPICE by the rule of the synthesised netlist (synth/spice_cells.ys, now shared by both). That netlist has the 33 cells of the routed block: the 24 of synthesis, five port buffers, three clkbuf_8 in the gated tree and a clkbuf_1 as its dummy load. Tap and fill cells are in the GDS only, and the sign-off's LVS takes them as wires or empty; it needed nothing for the dummy load's open output or the tie cell's unused one.

layout/presla_top.tcl places the analog macro in its own frame and the sequencer's block left of the bias core, the far side from the input stage, inside a ring of p-taps tied to the block's VSS columns. Both rings have met4 sides and met5 tops and bottoms; the macro's met5 rails and the block's met5 straps run out to the ring of their net, the block's on its left, so its switching current meets the macro's only in the rings. Magic reads the flow's GDS read-only and writes it back unchanged, since its own rewrite of the kit cells broke implant and metal rules where they abut (note "The routed sequencer broke DRC once Magic wrote it again"). bias_en runs over the macro's top edge to BIAS_EN_D, far from the inputs. CLAMP_D lies between OUTN and OUTP below the input stage, so any wire to it crosses one input's and one output's line: the clamp wire runs under the macro's bottom edge on met2 and crosses INP and OUTN at right angles, and nowhere runs beside INP, INN, S1 or S2. In the CI run's extraction it couples 0.292 fF to INP and 0.097 fF to OUTN, and nothing to INN or OUTP; the pin totals stay matched, INP 754.8 against INN 755.7 fF and OUTP 791.0 against OUTN 788.6 fF.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - What we did
     - Run that covers it, and its figure
   * - T1
     - The power-down bench of signoff/presla.toml instantiates presla_top, which that configuration lists with its layout, so the row is judged on presla_top extracted as one cell, the routed sequencer with its port buffers and gated tree in transistors and the 10 MHz clock running. flow/timing.tcl, run by the flow script at each corner, lists every load of the clk net from the routed database and fails unless the clock gate's CLK pin is its only one.
     - The CI run: powerdown 0.166, 0.148 and 0.276 uA at tt, slow and fast against 1 uA (0.187 uA at fast with the synthesised sequencer as kit cells before). The same bench on the schematic at fast (``signoff sim signoff/presla.toml powerdown --corner fast --schematic``) gives 0.189 uA with the routed netlist and 0.186 uA with the synthesised one; the rest of the rise comes with the extracted wiring of the routed block, whose clock gate sees CLK toggle while down. A scratch database with a clkbuf_4 added on clk made the timing script fail with "the clk net loads extra_clock_buffer sky130_fd_sc_hd__clkbuf_4 A, u_clock_gate sky130_fd_sc_hd__dlclkp_1 CLK".
   * - T3
     - Liberty views of presla_top at slow, typical and fast from OpenSTA's write_timing_model on the routed block (views/liberty.tcl), renamed to the macro's pins, with VDD and VSS as primary power and ground, INP, INN, OUTP and OUTN without arcs and the LEF's area; OpenSTA reads each back, lists its pins and arcs and times one instance, and a warning fails the step. A black box for synthesis and a simulation model with the sequencer's RTL inside, OUTP and OUTN undriven. tests/test_views.py checks that the LEF, the three Liberty views, both Verilog views and the schematic carry the same ten pins, with the same directions where a view gives them.
     - ``make top-views`` in the CI run's build: CLK a clock pin with its insertion delay, READY from CLK at 1.682 ns (slow, rising), EN and RST_N with setup checks to CLK, none on the analog pins (views/README.md has every arc). The pin test in the CI run's pytest. The 40 ns bound on EN and RST_N is not in the views: write_timing_model keeps only the clock checks at their ends, so a chip that drives them from another clock sets its own bound.
   * - T4
     - The pin table, the datasheet and both Verilog views say that RST_N is held low until VDD is within range. The sequencer bench loads ten states into the nine registers and the clock gate's latch (all ones, the count one short of ready with bias_en high, and eight from a fixed seed), each with EN low and high, pulls RST_N low, checks the reset values within 5 ns without a clock edge and for five cycles with the clock running, then releases RST_N and checks the wake-up at 2, 12 and 20 cycles. It runs on the RTL, the gate netlist (each kit flop clocks its bit in through its own pins, since a primitive's state cannot be set from outside) and the hard macro's simulation model.
     - The sequencer row of the CI run: 0 failures on each of the three. With the planted fault count_no_clear applied in a scratch copy, each of the three fails 865 checks, 252 of them in the power-up cases. The bench does not show the supply ramp itself, the least low time of RST_N, or the routed netlist (views/README.md, "Power-up").

The function row on presla_top (signoff/presla_top.toml, its bench top) drives CLK, EN and RST_N through kit buffers from a bench supply and runs the wake-up with the routed sequencer acting in transistors: in the CI run the gain is 1.995, 1.991 and 1.989 V/V at tt, slow and fast against 1.88 to 2.12, the wake-up 1.376, 1.386 and 1.370 us, READY 2.111 to 2.112 us after EN, and the supply 206.1 at tt (157.7 at slow, 263.1 at fast), about 5.5 uA above the analog macro's 200.6 uA with the sequencer in cosimulation uA. The configuration judges DRC in KLayout's and Magic's rules, LVS with the routed sequencer compared with its netlist (569 devices), extraction and the LEF, and its planted fault, top_controls_swapped, swaps bias_en and clamp between the sequencer and the macro in the drawing alone; LVS catches it.

In the CI run the seven configurations ran side by side, and the whole of ``.ci/run`` took 1010 s (702 s before this round). The longest part is the function row of presla_top, 681 s for three corners of the 10 us wake-up with the routed sequencer in transistors; ``make`` now also runs the flow, about a minute, before the layouts.

The high-gain path drawn
------------------------

layout/presla_input.tcl now draws the high-gain path of the plan's "Second degeneration setting" inside the stage's old outline, which stays 236.1 by 186.9 um. Each R_P sits beside 2R_S in its row, at the array's width and pitch, between two dummies of its own length that the 2R_S dummies' stubs tie to VSS; its inner head joins the 2R_S head on met1, so that R_P hangs on the same node of the source tree as 2R_S. The gate lies across the axis between the resistors and the output bars, below the output bars' drain straps: the pfet halves left and right, each in its own n-well whose tap is tied to its outer strip (P1 on the left, P2 on the right), and the nfet between them in two mirrored halves, so that P1 and P2 each own seven of its strips. P1 takes the lower half of every finger and P2 the upper through two met2 bands, and each reaches its band from the outer head of its R_P by a met2 and met3 riser drawn alike on both sides. The inverter stands on the axis above the gate. Its VDD comes down the axis on a met5 strap from the tails' supply bar, the only supply metal the stage had, and lands between the OUTP bar and the INP bus; its VSS comes from both VSS buses on one met4 line under the OUTN bar. GAIN_SEL enters at the stage's bottom edge at x = −40.35 um, well clear of the inputs, and runs on met1 along the top of the gate's taps. P1, P2, S1, S2 and GAIN_SELB are labelled in the top cell. Two first attempts failed, one in LVS and one in DRC (notes "The high-gain gate's P1 band shorted the outputs" and "The gate's supply landing sat too close to the output bar").

In the analog macro the gain select buffer stands under the stage's left half in its own substrate ring, drawn like the clamp buffer 50 um to its left; its output rises straight into GAIN_SEL, and its input GAIN_SEL_D runs down to the macro's bottom edge on met3 at x = −41.28 um, 50 um left of CLAMP_D, where the hard macro can reach it under the bottom edge as it reaches CLAMP_D.

The stress bench assigns every drawn finger of the stage to a schematic device. The two pfet halves of the gate share their gate, their diffusion nets and their size, and differ only in their wells, so where two devices tie on the rest the bench now takes the one whose body net is the finger's well (presla/stress.py, with a test); GAIN_SEL is tied low in its copies, the specification's setting.

Couplings of the input stage before and after, from ``signoff extract signoff/presla_input.toml presla_input`` on the extracted layout (before: the drawing at 0e3cb8b, extracted with its own schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coupling (fF)
     - Before
     - After
   * - INN–S1 against INP–S2
     - 1.27 / 1.11
     - 1.27 / 1.11
   * - S1–OUTP against S2–OUTN
     - 2.35 / 2.09
     - 2.35 / 1.96
   * - INP–OUTP against INN–OUTN
     - 6.62 / 6.87
     - 6.60 / 6.87
   * - P1–OUTP against P2–OUTN
     -
     - 0.25 / 0.40
   * - P1–OUTN against P2–OUTP
     -
     - 1.30 / 1.38
   * - VDD–S1 against VDD–S2
     - 7.92 / 7.60
     - 13.55 / 14.83
   * - INP–VDD against INN–VDD, analog macro
     - 2.44 / 2.12
     - 2.61 / 2.22
   * - totals INP / INN
     - 734.5 / 736.2 (0.23 %)
     - 734.6 / 736.3 (0.23 %)
   * - totals S1 / S2
     - 1796.7 / 1784.2 (0.70 %)
     - 1809.6 / 1798.6 (0.61 %)
   * - totals OUTP / OUTN
     - 774.3 / 771.8 (0.32 %)
     - 776.6 / 776.9 (0.04 %)
   * - totals P1 / P2
     -
     - 98.1 / 95.8

Neither P1 nor P2 couples to INP or INN. The met3 jogs of the source legs pass over the lower band, so P1 carries 2.3 fF more than P2, mostly to S1 and S2, which only loads the degeneration. The met5 strap is mirrored, but the channel it runs down lies between the two B pieces, whose sources are both S2: in scratch extractions with the strap cut short it adds 5.1 fF to S1 and 6.8 fF to S2, and the landing puts 0.4 fF on OUTP from 0.44 um above the OUTP bar. The met4 VSS line shields part of the S2 leg from the OUTN bar, which moved S2–OUTN by 0.13 fF.

Only capacitance is extracted, so the R_P path's wiring is estimated as the drain paths are. In Magic's resistance extraction of the flattened stage (``make layout-wiring``), with a scratch deck that shorts the R_P bodies, leaves 2R_S out and gives each of the gate's 60 fingers the same resistance, the path between the two 2R_S heads measures 8.7 ohm more than the gate alone once the four head contacts that the kit model already carries are taken off (4.99 ohm each, as for R_D): 3.9 ohm on the P1 side and 4.0 ohm on the P2 side from the outer heads to the fingers, and about 0.4 ohm a side from the 2R_S heads to the inner heads. At 4.0 V/V about 0.7 of each ohm in series with one R_P reaches R_S2 (the square of R_S2 over R_P + R_on/2, about 0.20 over 0.24 kohm), against R_S2 + 1/gm of about 1.0 kohm, so each ohm a side lowers the gain by about 0.07 % and this wiring by about 0.3 %, which no sign-off run sees. The drain paths are unchanged at 3.37 and 3.26 ohm with both sides driven.

On the drawn blocks (``sim`` below is ``signoff sim signoff/presla.toml``):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - ``signoff run signoff/presla_input.toml --only drc,lvs,pex`` and the same on signoff/presla_analog.toml
     - DRC clean in KLayout's and Magic's rules, LVS matches, extraction written, both cells
   * - ``signoff run signoff/presla_input.toml --only faults``
     - rd_missing_via still caught by LVS
   * - ``sim transfer --corner tt --at high_gain=1 --at span_in=0.025``, extracted macro
     - gain 3.9636 to 4.0353 V/V, INL 0.1054 to 0.1075 %; 4.0353 V/V and 0.1073 % at 1.89 V and vcm 0.4 V
   * - ``sim transfer --corner tt``, extracted macro
     - gain 1.9909 to 2.0034 V/V, INL 0.0526 to 0.0552 %
   * - ``sim stress --corner tt``, then slow and fast
     - stress_offset −0.00004 mV at all three, stress_ratio −0.029, −0.099 and +0.0004 %, stress_sensitivity 12.0, 12.8 and 11.4 mV

tests/faults/switch_gate_on_inp.patch plants a slip in the drawing alone for the row model_gain_hi: the nfet of the gate takes its gate from the INP bus, 14 um above the gate, instead of GAIN_SEL. VBC, the cascodes' gate line, runs 110 um away at the top of the stage, so no slip of this drawing reaches it.

The second degeneration setting
-------------------------------

This round builds the high-gain setting of the plan's "Second degeneration setting": 4.0 V/V over ±25 mV, chosen by the new pin GAIN of presla_top (0 or open: 2.0 V/V, the specification's setting; 1: 4.0 V/V), with the same ±100 mV output span. It answers findings M1 to M4 of the plan's review. "The CI run" below is ``.ci/run`` on a clean clone with an empty HOME at 1a89ded, 2026-12-26; its sign-off runs are the source of every figure that names it, on the extracted layout unless the row says otherwise. Every locked row is judged as before, at GAIN = 0.

The path R_P, gate, R_P joins S1 and S2 in parallel with 2R_S (cells/presla_input.spice). Before sizing anything else we ran the stage's schematic at every corner against the written budget, with R_P as one short res_high_po body of the array's width: ``sim transfer --schematic --at high_gain=1 --at span_in=0.025`` over vdd 1.71 and 1.89 V and vcm 0.4 and 0.6 V gave 3.964 to 4.035 V/V at tt, 3.987 to 4.062 at slow and 3.912 to 3.994 at fast with l = 0.88 um, −2.2 to +1.5 % about 4.0, inside both the measured-tracking estimate (about −4 to +2.5 %) and the row's ±6 %. The gain moves −0.30 V/V per um of R_P's length at tt, and about 0.14 of R_P's 0.24 kohm is the kit's head, which tracks the body within 1.5 % over the corners (the kit's res_high_po at w 2.85 um and five lengths, ``signoff sim`` of a scratch deck). On the schematic at tt, three parallel units of 5.1 um in place of each short body gave the same gain within 0.2 % and the same spread under mismatch, so the short body stays.

The gate is an nfet_01v8_lvt of 60/0.15 um and two pfet_01v8_lvt halves of 120/0.35 um, each half in its own n-well tied to its own end of the gate, since a body at VDD added up to 0.15 V to the pfets' |V_T| at the low source levels; an inverter in the block drives the pfets. On their own it measures 16 to 40 ohm over the sources' range at every corner, under a tenth of 2R_P. Its conductance is flat within ±15 % at tt and fast but not at slow, where the nfet is off over the whole range (below, F1).

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - What we did
     - Run that covers it, and its figure
   * - M1
     - READY is the ready register AND (gain equal to gain_sel), so it falls within a gate delay of any GAIN edge. GAIN is taken with the enable through its own two-flop synchroniser; a change while awake restarts the count, which closes the clamp, gain_sel changes only while the clamp register is 1, and the clamp opens and READY rises by the wake-up's counts. The SDC bounds GAIN into the synchroniser as EN and GAIN to READY by 70 ns.
     - The sequencer row of the CI run: 0 failures on the RTL, the gate netlist and the hard macro's simulation model, over every order of EN and GAIN edges, GAIN at 12 phases of the clock, during the wake-up count and after READY, with READY low within 2 ns of every GAIN edge. The planted fault ready_without_gain (READY without the GAIN term) fails 77 checks on each of the three in a patched scratch copy, and the CI run's fault check catches it. On presla_top extracted with the routed sequencer in transistors, READY falls 0.83 and 0.77 ns (rising and falling GAIN; 1.15 and 1.25 ns at slow, 0.04 and 0.43 ns at fast) after the GAIN pin crosses mid-supply at tt (switch bench). Flow rows: setup 8.04 ns (GAIN to READY at slow), hold 0.105 ns.
   * - M2
     - The model takes the setting as a seventh port. The model bench measures R_P alone with the gate off and the gate alone with its ends held at the stage's own source level at that corner and common mode, ramped over the range that vcm 0.4 to 0.6 V gives and 20 mV past it; the model's gate is a quadratic conductance in its own sources' common mode. The stage runs a second time at the high setting over ±25 mV at the transfer bench's tolerance.
     - model_gain_hi of the CI run: 0.0095, 0.0023 and 0.115 % at tt, slow and fast against 1 %. The planted fault switch_gate_on_inp gates the nfet from the INP bus in the drawing: the bench, which measures the gate and 2R_S with the pair's gates at VDD, sees the nfet on, the biased stage sees it off, and model_gain_hi reads 10.70 % at tt (``sim model --corner tt`` on a patched scratch copy) and fails in the CI run's fault check.
   * - M3
     - A transmission gate of pfet_01v8_lvt and nfet_01v8_lvt at the middle of the path, sized at the fast, 1.89 V, 0.4 V end; the gain checked at every corner first.
     - gain_hi of the CI run: 3.964 to 4.035 V/V at tt, 3.981 to 4.056 at slow and 3.915 to 3.998 at fast over vdd 1.71 and 1.89 V and vcm 0.4 and 0.6 V, worst 3.915 V/V at fast, 1.71 V, vcm 0.4 V, against 3.76 to 4.24 (inl_hi 0.163 % at slow, 1.71 V, vcm 0.6 V, against 0.2 %). cmrr_hi: worst 79.7 dB at fast, vcm 0.4 V, sample 26 of 30 (97.7 dB at tt, 91.7 dB at slow), against 74 dB; the normal setting's cmrr in the same run is 82.6 dB at fast, vcm 0.4 V. The gate's spread over the sources' range (model bench, switch_flatness): −13.6 % at tt, +19.0 % at slow and −6.9 % at fast against ±15 %; open at slow (F1).
   * - M4
     - GAIN enters presla_top through a kit and2_1 with EN, whose lower nfet EN turns off, and a pull-down nfet of 0.5/20 um, about 170 kohm, gated by EN (at 0.42 um the kit's model gave NaN at slow; note "The GAIN pull-down stopped the hard macro's operating point at slow"); the and2's output is the sequencer's gain input. The datasheet and both Verilog views say that an open GAIN means 2.0 V/V.
     - powerdown_gain of the CI run, presla_top extracted with the clock running and GAIN at the supply and at half of it: 0.167, 0.151 and 0.305 uA at tt, slow and fast with GAIN at the supply, and the same within 0.00001 uA with GAIN at half of it against 1 uA; the locked powerdown row, GAIN low, 0.167, 0.151 and 0.305 uA (0.166, 0.148 and 0.276 uA before this round; the new controls, the gate and the pull-down add their leakage).

What this round found besides:

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Finding
     - Run, and what we did
   * - F1
     - At slow the gate's conductance spreads +19.0 % over the sources' range against the plan's ±15 %: the sources sit 0.44 to 0.64 V under the 1.71 V supply, the nfet is below its threshold over the whole range, and the pfets' conductance follows their overdrive. A wider nfet leaves slow as it is and steepens tt.
     - The model bench's ron_spread_pct, row switch_flatness: −13.6 % at tt, +19.0 % at slow and −6.9 % at fast against ±15 %. Three attempts in the note "The high-gain gate is not flat within ±15 % at slow"; the row stays open in signoff/pending with its best figure. Its effect, the slope of R_on with common mode, is what cmrr_hi judges, and that row is met.
   * - F2
     - The gain's spread under mismatch grows with the 1/gm share, about 1.7 times: in the CMRR bench's 30 samples the differential gain at the high setting spans 3.885 to 4.120 V/V over the three corners and both common modes (standard deviation 1.2 to 1.5 % of the mean at each corner), against 1.962 to 2.035 V/V (0.7 to 0.9 %). R_P's own mismatch is not the cause: on the schematic at tt, three parallel 5.1 um units in place of each short body left the spread as it was (σ 1.7 % in both, ``sim cmrr --schematic --at high_gain=1 --at vcm=0.4`` on a scratch copy). Every sample stays inside the gain_hi limits. No row judges the gain under mismatch, and the plan's gain budget counts ±0.5 % for mismatch at 3 sigma at 2.0 V/V.
     - The CI run's cmrr and cmrr_hi runs (gain_dm of each sample, in their run logs). Stated in the datasheet beside the high-gain rows.
   * - F3
     - When EN falls with GAIN high, READY stays low only because the ready register clears before gain_sel: the and2 takes gain to 0 at once, and for as long as gain_sel is still 1 and the ready register still 1, READY would be 1 if gain_sel cleared first. In the routed block the ready register's clear wins by 0.20 ns at slow and 0.07 ns at fast.
     - A one-off OpenSTA check of the routed block; said in the RTL and views/README.md. The bench cannot see it, since the kit's cell models have no delay.
   * - F4
     - The high setting's input-referred noise is 0.89 to 0.96 uVrms, well under the plan's estimate of about 2 uVrms.
     - noise_hi of the CI run: 0.94, 0.89 and 0.96 uVrms at tt, slow and fast against 6 uVrms (2.80, 2.60 and 2.91 uVrms at the normal setting).
   * - F5
     - With GAIN high at wake-up, the setting is taken on the edge after bias_en, so the clamp opens and READY rises one clock later than with GAIN low.
     - The sequencer bench checks both wake-ups (2, 12 and 20 cycles with GAIN low; 2, 13 and 21 with GAIN high).
   * - F6
     - The wiring of the R_P path, about 8.7 ohm, lowers the high gain by about 0.3 %, which no sign-off run sees, since only capacitance is extracted.
     - The estimate in "The high-gain path drawn".

The change of setting is judged on presla_top extracted with the routed sequencer acting in transistors (benches/switch.sp): with +25 mV at the input and the macro awake at 2.0 V/V, GAIN rises at 4 us and falls at 7.03 us, and switch_us is the later of the two times from the GAIN edge to the output within 0.1 % of span. In the CI run it is 1.640, 1.647 and 1.635 us at tt, slow and fast against 10 us; the output's ratio between the settings is 1.996, 1.988 and 1.999.

In the CI run signoff/presla.toml ended in SIGNOFF OPEN with switch_flatness as its one open item and the other six configurations in SIGNOFF PASS; all eight planted faults were caught. ``.ci/run`` took 1734 s (953 s at the end of the last round); the change-of-setting bench on the extracted hard macro is the longest part added. The first clean-clone run of this round failed: every bench of presla_top had no operating point at slow with GAIN low, from the kit's model of the first pull-down (note "The GAIN pull-down stopped the hard macro's operating point at slow"), and the out_of_reach entries named the attempts in words where the sign-off reads their record files.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Finding
     - Bench, and what we did
   * - R1
     - The RTL ignored a clear held low from time zero, leaving the clamp and READY unknown after release.
     - tb/presla_seq_power_up_tb.sv, in the sequencer row; clear_n is now an always_comb (note "The sequencer's RTL missed a clear held from time zero").
   * - R2
     - The Liberty views gave the pins the routed block's ports alone; EN's load, mostly the GAIN pull-down's gate, is 35 times that.
     - views/liberty.tcl adds presla_top's own extracted loads; tests/test_views.py compares each pin with the block's port.
