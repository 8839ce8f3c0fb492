import argparse
import math
import subprocess
import sys
import time

import numpy as np

from presla.inl import best_fit
from presla.model import (
    COUPLING_FREQUENCY, FIGURES, HIGH, NORMAL, OPTIONAL_FIGURES, PARAMETER_KEYS, POLE_LOADS,
    SETTINGS, model_deck, model_run,
)
from presla.noise import integrated_noise_uv
from presla.spice import ROOT, existing_file, run
from presla.wrdata import DataError, read_params, read_wrdata

CORNERS = ("tt", "slow", "fast")
BENCH_TIMEOUT = 900

# RAMP
# 1001 levels over each setting's span (0.1 mV at the normal one), each held 2 us, far beyond the
# 8 ns output pole of R_D and 2 pF
RAMP_LEVELS = 1001
RAMP_SPAN = NORMAL.span
RAMP_HOLD = 2e-6
RAMP_EDGE = 10e-9

# NOISE RECORD
# 4 s at 40 kHz, so the band starts 40 bins of 0.25 Hz above DC
NOISE_RATE = 40e3
NOISE_SAMPLES = 160_000
NOISE_SEED = 1
BAND = (10.0, 10e3)

LONG = """set numdgt=15
tran {step} {stop}
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata {name}.dat vin vout"""


# SOURCES
def pwl_source(time, value):
    points = "\n".join(f"+ {t:.12e} {v:.12e}" for t, v in zip(time, value))
    return f"VID vid 0 PWL(\n{points}\n+ )"


def staircase(span=RAMP_SPAN):
    levels = np.linspace(-span, span, RAMP_LEVELS)
    start = np.arange(RAMP_LEVELS) * RAMP_HOLD
    time = np.column_stack((start, start + RAMP_HOLD - RAMP_EDGE)).ravel()
    value = np.repeat(levels, 2)
    return time, value, start + RAMP_HOLD - RAMP_EDGE, levels


def noise_record(white, flicker, samples=NOISE_SAMPLES, rate=NOISE_RATE, seed=NOISE_SEED):
    # Each bin gets the amplitude of the fitted density and a seeded random phase, so the record
    # holds the spectrum exactly and differs from .noise only through the simulation.
    if not (white >= 0 and flicker >= 0 and white + flicker > 0):
        raise DataError(f"noise record: densities {white:g} and {flicker:g} give no noise")
    frequency = np.fft.rfftfreq(samples, 1 / rate)
    psd = np.zeros_like(frequency)
    psd[1:] = white + flicker / frequency[1:]
    psd[-1] = 0.0
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, frequency.size)
    spectrum = np.sqrt(psd * rate * samples / 2) * np.exp(1j * phase)
    return np.arange(samples) / rate, np.fft.irfft(spectrum, n=samples)


def band_rms(record, rate, low=BAND[0], high=BAND[1]):
    record = np.asarray(record, dtype=float)
    frequency = np.fft.rfftfreq(record.size, 1 / rate)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise DataError(f"band rms: {np.count_nonzero(inside)} bins in {low:g} .. {high:g} Hz")
    power = 2 * np.sum(np.abs(np.fft.rfft(record)[inside]) ** 2) / record.size**2
    return float(np.sqrt(power))


def sample(folder, name, times):
    table = read_wrdata(folder / f"{name}.dat")
    time, vin, vout = table.column("time"), table.column("vin"), table.column("vout")
    if time[0] > times[0] or time[-1] < times[-1] * (1 - 1e-9):
        raise DataError(f"{name}: record {time[0]:g} .. {time[-1]:g} s misses the samples")
    return np.interp(times, time, vin), np.interp(times, time, vout)


# LONG RECORDS
def long_records(folder, header, params, setting=NORMAL):
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    (gain_dc, _), noise_model = model_run(folder, header, params, setting)
    figures["gain_dc"] = gain_dc
    figures["noise_model_uv"] = noise_model

    ramp = "ramp" + setting.suffix
    time, value, samples, levels = staircase(setting.span)
    run(folder, ramp, model_deck(
        header, params, "slow bridge ramp",
        LONG.format(name=ramp, step=RAMP_HOLD / 20, stop=time[-1]), pwl_source(time, value),
        setting=setting,
    ))
    vin, vout = sample(folder, ramp, samples)
    if np.max(np.abs(vin - levels)) > 1e-9:
        raise DataError(f"{ramp}: the source does not hold its levels at the samples")
    figures["gain_ramp"], figures["inl_ramp_pct"] = best_fit(vin, vout)

    record = "record" + setting.suffix
    time, value = noise_record(*noise_densities(params, setting))
    run(folder, record, model_deck(
        header, params, "output-noise record",
        LONG.format(name=record, step=1 / NOISE_RATE, stop=time[-1]), pwl_source(time, value),
        setting=setting,
    ))
    vin, vout = sample(folder, record, time)
    spectrum = read_wrdata(folder / f"model_noise{setting.suffix}.dat")
    figures["noise_output_uv"] = integrated_noise_uv(
        spectrum.column("frequency"), spectrum.column("onoise_spectrum")
    )
    figures["noise_input_record_uv"] = band_rms(vin, NOISE_RATE) * 1e6
    figures["noise_record_uv"] = band_rms(vout, NOISE_RATE) * 1e6
    figures["noise_difference_pct"] = (figures["noise_record_uv"] / figures["noise_output_uv"] - 1) * 100
    return figures


def noise_densities(params, setting):
    if setting.high:
        return params["white_high"], params["flicker_high"]
    return params["white"], params["flicker"]


# CORNERS
def model_bench(signoff, config, corner, out, schematic=False):
    command = [signoff, "sim", config, "model", "--corner", corner, "--out", str(out)]
    if schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(
            command, cwd=ROOT, capture_output=True, text=True, timeout=BENCH_TIMEOUT
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DataError(f"{' '.join(command)}: {error}") from None
    folder = out / "spec" / "model" / corner
    # signoff sim exits 1 when a row is missed as well as when a run fails. The sweep needs the
    # bench's figures, not its verdict (switch_flatness at slow is open), so a 1 goes on to the
    # figures, which a failed run never wrote in full.
    if result.returncode not in (0, 1):
        raise DataError(f"signoff sim exited with {result.returncode}: {last_line(result)}")
    try:
        required = [name for name in FIGURES if name not in OPTIONAL_FIGURES]
        figures = read_params(folder / "command.log", required, OPTIONAL_FIGURES)
    except DataError as error:
        raise DataError(f"{error}; signoff said: {last_line(result)}") from None
    params = read_params(folder / "model.params", PARAMETER_KEYS)
    return figures, params, existing_file(folder / "header.spice", "corner header")


def last_line(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    return lines[0] if lines else "no output"


def corner_result(signoff, config, corner, out, schematic=False):
    start = time.monotonic()
    result = {"corner": corner, "long": {}, "long_s": {}}
    try:
        result["bench"], params, header = model_bench(signoff, config, corner, out / corner, schematic)
        result["bench_s"] = time.monotonic() - start
        for setting in SETTINGS:
            begin = time.monotonic()
            result["long"][setting.name] = long_records(out / corner / "long", header, params, setting)
            result["long_s"][setting.name] = time.monotonic() - begin
    except DataError as error:
        result["error"] = str(error)
    result["seconds"] = time.monotonic() - start
    return result


# TABLE
def table(results, command, schematic=False):
    stage = "schematic" if schematic else "extracted"
    blocks = (
        "the schematics of the bias core, the cascode bias and the input stage (`--schematic`)"
        if schematic else "the bias core, the cascode bias and the input stage, each extracted from its layout"
    )
    lines = [
        "# Model sweep",
        "",
        f"This file is generated by `{command}` (`make sweep`); edits are overwritten.",
        "",
        f"The figures come from the Verilog-A model model/presla.va with its parameters fitted on the "
        f"{stage} input stage, at each corner, by the model bench of the sign-off configuration "
        f"(`signoff sim signoff/presla.toml model --corner C{' --schematic' if schematic else ''}`). "
        f"The transistor gains are that bench's sweeps of {blocks}; every other figure is the "
        "model's. The specification's limit on the gain error is 1 %, and the project's own row "
        "model_gain_hi holds the high setting to the same.",
        "",
        "## Model bench",
        "",
        "| Corner | Gain error (%) | Transistor gain | Model gain | I_t (uA) | R_S (ohm) | R_D (ohm) "
        "| g_ds (uS) | V_T (V) | n | I_S (uA) | CM gain | White (nV/rtHz) | 1/f at 1 Hz (nV/rtHz) | Time (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if "bench" not in result:
            lines.append(f"| {result['corner']} | failed |" + " |" * 13)
            continue
        f = result["bench"]
        lines.append(
            f"| {result['corner']} | {f['gain_error_pct']:.3f} | {f['gain_transistor']:.4f} "
            f"| {f['gain_model']:.4f} | {f['it_ua']:.2f} | {f['rs_ohm']:.0f} | {f['rd_ohm']:.0f} "
            f"| {f['gds_us']:.2f} | {f['vth_v']:.3f} | {f['slope_factor']:.3f} | {f['is_ua']:.0f} "
            f"| {f['acm']:.2e} | {f['noise_white_nv']:.2f} | {f['noise_flicker_1hz_nv']:.0f} "
            f"| {result['bench_s']:.0f} |"
        )
    lines += [
        "",
        "## High-gain setting",
        "",
        f"The stage runs a second time with GAIN_SEL at the supply, over ±{HIGH.span * 1e3:g} mV. R_P and "
        "the gate are measured apart with the tails off: R_P with the gate off, and the gate with both "
        "its ends ramped together across the sources' range that an input common mode of 0.4 to 0.6 V "
        "gives at the corner, each R_P's ends held alike so that it carries nothing. R_on and its slope "
        "are at the source level of the stage at 0.5 V, and the model reads its R_on at its own "
        "source level, given beside it. The spread is half the gate's peak-to-peak "
        "conductance over that range against its mean, positive where the conductance rises with the "
        "source level; the fit is the worst error of the model's quadratic in conductance over the "
        "sweep.",
        "",
        "| Corner | Gain error (%) | Transistor gain | Model gain | Transistor INL (%) | Model INL (%) "
        "| R_P (ohm) | R_on (ohm) | R_on slope (ohm/V) | Spread (%) | Fit (%) | V_S, stage (V) "
        "| V_S, model (V) | V_S range (V) | White (nV/rtHz) | 1/f at 1 Hz (nV/rtHz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if "bench" not in result:
            lines.append(f"| {result['corner']} | failed |" + " |" * 14)
            continue
        f = result["bench"]
        lines.append(
            f"| {result['corner']} | {f['gain_error_hi_pct']:.3f} | {f['gain_transistor_hi']:.4f} "
            f"| {f['gain_model_hi']:.4f} | {f['inl_transistor_hi_pct']:.4f} | {f['inl_model_hi_pct']:.4f} "
            f"| {f['rp_ohm']:.1f} | {f['ron_ohm']:.2f} | {f['ron_slope_ohm_per_v']:+.1f} "
            f"| {f['ron_spread_pct']:+.1f} | {f['ron_fit_worst_pct']:.2f} | {f['vsource_v']:.4f} "
            f"| {f['vsource_model_v']:.4f} | {f['vsource_low_v']:.3f} to {f['vsource_high_v']:.3f} | {f['noise_white_hi_nv']:.2f} "
            f"| {f['noise_flicker_1hz_hi_nv']:.0f} |"
        )
    loads = [f"{round(load * 1e12)} pF" for load in POLE_LOADS]
    lines += [
        "",
        "## Output pole",
        "",
        f"The model's capacitances are measured on the {stage} stage by the model bench, as the "
        f"imaginary parts of its admittances at {COUPLING_FREQUENCY / 1e3:g} kHz with the other ports "
        "held, and nothing is fitted to the pole. Each pole is the −3 dB frequency of the differential "
        "response at the normal setting with the bench's bridge and that load on each output, for the "
        "stage with its bias blocks and for the model; the error is the model's pole over the stage's, "
        "less one." + (" A schematic holds no wiring capacitors, so the wiring column is empty." if schematic else ""),
        "",
        "| Corner | C_out (fF) | C_in (fF) | C_cross (fF) | C_cross, wiring (fF) | "
        + " | ".join(f"{load}, stage (MHz) | {load}, model (MHz) | {load}, error (%)" for load in loads)
        + " |",
        "|---|---|---|---|---|" + "---|" * (3 * len(loads)),
    ]
    for result in results:
        if "bench" not in result:
            lines.append(f"| {result['corner']} | failed |" + " |" * (3 + 3 * len(loads)))
            continue
        f = result["bench"]
        poles = []
        for load in POLE_LOADS:
            name = f"pole_{round(load * 1e12)}pf"
            poles.append(
                f"{f[name + '_transistor_mhz']:.3f} | {f[name + '_model_mhz']:.3f} "
                f"| {f[name + '_error_pct']:+.2f}"
            )
        wiring = f"{f['ccross_wiring_ff']:.0f}" if "ccross_wiring_ff" in f else ""
        lines.append(
            f"| {result['corner']} | {f['cout_ff']:.0f} | {f['cin_ff']:.0f} | {f['ccross_ff']:.0f} "
            f"| {wiring} | " + " | ".join(poles) + " |"
        )
    lines += [
        "",
        "## Long records",
        "",
        f"The ramp steps the bridge across the setting's span in {RAMP_LEVELS} levels (0.1 mV at the "
        f"normal setting, 0.05 mV at the high one), each held {RAMP_HOLD * 1e6:g} us, and samples the "
        f"output at the end of each level. The noise record is {NOISE_SAMPLES / NOISE_RATE:g} s at "
        f"{NOISE_RATE / 1e3:g} kHz from a piecewise-linear source with seed {NOISE_SEED}: every bin "
        "carries the input density fitted at that setting and a random phase, since the model's own "
        "noise sources are silent in a transient. Its differential output is integrated from 10 Hz to "
        "10 kHz and set against the output-noise integral of .noise on the same model, whose "
        "input-referred integral is also given.",
        "",
        "| Corner | Setting | Ramp gain | Ramp INL (%) | Gain, sweep | Input, .noise (uVrms) "
        "| Output, .noise (uVrms) | Output, record (uVrms) | Record − .noise (%) | Time (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for setting in SETTINGS:
            if setting.name not in result["long"]:
                lines.append(f"| {result['corner']} | {setting.name} | failed |" + " |" * 7)
                continue
            f = result["long"][setting.name]
            lines.append(
                f"| {result['corner']} | {setting.name} | {f['gain_ramp']:.4f} | {f['inl_ramp_pct']:.4f} "
                f"| {f['gain_dc']:.4f} | {f['noise_model_uv']:.3f} | {f['noise_output_uv']:.3f} "
                f"| {f['noise_record_uv']:.3f} | {f['noise_difference_pct']:+.2f} "
                f"| {result['long_s'][setting.name]:.0f} |"
            )
    failures = [result for result in results if "error" in result]
    lines += ["", "## Failures", ""]
    if failures:
        lines += [f"- {result['corner']}: {result['error']}" for result in failures]
    else:
        lines.append("None of the runs failed.")
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m presla.sweep",
        description="Run the model bench at each corner, then the model's long ramp and noise records.",
    )
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default="signoff/presla.toml")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--table", default="doc/sweep.md")
    parser.add_argument("--schematic", action="store_true", help="run the model bench on the schematics")
    arguments = parser.parse_args(argv)

    out = (ROOT / arguments.out).resolve()
    results = []
    for corner in arguments.corners:
        result = corner_result(arguments.signoff, arguments.config, corner, out, arguments.schematic)
        records = [
            (f"{setting}: {name}", value) for setting, figures in result["long"].items()
            for name, value in figures.items()
        ]
        for name, value in [*result.get("bench", {}).items(), *records]:
            if not math.isfinite(value):
                result["error"] = f"{name} is not finite"
        status = result.get("error", "done")
        print(f"{corner}: {status} in {result['seconds']:.0f} s", file=sys.stderr)
        results.append(result)

    command = "python3 -m presla.sweep" + (" --schematic" if arguments.schematic else "")
    (ROOT / arguments.table).write_text(table(results, command, arguments.schematic))
    return 1 if any("error" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
