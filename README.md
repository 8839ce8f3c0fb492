# PRESLA

PRESLA is a bridge-sensor preamplifier on SKY130, delivered as one hard macro, presla_top, that sits between a piezoresistive bridge excited at 1.0 V and the chip's ADC. Its differential gain is 2.0 V/V over a ±50 mV input, set by resistor ratios, or 4.0 V/V over ±25 mV for bridges of half the sensitivity when the pin GAIN is high. The input pair is a pfet_01v8_lvt pair whose sources are joined by one res_high_po resistor of 2R_S and fed by two cascoded tails, so no DC current flows in 2R_S and the resistor, not the square law, sets the transfer. The drain loads R_D are res_high_po to VSS, and a constant-gm bias makes 1/gm of the pair track the same resistor type. The macro powers down to leakage and wakes into a known state under a small sequencer.

## Hard macro

presla_top holds the drawn analog macro presla and the sequencer's block as the stock OpenROAD flow routes it, inside a VDD ring and a VSS ring, with every pin on metal at its edge. It is 510.0 by 268.0 um, 136,680 um², by the LEF that `make layout` writes. The sequencer sits at the far side from the input stage, in its own substrate ring and fed from the rings by its own straps; the analog pins leave the macro as mirrored pairs straight down to the bottom edge.

```
                 presla_top, 510.0 by 268.0 um
        ┌───────────────────────────────────────────────────────────────┐
        │ VDD ring outside, VSS ring inside; VDD and VSS pins on top    │
 GAIN ─►│ and2 with EN, pull-down  ┌──────────────────────────────────┐ │
   EN ─►│ ┌────────────┐ bias_en ─►│ presla, the analog macro         │ │
  CLK ─►│ │ presla_seq │ clamp ───►│ bias core, cascode bias, input   │ │
RST_N ─►│ │ routed     │ gain_sel ►│ stage with its high-gain path,   │ │
READY ◄─│ │ kit cells  │           │ clamp, control buffers           │ │
        │ └────────────┘           └───┬─────────┬─────────┬────────┬─┘ │
        └──────────────────────────────┼─────────┼─────────┼────────┼───┘
                                      INP       OUTN      OUTP      INN
```

The chip holds RST_N low until VDD is within range (1.71 to 1.89 V): the sequencer runs from the analog supply and has no power-on clear, so its registers come up in any state. GAIN may be left open for the specification's 2.0 V/V: a pull-down that is on only while awake holds it at 0, and a kit and2 with EN keeps an open or mid-supply pin from drawing current while down. A change of GAIN while awake drops READY within a gate delay, closes the clamp, switches the setting behind it and raises READY again by the wake-up's counts. The pin table, with each pin's side, layer and place from the LEF, is in doc/datasheet.md.

![Hard macro layout](doc/presla_top_layout.png)

| View | File | Made by |
|---|---|---|
| Layout | build/layout/presla_top.gds | layout/presla_top.tcl in Magic, from the analog macro's GDS and the flow's final GDS of the sequencer |
| Abstract | build/top/presla_top.lef | Magic, in the same run: pins on their own metal, the rest under OBS |
| Timing | build/top/presla_top_slow.lib, _typical.lib, _fast.lib | OpenSTA's write_timing_model on the routed sequencer, with presla_top's own load added to each pin (views/liberty.tcl), read back by OpenSTA |
| Synthesis | build/top/presla_top_stub.v | a black box with the pins (views/presla_top_stub.v) |
| Simulation | build/top/presla_top_model.sv | the sequencer's RTL inside, OUTP and OUTN undriven (views/presla_top_model.sv) |
| Schematic | cells/presla_top.spice | the analog macro and the routed sequencer, whose netlist make writes as SPICE from the flow's final Verilog (synth/presla_seq_routed.ys) |

signoff/presla_top.toml judges the hard macro as one cell: DRC in KLayout's and Magic's rules, LVS that compares the routed sequencer's transistors with its netlist too, extraction, the LEF, and the locked function row through the bench top, which drives CLK, EN and RST_N through kit buffers from a bench supply and runs the wake-up with the whole cell extracted and the sequencer acting in transistors. The figures are from its run in CI (`.ci/run` on a clean clone at 378e3ee, 2026-12-26), where it ended in SIGNOFF PASS; the power-down rows and switch_us of signoff/presla.toml are judged on presla_top extracted as well.

| Check or figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| function, gain after wake-up | 1.88 to 2.12 V/V | 1.995 | 1.991 | 1.989 |
| wake-up, EN to the output within 0.1 % of span | (≤ 10 us in the analog macro's row) | 1.373 us | 1.383 us | 1.365 us |
| READY after EN | | 2.112 us | 2.113 us | 2.111 us |
| supply current awake, clock running | (≤ 260 uA at tt in the analog macro's row) | 206.8 uA | 158.7 uA | 264.7 uA |
| powerdown, EN low, clock running | ≤ 1 uA | 0.167 uA | 0.151 uA | 0.304 uA |
| change of setting, GAIN edge to the output within 0.1 % of span | ≤ 10 us (switch_us) | 1.640 us | 1.647 us | 1.635 us |
| READY low after a GAIN edge, rising and falling | | 0.85, 0.69 ns | 1.20, 1.24 ns | 0.04, 0.41 ns |
| DRC, KLayout and Magic rules | none | none | | |
| LVS | match | 824 devices and 11 ports | | |
| LEF | true of the layout | size, pins and cover pass | | |

The planted fault of signoff/presla_top.toml, tests/faults/top_controls_swapped.patch, swaps bias_en and clamp between the sequencer and the macro in the drawing alone, and LVS catches it.

## Inside the hard macro

```
           en ──►┌────────────┐ bias_en ──────────────────────────┐
          clk ──►│ presla_seq │ clamp ───────────────────┐        │
        rst_n ──►│ (RTL)      │ gain_sel ────────────────┼──────┐ │
  GAIN AND EN ──►│            │ ready ──►                │      │ │
                 └────────────┘                          │      ▼ ▼
 ┌─────────────┐ sinks at VBT, VBC ┌─────────────┐ VBT, VBC ┌───┴─┴───────────┐
 │ presla_bias ├──────────────────►│ presla_casc ├─────────►│ presla_input    ├──► OUTP, OUTN (2 pF each)
 │ const-gm    │                   │ wide-swing  │          │ lvt pair, 2R_S, │
 └─────────────┘                   └─────────────┘  INP ───►│ cascoded tails, │◄── presla_clamp
                                                    INN ───►│ R_D, R_P path   │    (transmission gate)
                                                            └─────────────────┘
```

| Block | Files | Content |
|---|---|---|
| presla_bias | cells/presla_bias.spice, layout/presla_bias.tcl | beta multiplier (K = 4, pfet_01v8_lvt at the pair's L and current density, R_B of res_high_po), replica that gives both core devices the same V_SD, start-up, header and footers for power-down, NMOS sinks |
| presla_casc | cells/presla_casc.spice, layout/presla_casc.tcl | tail reference and its cascode, each one unit of the tails' and cascodes' own, and the wide-swing cascode bias; both gate lines pulled to VDD while down |
| presla_input | cells/presla_input.spice, layout/presla_input.tcl | lvt pair (2000/2 um a side, bodies at their sources), 2R_S of 2.44 kohm, two cascoded pfet_01v8 tails of 78 uA, each four units of the reference's, R_D of four 4.07 kohm units a side; the high-gain path R_P, gate, R_P across the sources (R_P 0.24 kohm, a pfet_01v8_lvt and nfet_01v8_lvt transmission gate of 16 to 40 ohm at its middle, with its own inverter) |
| presla_clamp | cells/presla_clamp.spice, layout/presla_clamp.tcl | transmission gate across the outputs with its own inverter |
| presla | cells/presla.spice, layout/presla.tcl | the analog macro: the four blocks, with kit buffers on the three controls, each buffer in its own substrate ring |
| presla_seq | rtl/presla_seq.sv, flow/ | enable and gain synchronisers, counter, clamp release at 12 cycles and ready at 20, the setting switched only behind the closed clamp and restarted counts on a change, READY gated by the setting in force, clock gated by a kit cell while en is low; routed by the stock flow with its ports fixed for the hard macro |
| presla_top | cells/presla_top.spice, layout/presla_top.tcl | the hard macro: the analog macro and the routed sequencer in VDD and VSS rings, with the pins at its edge; GAIN enters through a kit and2 with EN and a pull-down of about 170 kohm that is on only while awake |

Every block, the analog macro and the hard macro are drawn in Magic, one script each, with the painting helpers they share in layout/paint.tcl, and `make layout` writes their GDS to build/layout.

## Results

Every figure below is from the sign-off run `signoff run signoff/presla.toml` that `make test` makes, and is the worst over the corners tt (1.8 V, 27 °C), slow (ss, 1.71 V, −40 °C, resistors and capacitors high) and fast (ff, 1.89 V, 85 °C, low), unless the row is set at typical only. Every bench that instantiates the macro simulates the analog macro presla extracted from its layout as one flat cell (capacitance only): all four blocks, the three control buffers and the wiring between them. The power-down bench instantiates the hard macro presla_top, extracted as one flat cell with the routed sequencer's kit cells as transistors. The start-up bench instantiates the bias core, the cascode bias and the input stage directly and simulates each extracted from its own layout, and so does the model bench. The transfer bench sweeps the input as a slow transient ramp, since the kit's hs mode would solve every point of a .dc sweep from scratch. The benches' own kit buffers, the synthesised sequencer's kit cells and the start-up bench's enable buffer come from the kit's SPICE netlists, which is why sign-off marks those rows "met on the schematic".

| Row | Limit | Worst | Where | Range over corners | Simulated extracted |
|---|---|---|---|---|---|
| gain | 1.88 to 2.12 V/V | 1.971 V/V | fast, 1.71 V, vcm 0.4 V | 1.971 to 2.013 | the macro |
| inl | ≤ 0.1 % | 0.082 % | slow, 1.71 V, vcm 0.4 V | 0.041 to 0.082 | the macro |
| noise | ≤ 6 uVrms | 2.91 uVrms | fast | 2.60 to 2.91 | the macro |
| noise_typical (stretch) | ≤ 3.5 uVrms at tt | 2.80 uVrms | tt | | the macro |
| cmrr | ≥ 74 dB | 82.6 dB | fast, vcm 0.4 V, sample 20 of 30 | 82.6 to 110.5 | the macro |
| offset (stretch) | ≤ 3 mV | 0.833 mV | tt, sample 2 of 30 | judged at tt | the macro |
| wakeup | ≤ 10 us | 1.38 us | slow | 1.37 to 1.38 | the macro; sequencer in cosimulation |
| powerdown | ≤ 1 uA | 0.304 uA | fast | 0.151 to 0.304 | the hard macro presla_top; routed sequencer in transistors |
| supply | ≤ 260 uA at tt | 200.6 uA | tt | | the macro; sequencer in cosimulation |
| function_typical | 1.88 to 2.12 V/V at tt | 1.995 V/V | tt | | the macro; sequencer in cosimulation |
| function | 1.88 to 2.12 V/V | 1.989 V/V | fast | 1.989 to 1.995 | the macro; sequencer in cosimulation |
| startup | ≤ 10 us | 2.17 us | slow | 2.00 to 2.17 | bias core, cascode bias and input stage, each alone |
| model_gain | ≤ 1 % | 0.056 % | fast | 0.0004 to 0.056 | bias core, cascode bias and input stage, each alone |
| sequencer | 0 failed checks | 0 | RTL, gate netlist and the hard macro's simulation model in Icarus, power-up states and a clear held from time zero included | | none (logic) |
| flow_setup | ≥ 0 ns | 8.05 ns | ss Liberty, GAIN to READY | slow 8.05, fast 9.34 | none (routed sequencer) |
| flow_hold | ≥ 0 ns | 0.106 ns | ff Liberty | slow 0.576, fast 0.106 | none (routed sequencer) |
| flow_violations | 0 | 0 | router, antenna check and KLayout DRC | | none (routed sequencer) |

The project's own rows are judged in the same run and gate CI like the specification's. The headroom rows take V_dsat from replica kit fingers that copy the extracted nodes; the stress rows simulate finger-level copies of the drawn pair, tails, cascodes and tail reference with each finger's sa and sb, which Magic's extraction does not carry.

| Row | Limit | Worst | Where | Range over corners | Simulated |
|---|---|---|---|---|---|
| headroom_tail | V_SD − V_dsat ≥ 50 mV | 66.5 mV | slow, 1.71 V, vcm 0.6 V | 66.5 to 119 mV | the extracted macro |
| headroom_casc | V_SD − V_dsat ≥ 50 mV | 172 mV | slow, 1.71 V, vcm 0.6 V | 172 to 772 mV | the extracted macro |
| headroom_pair | V_SD − V_dsat ≥ 50 mV | 167 mV | fast, 1.89 V, vcm 0.4 V | 167 to 880 mV | the extracted macro |
| stress_offset | within ±0.2 mV | −0.00005 mV | every corner | | finger-level copy of the drawing, bias core extracted |
| stress_ratio | within ±1 % | −0.099 % | slow | −0.099 to +0.0004 % | finger-level copy of the drawing, bias core extracted |
| stress_sensitivity | ≥ 2 mV | 11.4 mV | fast | 11.4 to 12.8 mV | finger-level copy of the drawing, bias core extracted |

The high-gain setting, GAIN high, has rows of its own in the same run (doc/datasheet.md has them with their points and sources):

| Row | Limit | Worst | Where | Range over corners | Simulated |
|---|---|---|---|---|---|
| gain_hi | 3.76 to 4.24 V/V over ±25 mV | 3.915 V/V | fast, 1.71 V, vcm 0.4 V | 3.915 to 4.056 | the extracted macro |
| inl_hi | ≤ 0.2 % | 0.163 % | slow, 1.71 V, vcm 0.6 V | 0.081 to 0.163 | the extracted macro |
| noise_hi | ≤ 6 uVrms | 0.96 uVrms | fast | 0.89 to 0.96 | the extracted macro |
| cmrr_hi | ≥ 74 dB | 79.7 dB | fast, vcm 0.4 V, sample 26 of 30 | 79.7 to 123.5 | the extracted macro |
| switch_us | ≤ 10 us | 1.647 us | slow | 1.635 to 1.647 | the extracted hard macro presla_top; routed sequencer in transistors |
| model_gain_hi | ≤ 1 % | 0.115 % | fast | 0.0023 to 0.115 | bias core, cascode bias and input stage, each alone |
| powerdown_gain | ≤ 1 uA with GAIN high or at half the supply | 0.306 uA | fast, GAIN at half the supply | 0.151 to 0.306 | the extracted hard macro presla_top |
| switch_flatness | within ±15 % | +19.0 %, not met | slow | −13.6 to +19.0 % | the gate alone on the extracted stage |

Gain and INL are swept over vdd 1.71 and 1.89 V and vcm 0.4 and 0.6 V; noise runs from 10 Hz to 10 kHz with the bridge resistors noiseless; wake-up is from the enable edge to the output within 0.1 % of span, with the sequencer acting; power-down has en low and the 10 MHz clock running; start-up is from the start of a 2 us supply ramp.

Each drawn block, the analog macro and the hard macro has its own configuration, which judges DRC in KLayout's and Magic's rules, LVS, extraction and one locked row on the drawn cell. A block's configuration lists every drawn leaf block with its layout, so its row runs with the whole macro drawn. All six end in SIGNOFF PASS in the same CI run.

| Cell | Configuration | Size | Area | Locked row on the drawn cell |
|---|---|---|---|---|
| presla_bias | signoff/presla_bias.toml | 167.2 by 180.7 um | 30,196 um² | startup |
| presla_casc | signoff/presla_casc.toml | 27.0 by 34.7 um | 936 um² | inl, through the transfer bench |
| presla_input | signoff/presla_input.toml | 236.1 by 186.9 um | 44,116 um² | gain |
| presla_clamp | signoff/presla_clamp.toml | 6.0 by 24.2 um | 145 um² | wakeup, through the macro bench |
| presla (analog macro) | signoff/presla_analog.toml | 414.0 by 238.0 um | 98,532 um² | function, through the macro bench |
| presla_top (hard macro) | signoff/presla_top.toml | 510.0 by 268.0 um | 136,680 um² | function, through the top bench |

The schematic figures, the crossings, the input stage's matching and wiring estimates, the macro's floorplan and the hard macro's drawing are in doc/design_review.rst.

![Analog macro layout](doc/presla_layout.png)

The kit's res_high_po model has no voltage coefficient in ngspice, so the INL above leaves out that of the resistors. Rows that are not met and parts that are not built yet are listed in signoff/pending, which `make test` prints. Every row of the specification and every row of our own is met but one: switch_flatness, the high-gain gate's conductance at slow, which stays open with its three attempts (doc/attempts), so signoff/presla.toml ends in SIGNOFF OPEN and the other six configurations in SIGNOFF PASS. The list holds that row, the sign-off's blind spot for edge stress (a 'tool:' row that the stress bench stands in for) and three finds in the plan and the tool notes, which the project does not edit, the last four under keys that no check reads.

## Model, sequencer layout and datasheet

| Part | Files | Content |
|---|---|---|
| Verilog-A model | model/presla.va, presla/model.py, presla/fit.py | the pair's equation with EKV branches, g_ds, R_D driving the loads, common-mode gain and input noise, and a gain input that puts 2R_P and the gate in parallel with 2R_S, the gate's R_on following the sources' common mode; the model bench fits it at each corner from the extracted stage, with its output, input and cross capacitances, R_P and the gate measured apart, and compares its gain with the stage's at both settings, and its pole at 1, 2 and 4 pF |
| Edge-stress bench | benches/stress.tcl, presla/stress.py | finger-level copies of the drawn pair, tails, cascodes and tail reference, each finger with the sa and sb of its place in the drawing, which Magic's extraction does not carry; rows stress_offset, stress_ratio and stress_sensitivity at every corner |
| Long bridge sweep | presla/sweep.py, doc/sweep.md | the model at each corner's fitted parameters through a bridge ramp of 1001 levels and a 4 s seeded noise record, at both gain settings |
| Sequencer layout | flow/presla_seq.tcl, flow/config.mk, flow/presla_seq.sdc, flow/README.md | the stock OpenROAD flow for sky130hd with slow and fast corners and a 5 % derate, then timing, routing and DRC counts of the final layout |
| Views of the hard macro | views/liberty.tcl, views/liberty_check.tcl, views/presla_top_stub.v, views/presla_top_model.sv, tests/test_views.py | Liberty views of presla_top at slow, typical and fast from OpenSTA's model of the routed sequencer with presla_top's own pin loads, read back by OpenSTA; a black box for synthesis and a simulation model with the sequencer's RTL; a test that they, the LEF and the schematic carry the same pins (views/README.md) |
| Datasheet | doc/datasheet.md, doc/plots.py | pinout, operating conditions, every row with its worst figure and its source, and the main curves drawn from the sign-off run's own output |

The planted faults of signoff/presla.toml are patches in tests/faults: the clamp's nfet gate on the inverter's output in its schematic and its drawing alike, so that LVS matches (caught by function_typical), the pair drawn in the supply well so its bodies sit at VDD (caught by model_gain), the counter without its asynchronous clear (caught by sequencer), one tail owning the outer finger at both ends of its row, as the first drawing did (caught by stress_offset), READY without its GAIN term, so that it stays high for two clock edges after a change of setting (caught by sequencer), and the high-gain gate's nfet gated from the INP bus in the drawing (caught by model_gain_hi). signoff/presla_input.toml plants one R_D unit without its via, which LVS catches.

## Commands

```
make          # builds the sequencer models and netlists, the routed sequencer, every layout, the hard macro with its LEF, Liberty and Verilog views, and the model, then runs the macro bench at typical
make model    # compiles the Verilog-A model of the input stage, model/presla.va, to build/model/presla.osdi
make sweep    # the model bench at tt, slow and fast, then the model's slow bridge ramp and long noise record at both settings, into doc/sweep.md (SWEEP_FLAGS=--schematic for the schematics)
make test     # pytest, the sequencer's two benches in Icarus (RTL, netlist and the hard macro's model), signoff run on each configuration, the open list
make flow     # the sequencer through the stock OpenROAD flow to GDS, then its slack at slow and fast and its violations (flow/README.md)
make top-views  # the hard macro's Liberty views at slow, typical and fast, read back by OpenSTA, and its Verilog views (views/README.md)
make plots    # the datasheet curves in doc/ from build/signoff/presla, or from the folders in PLOT_RUNS
```

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run` judges every row of the specification at every corner; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with d_cosim | all benches, with the SKY130 models under $PDK_ROOT |
| OpenVAF | compiles the Verilog-A model to OSDI, which ngspice loads with pre_osdi; continuous-time only, so the model uses no cross, timer, transition, idtmod or absdelay |
| Icarus Verilog 13 | the sequencer bench and the d_cosim model (ngspice's libvvp is release 13) |
| Yosys with read_slang | synthesis of the sequencer to sky130_fd_sc_hd cells and its SPICE netlist |
| Python 3 with NumPy and pytest | the INL fit, noise integration and settling times, the model's parameter fit and sweep (package presla) |
| matplotlib | the datasheet curves (doc/plots.py); CI does not draw them |
| Magic 8.3 | draws each block from the kit's generators and assembles the analog macro with two kit cells (layout/*.tcl); its resistance extraction gives the input stage's wiring estimate (`make layout-wiring`) |
| OpenROAD 26Q2 with OpenROAD-flow-scripts | the sequencer's layout through the stock sky130hd flow, and its timing (flow/presla_seq.tcl); OpenSTA's timing model of the routed block for the hard macro's Liberty views, which OpenSTA alone (sta) reads back |
| KLayout 0.30 | the layout plot (layout/plot.py, Python module), the active areas that the stress bench reads, the flow's GDS and the kit's DRC deck on the sequencer's layout |
| GNU make | the build |

.ci/run installs the Python packages and make when they are missing, and passes with an empty HOME. On a clean clone at 378e3ee it took 2944 s on this machine (8 cores), the seven sign-off runs side by side, over the 30 minutes that the specification aims at; the spec checks took 2100 s in signoff/presla.toml and 857 s in signoff/presla_top.toml, against 1734 s for the whole run at 1a89ded.
