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
