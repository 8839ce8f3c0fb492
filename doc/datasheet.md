# PRESLA bridge-sensor preamplifier

PRESLA is a hard macro on SKY130 that amplifies the output of a piezoresistive bridge, excited at 1.0 V, by 2.0 V/V before the chip's ADC, or by 4.0 V/V over ±25 mV for bridges of half the sensitivity when GAIN is high. The input pair is a pfet_01v8_lvt pair whose sources are joined by one res_high_po resistor of 2R_S and fed by two cascoded tails, so the resistor and not the square law sets the transfer. The drain loads are res_high_po as well, and a constant-gm bias makes 1/gm of the pair track the same resistor type, so the gain depends on ratios alone. The macro powers down to leakage when EN is low, and a small sequencer clocked at 10 MHz wakes it into a known state. The outputs stay shorted by a clamp for a fixed count of clock cycles while the bias settles, and READY rises once the output is valid.

## Pins

presla_top is 510.0 by 268.0 um (136,680 um²). Each pin's side, layer and place are those of the LEF that `make layout` writes (build/top/presla_top.lef), in um from the cell's lower-left corner; a signal pin is the first micrometre of its wire in from the edge.

| Pin | Direction | Side and layer | Place (um) | Function |
|---|---|---|---|---|
| VDD | supply | top, met5 | outer ring's top side, x 0 to 510, y 264 to 268 | one analog supply, 1.71 to 1.89 V |
| VSS | supply | top, met5 | inner ring's top side, x 6 to 504, y 258 to 262 | ground |
| INP | input | bottom, met3 | x 256.4 to 258.4 | bridge output, common mode 0.4 to 0.6 V, differential within ±50 mV |
| INN | input | bottom, met3 | x 489.6 to 491.6 | bridge output |
| OUTN | output | bottom, met4 | x 351.99 to 353.51 | to the ADC, 2 pF |
| OUTP | output | bottom, met4 | x 394.49 to 396.01 | to the ADC, 2 pF; OUTP − OUTN = 2.0 (INP − INN) |
| EN | input | left, met3 | y 142.54 to 142.94 | chip enable, asynchronous, to the sequencer; about 84 fF, mostly the GAIN pull-down's gate |
| CLK | input | left, met3 | y 136.42 to 136.82 | 10 MHz, to the sequencer; its only load is the sequencer's clock gate |
| RST_N | input | left, met3 | y 130.30 to 130.70 | asynchronous reset of the sequencer, active low; held low until VDD is within range |
| READY | output | left, met3 | y 124.18 to 124.58 | high when the output is valid at the setting that GAIN asks for |
| GAIN | input | left, met3 | y 179.80 to 180.20 | gain setting, asynchronous: 0 or open for 2.0 V/V over ±50 mV, 1 for 4.0 V/V over ±25 mV |

The sequencer runs from VDD and has no power-on clear, so its registers come up in any state. The chip holds RST_N low until VDD is within 1.71 to 1.89 V; with EN and RST_N high through the supply ramp, READY could rise about 100 ns after the ramp while the bias needs about 2 us.

While EN is low, or RST_N is asserted, the bias is off, the outputs are clamped together and READY is low. After EN rises, the sequencer synchronises it in two flip-flops and turns the bias on. It releases the clamp 12 clock cycles after the bias turns on and raises READY 8 cycles later. In the macro bench at the slow corner, with EN rising at 1 µs, the bias turned on at 1.11 µs, the clamp was released at 2.31 µs and READY rose at 3.11 µs (`signoff sim signoff/presla.toml macro --corner slow`). In presla_top, extracted with the routed sequencer in transistors, READY rose 2.11 µs after EN at every corner (bench top, same run). Its clock is gated by a kit cell while EN is low, and a low EN clears it without a clock edge.

GAIN enters through a kit and2 with EN and has a pull-down of about 170 kohm that is on only while EN is high, so an open GAIN means 2.0 V/V and nothing conducts while the macro is down, whatever GAIN does; a chip that drives GAIN high while awake supplies about 3.5 µA to the pull-down. The setting is 0 while EN is low. GAIN is taken with the enable: with GAIN high at wake-up the clamp opens and READY rises one clock later than with GAIN low. A change of GAIN while awake drops READY within a gate delay, since READY is the ready register AND (GAIN equal to the setting in force); the sequencer synchronises the change, closes the clamp, switches the setting behind it, and opens the clamp and raises READY after 12 and 20 clock cycles as at wake-up. A GAIN edge during the wake-up count restarts it. On presla_top extracted with the routed sequencer in transistors, READY fell 0.04 to 1.24 ns after the GAIN pin crossed mid-supply, and the output was within 0.1 % of span 1.63 to 1.65 µs after each GAIN edge at every corner (bench switch of the CI run named under Performance).

Inside presla_top, the analog blocks form the drawn analog macro presla, whose controls BIAS_EN_D, CLAMP_D and GAIN_SEL_D the routed sequencer drives over three wires between the blocks. The analog macro's own pins are these.

| Analog macro pin | Layer | Edge | Function |
|---|---|---|---|
| VDD | met5 | top rail, and a rail along the bottom joined to it on the right | supply |
| VSS | met5 | bottom rail | ground |
| INP, INN | met3 | bottom, 116.6 um either side of the input stage's axis, mirrored | inputs |
| OUTN, OUTP | met4 | bottom, 21.25 um either side of the axis, mirrored | outputs |
| CLAMP_D | met3 | bottom, between the outputs | clamp control from the sequencer, through a kit buffer |
| GAIN_SEL_D | met3 | bottom, 50 um left of CLAMP_D | gain setting from the sequencer, through a kit buffer; 1 puts the R_P path across the sources |
| BIAS_EN_D | met2 | top left, far from the inputs | bias enable from the sequencer, through a kit buffer |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Input common mode | 0.4 to 0.6 V |
| Differential input | ±50 mV with GAIN low, ±25 mV with GAIN high |
| Temperature | −40 to 85 °C |
| Load | 2 pF on each output |
| Clock | 10 MHz |

The sign-off corners are tt (1.8 V, 27 °C), slow (ss, 1.71 V, −40 °C, resistors and capacitors high) and fast (ff, 1.89 V, 85 °C, resistors and capacitors low). The transfer is swept at 1.71 and 1.89 V and at 0.4 and 0.6 V of common mode at every corner.

## Performance

Every row of the specification's limit table is listed below with its worst figure over the corners and where it occurs. All figures are from one sign-off run, `signoff run signoff/presla.toml` as `make test` runs it under `.ci/run` on a clean clone (378e3ee, 2026-12-26, build/signoff/presla). "Extracted macro" means that the analog macro is simulated as extracted from its layout as one flat cell (capacitance only): the four blocks, the three control buffers and the wiring. "Extracted blocks" means that the bench instantiates the bias core, the cascode bias and the input stage directly, each extracted from its own layout. Gain and INL are swept at 1.71 and 1.89 V and at vcm 0.4 and 0.6 V at every corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| gain | 1.88 to 2.12 V/V | 1.971 V/V | fast, 1.71 V, vcm 0.4 V | extracted macro |
| inl | ≤ 0.1 % of span | 0.082 % | slow, 1.71 V, vcm 0.4 V | extracted macro |
| noise | ≤ 6 µVrms, 10 Hz to 10 kHz | 2.91 µVrms | fast | extracted macro, .noise |
| cmrr | ≥ 74 dB at 1 kHz | 82.6 dB | fast, vcm 0.4 V, sample 20 of 30 | extracted macro |
| wakeup | ≤ 10 µs | 1.38 µs | slow | extracted macro, sequencer RTL by cosimulation |
| powerdown | ≤ 1 µA | 0.304 µA | fast | extracted hard macro presla_top, routed sequencer in transistors, clock running |
| supply | ≤ 260 µA at tt | 200.6 µA | tt | extracted macro, sequencer RTL by cosimulation |
| offset (stretch) | ≤ 3 mV | 0.833 mV | tt, sample 2 of 30 | extracted macro |
| noise_typical (stretch) | ≤ 3.5 µVrms at tt | 2.80 µVrms | tt | extracted macro, .noise |
| function_typical | 1.88 to 2.12 V/V at tt | 1.995 V/V | tt | extracted macro, sequencer RTL by cosimulation |
| function | 1.88 to 2.12 V/V | 1.989 V/V | fast | extracted macro, sequencer RTL by cosimulation |
| startup | ≤ 10 µs | 2.17 µs | slow | extracted blocks, with a kit buffer on the enable |
| model_gain | ≤ 1 % | 0.056 % | fast | model against the extracted blocks |
| sequencer | 0 failed checks | 0 | RTL, gate netlist and the hard macro's simulation model, from reset, from loaded power-up states and with RST_N held low from time zero | sequencer in Icarus |
| flow_setup | ≥ 0 ns | 8.05 ns | ss Liberty at 1.60 V, GAIN to READY | sequencer layout from the stock OpenROAD flow |
| flow_hold | ≥ 0 ns | 0.106 ns | ff Liberty at 1.95 V | sequencer layout from the stock OpenROAD flow |
| flow_violations | 0 | 0 | router, antenna check, KLayout DRC | sequencer layout from the stock OpenROAD flow |

Every row of the specification is met. The hard macro presla_top is judged on its own in `signoff run signoff/presla_top.toml` (the same CI run, build/signoff/presla_top), with the whole cell extracted and the sequencer acting as its routed kit cells in transistors, CLK, EN and RST_N driven through kit buffers from a bench supply:

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| function, gain after wake-up | 1.88 to 2.12 V/V | 1.995 | 1.991 | 1.989 | extracted hard macro, bench top |
| wake-up, EN to the output within 0.1 % of span | | 1.373 µs | 1.383 µs | 1.365 µs | extracted hard macro, bench top |
| READY after EN | | 2.112 µs | 2.113 µs | 2.111 µs | extracted hard macro, bench top |
| supply current awake, clock running | | 206.8 µA | 158.7 µA | 264.7 µA | extracted hard macro, bench top |
| powerdown, EN low, clock running | ≤ 1 µA | 0.167 µA | 0.151 µA | 0.304 µA | extracted hard macro, bench powerdown |
| change of setting, GAIN edge to the output within 0.1 % of span | ≤ 10 µs | 1.640 µs | 1.647 µs | 1.635 µs | extracted hard macro, bench switch |
| READY low after the GAIN pin crosses mid-supply, rising and falling edge | | 0.85, 0.69 ns | 1.20, 1.24 ns | 0.04, 0.41 ns | extracted hard macro, bench switch |

The supply current of presla_top includes the sequencer's, with its clock tree and port buffers running at 10 MHz: 6.2 µA more than the analog macro's 200.6 µA at tt, where the specification sets the supply row.

The project adds rows of its own to the same run, which gate CI like the specification's:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| headroom_tail | V_SD − V_dsat ≥ 50 mV | 66.5 mV | slow, 1.71 V, vcm 0.6 V | extracted macro, V_dsat from replica kit fingers |
| headroom_casc | V_SD − V_dsat ≥ 50 mV | 172 mV | slow, 1.71 V, vcm 0.6 V | extracted macro, V_dsat from replica kit fingers |
| headroom_pair | V_SD − V_dsat ≥ 50 mV | 167 mV | fast, 1.89 V, vcm 0.4 V | extracted macro, V_dsat from replica kit fingers |
| stress_offset | within ±0.2 mV | −0.00005 mV | every corner | finger-level copy of the drawing with each finger's sa and sb |
| stress_ratio | within ±1 % | −0.099 % | slow | finger-level copy of the drawing with each finger's sa and sb |
| stress_sensitivity | ≥ 2 mV | 11.4 mV | fast | finger-level copy of the drawing with each finger's sa and sb |

The headroom rows cover the tails, their cascodes and the pair at both ends and the centre of the ±50 mV sweep over the supply and common-mode ranges. The stress rows cover the edge stress of each finger's place in its active area, which the extracted netlists do not carry: the offset it leaves, the tails' current against four times the tail reference's, and the bench's own sensitivity.

The high-gain setting, GAIN high, has rows of its own in the same run, which gate CI like the rest. Gain and INL are swept over ±25 mV at 1.71 and 1.89 V and at vcm 0.4 and 0.6 V at every corner.

| Row | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|
| gain_hi | 3.76 to 4.24 V/V | 3.915 V/V | fast, 1.71 V, vcm 0.4 V | 3.915 to 4.056 | extracted macro |
| inl_hi | ≤ 0.2 % of span | 0.163 % | slow, 1.71 V, vcm 0.6 V | 0.081 to 0.163 | extracted macro |
| noise_hi | ≤ 6 µVrms, 10 Hz to 10 kHz | 0.96 µVrms | fast | 0.89 to 0.96 | extracted macro, .noise |
| cmrr_hi | ≥ 74 dB at 1 kHz | 79.7 dB | fast, vcm 0.4 V, sample 26 of 30 | 79.7 to 123.5 | extracted macro |
| switch_us | ≤ 10 µs | 1.647 µs | slow | 1.635 to 1.647 | extracted hard macro presla_top, routed sequencer in transistors |
| model_gain_hi | ≤ 1 % | 0.115 % | fast | 0.0023 to 0.115 | model against the extracted blocks |
| powerdown_gain | ≤ 1 µA, GAIN at the supply and at half of it | 0.306 µA | fast, GAIN at half the supply | 0.151 to 0.306 | extracted hard macro presla_top, clock running |
| switch_flatness | gate's conductance within ±15 % over the sources' range | +19.0 %, not met | slow | −13.6 to +19.0 % | model bench, the gate alone on the extracted stage |

switch_flatness is the one row of the run that is not met; it stands in signoff/pending with its three attempts. At slow the gate's nfet is below its threshold over the whole range of the sources, so the pfets alone conduct and their conductance follows the source level. Its effect on the common-mode rejection is what cmrr_hi judges. Under mismatch the high gain spreads about 1.7 times as far as the normal one: over the 30 samples of the CMRR runs it spans 3.885 to 4.120 V/V (standard deviation 1.2 to 1.5 % of the mean at each corner) against 1.962 to 2.035 V/V at the normal setting, every sample inside the gain_hi limits; no row judges the gain under mismatch. The wiring of the R_P path, about 8.7 ohm by Magic's resistance extraction, lowers the high gain by about 0.3 %, which the capacitance-only extraction does not carry.

The long records of the model, a 0.1 mV bridge ramp and a 4 s noise record at each corner, are in doc/sweep.md with the run that made them.

**INL.** The kit's res_high_po model has no voltage coefficient in ngspice, so the INL above and in the plot leaves out that of the resistors. It holds the pair's own nonlinearity only.

**Noise.** ngspice has no periodic noise analysis, and the sequencer is silent in .noise. The noise figures of this clocked macro are therefore an estimate from .noise, with the analog blocks awake and the controls held. The bridge resistors are noiseless in the bench, so the figure is the macro's own.

**Area.** The hard macro presla_top covers 510.0 × 268.0 µm (136,680 µm²): the analog macro, the routed sequencer's 60 × 60 µm block in its substrate ring, the GAIN input's and2 and pull-down in theirs, the two supply rings and the pin wires. The analog macro covers 414.0 × 238.0 µm (98,532 µm²). Of that, the input stage is 236.1 × 186.9 µm (44,116 µm²), the bias core 167.2 × 180.7 µm (30,196 µm², a T shape whose bounding box overstates it), the cascode bias 27.0 × 34.7 µm (936 µm²) and the clamp 6.0 × 24.2 µm (145 µm²); the rest is the three buffers in their rings, the supply rails and the wiring. The figures are the area_um2 of each cell's sign-off configuration. Area is reported and not bound.

## Curves

The plots are drawn by `make plots` (doc/plots.py) from the data files of the sign-off run named above (spec/values.csv and the run folders under build/signoff/presla/spec), and each one names its source folders at its foot.

![Transfer at three corners](presla_transfer.png)

Transfer at the worst-INL point of each corner, with the supply and common mode of that point in the legend.

![INL at three corners](presla_inl.png)

Residual of the best-fit line in percent of output span at the same points, with the specification's limit.

![Input-referred noise density](presla_noise.png)

Input-referred noise density at the three corners, awake with the controls held, with the 10 Hz to 10 kHz integral in the legend.

![Wake-up at the slow corner](presla_wakeup.png)

Wake-up of the whole macro at the slow corner with the sequencer acting, from the enable edge at 1 µs to the full-scale step at 8 µs.

![Change of setting at the slow corner](presla_switch.png)

A change of setting on presla_top extracted with the routed sequencer acting in transistors, at the slow corner with +25 mV at the input: READY falls with each GAIN edge, the clamp closes two to three clock cycles later, gain_sel changes behind it, and the output settles at the new gain once the clamp opens.

![CMRR of the mismatch run](presla_cmrr.png)

CMRR at 1 kHz of every sample of the mismatch run, at each corner and both ends of the common-mode range, with the specification's limit.

![Analog macro layout](presla_layout.png)

The analog macro as drawn in Magic, made by `make layout-plot`: the bias core on the left with R_B and its replica at its foot, along the resistors of the input stage, the cascode bias at the top between the two, the input stage on the right with the clamp below it, the bias-enable buffer at the top left, the clamp buffer beside the clamp and the gain select buffer under the input stage's left half, each in its own substrate ring. The inputs leave the bottom edge below the input stage's outer corners and the outputs near its axis, as mirrored pairs.

![Input stage layout](presla_input_layout.png)

The input stage as drawn in Magic, made by `make layout-plot`.
