# PRESLA

PRESLA is a bridge-sensor preamplifier, a hard macro on SKY130 that sits between a piezoresistive bridge excited at 1.0 V and the chip's ADC. It has a fixed differential gain of 2.0 V/V over a ±50 mV input, set by resistor ratios. The input pair is a pfet_01v8_lvt pair whose sources are joined by one res_high_po resistor of 2R_S and fed by two cascoded tails, so no DC current flows in 2R_S and the resistor, not the square law, sets the transfer. The drain loads R_D are res_high_po to VSS, and a constant-gm bias makes 1/gm of the pair track the same resistor type. The macro powers down to leakage and wakes into a known state under a small sequencer.

```
           en ──►┌────────────┐ bias_en ──────────────────────────┐
          clk ──►│ presla_seq │ clamp ───────────────────┐        │
        rst_n ──►│ (RTL)      │ ready ──►                │        │
                 └────────────┘                          │        ▼
 ┌─────────────┐ sinks at VBT, VBC ┌─────────────┐ VBT, VBC ┌──────┴──────────┐
 │ presla_bias ├──────────────────►│ presla_casc ├─────────►│ presla_input    ├──► OUTP, OUTN (2 pF each)
 │ const-gm    │                   │ wide-swing  │          │ lvt pair, 2R_S, │
 └─────────────┘                   └─────────────┘  INP ───►│ cascoded tails, │◄── presla_clamp
                                                    INN ───►│ R_D             │    (transmission gate)
                                                            └─────────────────┘
```

| Block | File | Content |
|---|---|---|
| presla_bias | cells/presla_bias.spice | beta multiplier (K = 4, pfet_01v8_lvt at the pair's L and current density, R_B of res_high_po), replica that gives both core devices the same V_SD, start-up, header and footers for power-down, NMOS sinks |
| presla_casc | cells/presla_casc.spice | tail reference and wide-swing cascode bias, both gate lines pulled to VDD while down |
| presla_input | cells/presla_input.spice | lvt pair (1000/1 um a side, bodies at their sources), 2R_S, two cascoded pfet_01v8 tails of 80 uA, R_D of four 3.9 kohm units a side |
| presla_clamp | cells/presla_clamp.spice | transmission gate across the outputs with its own inverter |
| presla | cells/presla.spice | the four blocks, with kit buffers on the two controls |
| presla_seq | rtl/presla_seq.sv | enable synchroniser, counter, clamp release at 12 cycles and ready at 20, clock gated by a kit cell while en is low |

## Results at typical

Every figure below is from the schematic (SPICE netlists with junction areas and estimated wire capacitance, no layout extracted), from the run `signoff run signoff/presla.toml` made by `make test`, at the corner tt (1.8 V, 27 °C) unless the row says otherwise. The figures at the slow and fast corners are in doc/design_review.rst.

| Row | Limit | Typical | Condition |
|---|---|---|---|
| gain | 1.88 to 2.12 V/V | 1.991 to 2.005 V/V | vdd 1.71 and 1.89 V, vcm 0.4 and 0.6 V |
| inl | ≤ 0.1 % | 0.067 % (worst) | same four points |
| noise, noise_typical | ≤ 6, stretch ≤ 3.5 uVrms | 2.74 uVrms | 10 Hz to 10 kHz, bridge resistors noiseless |
| cmrr | ≥ 74 dB | 96.5 dB (worst) | 30 mismatch samples, vcm 0.4 and 0.6 V |
| offset (stretch) | ≤ 3 mV | 1.48 mV (worst) | 30 mismatch samples |
| wakeup | ≤ 10 us | 1.36 us | enable to output within 0.1 % of span |
| powerdown | ≤ 1 uA | 0.083 uA | en low, 10 MHz clock running, sequencer as kit cells |
| supply | ≤ 260 uA | 200.6 uA | awake, from the macro bench |
| function_typical | 1.88 to 2.12 V/V | 1.996 V/V | whole macro with the sequencer, from a full-scale step |
| startup | ≤ 10 us | 2.00 us | from the start of a 2 us supply ramp; 0.51 us from an enable edge |

The kit's res_high_po model has no voltage coefficient in ngspice, so the INL above leaves out that of the resistors. Rows that are not met or not built yet are listed in signoff/pending, which `make test` prints.

## Commands

```
make          # builds the sequencer models and netlists, then runs the macro bench at typical
make test     # pytest, the sequencer bench in Icarus (RTL and netlist), signoff run on each configuration, the open list
```

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run` judges every row of the specification at every corner; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with d_cosim | all benches, with the SKY130 models under $PDK_ROOT |
| Icarus Verilog 13 | the sequencer bench and the d_cosim model (ngspice's libvvp is release 13) |
| Yosys with read_slang | synthesis of the sequencer to sky130_fd_sc_hd cells and its SPICE netlist |
| Python 3 with NumPy and pytest | the INL fit, noise integration and settling times (package presla) |
| GNU make | the build |

.ci/run installs the Python packages and make when they are missing, and passes with an empty HOME.
