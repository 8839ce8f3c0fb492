# Bench post-processing

## Purpose

We reduce the data that the ngspice signoff benches write into the figures named in `signoff/presla.limits.toml`. The post runs from the project root, with or without installation, as

```
SIGNOFF_DIR=<run folder> python3 -m presla.post <kind>
```

It prints one `name = value` line per figure on standard output. Any fault in the input, such as a missing file, column or key, a garbled line, NaN, too few points, a sweep that is not strictly monotonic, or a signal that never settles, prints one error line on standard error and exits with status 1. Nothing is printed on standard output in that case, so a failed bench can never pass as a zero.

## Data files

The benches write every table with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE vec1 vec2 ...`. We look columns up by their header names, so each bench names its vectors with `let` before writing them. A complex vector takes two columns under one name, and we refuse to read it. The reader also requires strictly increasing time. ngspice prints nine digits by default, which is too few for nearby transient points. The transient benches therefore set `numdgt=15`.

| Kind | File | Columns | Parameter file and keys |
| --- | --- | --- | --- |
| `transfer` | `transfer.dat` | `vin`, `vout` (differential, V) | none |
| `noise` | `noise.dat` | `frequency` (Hz), `inoise_spectrum` (V/sqrt(Hz)) | none |
| `macro` | `macro.dat` | `time` (s), `vout` (differential, V), `supply` (A into VDD, positive when drawn), `bias_en`, `clamp`, `ready` (V, for the datasheet plot) | `macro.par`: `t_enable`, `t_step`, `t_end` (s), `vin_before`, `vin_after`, `span_v` (V) |
| `startup` | `startup.dat` | `time` (s), `ibias` (A) | `startup.par`: `t_ramp`, `t_enable`, `t_end` (s), optional `t_disable` (s) |

A parameter file holds one `key = value` per line. Blank lines and `#` comments are allowed. An unknown or repeated key is an error, so we catch a misspelt key instead of silently using a default.

## Figures

All averages are time-weighted by the trapezoid rule, and each window edge is interpolated linearly. A settling time runs from its event to the last instant the signal is outside its band, with that crossing interpolated linearly. The signal must be inside the band at the end of its window.

| Kind | Figure | Definition |
| --- | --- | --- |
| `transfer` | `gain` | Least-squares slope of `vout` against `vin`, with at least 5 points |
| `transfer` | `inl_pct` | Largest magnitude of the residual from that line, in percent of max(`vout`) - min(`vout`) |
| `noise` | `noise_uv` | sqrt of the integral of `inoise_spectrum`^2 from 10 Hz to 10 kHz, in uV rms |
| `macro` | `wake_us` | Settling of `vout` from `t_enable` within 0.001 `span_v` of its mean over the last 10% of `t_enable` .. `t_step` |
| `macro` | `gain` | Mean `vout` over the last 10% of `t_step` .. `t_end`, minus that before the step, divided by `vin_after` - `vin_before` |
| `macro` | `supply_ua` | Mean `supply` over the last 20% of `t_enable` .. `t_step` |
| `startup` | `settle_ramp_us` | Settling of `ibias` from `t_ramp` within 1% of its mean over the last 10% of `t_ramp` .. `t_enable` (or `t_disable`) |
| `startup` | `settle_enable_us` | Settling of `ibias` from `t_enable` within 1% of its mean over the last 10% of `t_enable` .. `t_end` |
| `startup` | `settle_us` | The larger of the two start-up settling times |

We integrate the noise segment by segment as a power law between the grid points, which is exact for white and 1/f noise on any log grid. The band edges are interpolated the same way when they fall between points. The data must reach both edges, to within a relative 1e-6 for the rounding of a log sweep, and the band must hold at least 5 points.

The datasheet plots the whole residual curve of the same fit, in percent of span, through `presla.inl.residual_pct`, so the curve and the figure cannot disagree.

The power-up window of `startup` ends at `t_enable`. A deck that turns the bias off before the enable edge gives `t_disable`, which then ends that window instead. Otherwise the power-up event would be judged against the off current.

## Tests

We run `python3 -m pytest -q tests` from the project root. The cases build their data in temporary folders, in the layout that ngspice writes, and check each figure against a value worked out by hand.

## Model bench

The model bench of `signoff/presla.toml` runs `python3 -m presla.model` once per corner. It fits the parameters of the Verilog-A model, model/presla.va, from simulations of the blocks, measures the stage's capacitances, runs the model on the transfer sweep at both gain settings, and prints the gain difference as `gain_error_pct` for the normal setting and `gain_error_hi_pct` for the high one, with the parameters, the gains and the output poles as further figures. Its decks and data stay in `$SIGNOFF_DIR`, and the parameters go to `model.params` there, one `key = value` a line in the model's parameter names. Nothing is read back from an earlier run.

| Deck | Circuit | What we take from it |
| --- | --- | --- |
| `resistors` | extracted stage, tails and pair off, test currents of 20 uA into S1 (S2 held at 0.9 V) and 80 uA into each output | R_S and R_D at the corner's temperature |
| `pair` | extracted stage, kit tails off, two equal ideal currents into S1 and S2 ramped from 20 to 160 uA, gates at 0.5 V, equal currents of −10 to +10 uA into both drains, one ramp for each | V_SG(I), dV_S/dI along the sweep and dV_S/dV_D at a fixed current |
| `stage` | bias, cascode bias and extracted stage with the bridge of the transfer bench, enables tied to the supply, GAIN_SEL at VSS, 2 pF loads | I_t from the output level and R_D, the transistor gain on the transfer bench's ramp from −50 to +50 mV, the common-mode gain and the sources' slope from a ±50 mV ramp of vcm, input-referred noise from .noise, the differential response with 1, 2 and 4 pF on each output |
| `stage_high` | the same with GAIN_SEL at VDD | the sources' common mode at vcm 0.5 V, the transistor gain on the transfer bench's ramp from −25 to +25 mV, input-referred noise from .noise |
| `path_resistors` | extracted stage, tails, pair and gate off, P1 and P2 held at the stage's source level and S1 and S2 10 mV above it | R_P of each side, averaged |
| `gate` | extracted stage, tails and pair off, GAIN_SEL at VDD, S1 and P1 held 0.5 mV above and S2 and P2 0.5 mV below a level ramped in 25 points across the sources' range | R_on against the sources' common mode |
| `capacitances` | bias, cascode bias and extracted stage, each port held at its operating level by a source of its own | the output capacitance, the input capacitance and the coupling from each input to the opposite output, at 100 kHz |
| `model`, `model_high` | the model on the same bridge and sweep, its gain input at VSS or VDD | model gain, the model's source level and the .noise integral of the model |
| `model_ac` | the model on the same bridge | the differential response with 1, 2 and 4 pF on each output |

The transistor sweeps are solved as the transfer bench's: each point to a reltol of 1e-5, and each sweep a transient ramp of one point a millisecond, with a millisecond of lead-in and a step of a tenth of a point, which `linearize` returns on the sweep's points. In the kit's hs compatibility mode ngspice solves every point of a .dc sweep from scratch, and the flat stage then falls back to gmin stepping at most points, each landing wherever its own solve stops.

The capacitances are each the imaginary part of an admittance over ω, with the driven ports moved in antiphase, as the differential signal moves them, and the other ports held. The coupling `ccross` is the current that the driven outputs send into the held inputs; the output capacitance `cout` is the outputs' own admittance less the coupling, and the input capacitance `cin` likewise. These three set the first time constant of the output pole together with R_D and the load, so nothing is fitted to the pole: the bench prints the model's pole against the stage's at each load (`pole_1pf_model_mhz` and so on), and the error keeps its sign, positive where the model's pole is the higher. The forward transadmittance is not used for the coupling: it also carries the pair's transcapacitance, about 2.8 pF at tt against 0.34 pF of coupling. For comparison, `ccross_wiring_ff` is the part of the coupling that the extraction holds as capacitors between the inputs and the opposite outputs.

With the tail current fixed, V_S follows V_D by g_ds/(g_m + g_ds), and along the tail sweep at a fixed gate it rises by (1 + g_ds·R_D)/(g_m + g_ds) per ampere, so the two slopes give g_ds at the operating current without reading a device. The model carries g_ds as I = F(V_SG)(1 + λ·V_SD), so we divide each point of the tail sweep by 1 + λ·V_SD and fit F with the EKV interpolation I = I_S·ln²(1 + exp((V_SG − V_T)/(2nU_T))) over I_t ± 40%. For a fixed I_S the inverse is linear in V_T and 2nU_T, so those come from least squares and I_S from a search on a log grid refined by golden section. The noise is fitted as S(f) = white + flicker/f from 10 Hz to 10 kHz, by least squares relative to S.

The common-mode gain is the slope of the output common mode against vcm. All tail current reaches R_D at DC, so the model adds acm/R_D per volt of input common mode to each tail.

### High-gain setting

The model takes the setting on its seventh port, `gain`, which selects the high setting when it sits above half the supply, as the stage's GAIN_SEL does through its inverter. With the setting high, the degeneration is 2R_S in parallel with 2R_P + R_on, and R_on follows the model's own sources' common mode, (V(s1) + V(s2))/2. The input noise has its own densities at the high setting, `white_high` and `flicker_high`, fitted on `stage_high` as at the normal setting, since R_P and the gain refer the tails' and the loads' noise anew.

We measure R_P and the gate apart, each at the source level of the stage that `stage_high` gives at vcm 0.5 V, so that the model compares two things measured independently. Both decks have the tails off as `resistors` has them, with VBT and VBC at VDD and the pair's gates at VDD. In `path_resistors` the gate is off and both its ends sit at that level, and S1 and S2 sit 10 mV above them, so each R_P carries its own current and neither 2R_S nor the gate carries any. In `gate` each source is held with the gate's end beside it, so R_P carries nothing and the only current between P1 and P2 is the gate's, across 1 mV. The level is ramped over the range of source levels that vcm from 0.4 to 0.6 V gives at the corner, found from the sources' slope against vcm in `stage` (0.99 at tt on the schematic), plus 20 mV at each end. The ramp is solved as the other sweeps, and the data are written with 15 digits, since the ramp's points would not survive the default nine.

The gate's conductance is the sum of an nfet's and a pfet's, each close to linear in its overdrive, so the model carries it as a quadratic in conductance about the stage's source level: G = (1 + a·u + b·u²/2)/R_on with u the offset from that level, held at the ends of the measured range. On the schematic (`signoff sim signoff/presla.toml model --corner C --schematic`) a quadratic in conductance misses the measured curve by at most 1.35 % at tt, 0.15 % at slow and 0.02 % at fast, where the same points fitted as a quadratic in R_on miss by 1.82, 0.48 and 0.08 %. The model's parameters are `rp`, `ron`, `conductance_slope` (a, 1/V), `conductance_curvature` (b, 1/V²), `vsource` and `vsource_span`.

| Figure | Definition |
| --- | --- |
| `gain_error_hi_pct` | magnitude of the model's gain against the stage's at the high setting, in percent of the stage's |
| `gain_transistor_hi`, `gain_model_hi`, `inl_transistor_hi_pct`, `inl_model_hi_pct` | best-fit gain and INL of each over ±25 mV |
| `rp_ohm` | R_P, the mean of the two sides |
| `ron_ohm`, `ron_slope_ohm_per_v` | R_on of the fitted curve at the stage's source level, and its slope there |
| `ron_spread_pct` | half the gate's peak-to-peak conductance over the sources' range, in percent of its mean, positive where it rises with the source level |
| `ron_fit_worst_pct` | the largest error of the fitted conductance over the sweep, in percent |
| `vsource_v`, `vsource_model_v` | the sources' common mode of the stage at the high setting and of the model, at zero input |
| `vsource_low_v`, `vsource_high_v` | the sources' range for vcm from 0.4 to 0.6 V |
| `noise_white_hi_nv`, `noise_flicker_1hz_hi_nv`, `noise_transistor_hi_uv`, `noise_model_hi_uv` | the noise fit and the 10 Hz to 10 kHz integrals at the high setting |

The stage's decks reach P1, P2, S1 and S2 as xin.p1 and so on, which on an extracted stage needs those nets labelled in the drawing. A schematic holds no capacitors, so a run with `--schematic` leaves out `ccross_wiring_ff` and names the schematic as its source in `model.params`; an extraction of the stage always holds capacitors, since capacitance is what we extract.

A missing variable or file, a failed or aborted simulation, an ngspice error line, a fit outside its range (slope factor 0.5 to 5, positive g_ds and noise terms) or a figure that is not finite prints one error line on standard error and exits with status 1, with nothing on standard output.

## Model sweep

`make sweep` runs `python3 -m presla.sweep`, which runs the model bench through `signoff sim` at tt, slow and fast into build/sweep/CORNER, reads its figures and `model.params`, and then runs the model alone at each corner's parameters through two long records at each gain setting in build/sweep/CORNER/long, the high setting's files ending in `_high`. `make sweep SWEEP_FLAGS=--schematic` runs the bench on the blocks' schematics, and doc/sweep.md then says so.

| Record | Source | Figures |
| --- | --- | --- |
| ramp | bridge stepped across the setting's span in 1001 levels, 0.1 mV from −50 to +50 mV or 0.05 mV from −25 to +25 mV, 2 us each, sampled at the end of each level | gain and INL by `best_fit` |
| noise record | 4 s at 40 kHz, piecewise linear, each bin at the input density fitted at that setting with a random phase from seed 1 | output rms from 10 Hz to 10 kHz against the .noise output integral of the model |

Verilog-A noise is silent in an ngspice transient and trnoise cannot be seeded, which is why the record is a source of its own. It writes doc/sweep.md, failures included, and exits with status 1 if any corner failed.

The fit and record code is tested in tests/test_fit.py, tests/test_model.py and tests/test_sweep.py on curves with known answers and on broken input, without ngspice.

## Stress bench

The stress bench of `signoff/presla.toml` runs `python3 -m presla.stress` once per corner. Magic's extraction writes no sa or sb, so no extracted netlist carries a finger's distance to the edges of its active area, which the kit's model turns into more current in a finger near an edge. The bench reads that distance from the drawing and simulates finger-level copies of the stage. Everything it writes stays in `$SIGNOFF_DIR`.

We read the drawing in three steps. benches/stress.tcl has Magic flatten build/layout/presla_casc.gds and build/layout/presla_input.gds and extract each, and the `device` records of the .ext give every gate's lower left corner, its length and width, its gate net and the net, area and perimeter of each diffusion. KLayout finds the same gate in the GDS as diffusion (65/20) under poly (66/20), and the active area that holds it; sa and sb are the gate's distances to the two ends of that area along the gate's length. Each finger is then assigned to the schematic device of cells/presla_casc.spice or cells/presla_input.spice with the same model, finger width, length, gate net and pair of drain and source nets. Both tails share VBT and both cascodes VBC, so the gate net alone would not tell them apart. A dummy, whose gate and diffusions are one net, is dropped as LVS drops it.

Each copy is one deck: the extracted bias core from `$SIGNOFF_NETLIST`, and presla_casc and presla_input as their schematics give them, except that XMP1, XMP2, XMT1, XMT2, XMC1, XMC2, XMR and XMRC are one kit device per finger with its own sa and sb and its drawn ad, as, pd and ps. The bridge of benches/bridge.inc drives the inputs at vcm 0.5 V, each output has 2 pF, the enables are tied to the supply and the header's mismatch switch must be off. The input ramps from −50 to +50 mV over 1 ms and back, and the offset is the mean of the two inputs where the differential output crosses zero, which cancels the ramp's lag. Zero-volt sources in the sources of XMT1, XMT2 and XMR give their currents at the same points.

| Copy | Fingers that lose their drawn sa and sb |
| --- | --- |
| drawn | none |
| side | XMP2, XMT2, XMC2, with sa = sb = 0, which turns the kit's stress terms off |
| side_far | XMP2, XMT2, XMC2, with sa = sb = 1000 um, a finger far from any edge |
| side_pair, side_tails | XMP2 alone, and XMT2 with XMC2, with sa = sb = 0 |
| pair, tails | all but the pair, and the pair, with sa = sb = 0 |
| plain | all, with sa = sb = 0 |

| Figure | Definition |
| --- | --- |
| `stress_offset` | offset of the drawn copy, mV |
| `stress_ratio` | each tail's current against 4 times the reference's, in percent, the error of larger magnitude with its sign |
| `stress_sensitivity` | the smaller magnitude of the offsets of side and side_far, mV |
| `stress_ratio_tail1`, `stress_ratio_tail2` | each tail's error in the drawn copy, % |
| `stress_offset_pair`, `stress_offset_tails` | offsets of the pair and tails copies, mV |
| `stress_sensitivity_off`, `stress_sensitivity_far`, `stress_sensitivity_pair`, `stress_sensitivity_tails` | magnitudes of the offsets of side, side_far, side_pair and side_tails, mV |
| `stress_offset_unstressed`, `stress_ratio_unstressed` | the plain copy's offset and ratio error |
| `tail1_ua`, `tail2_ua`, `reference_ua` | the drawn copy's currents, uA |
| `fingers_xmp1` and the like, `dummies_presla_casc`, `dummies_presla_input` | fingers assigned to each device and dummies dropped |

The kit's decks set `.options scale=1u`, which applies to sa and sb as it does to w and l, so we write them in micrometres. Written in metres they put every finger at the edge: the offset and the ratio error then vanish while the side copy still reads tens of millivolts. The side_far copy reads nothing in that case, and the same holds for nanometres, so `stress_sensitivity` takes the smaller of the two.

A missing tool, file or layer, a Magic run that does not reach the end of its script, a record or schematic line that does not parse, a gate or active area that is not a rectangle, a finger that matches no device or two, a device whose finger count differs from its nf, a failed simulation, or an output that does not cross zero once on each ramp prints one error line on standard error and exits with status 1. tests/test_stress.py checks the parsers, the measurement, the assignment and the figures on the typed-in block in tests/cases, without Magic or ngspice.
