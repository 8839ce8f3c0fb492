import argparse
import csv
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from presla.inl import best_fit, residual_pct  # noqa: E402
from presla.noise import BAND_HIGH, BAND_LOW, integrated_noise_uv  # noqa: E402
from presla.post import MACRO_KEYS, SWITCH_KEYS, macro, switch  # noqa: E402
from presla.wrdata import DataError, read_params, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
WAKE_CORNER = "slow"
SWITCH_CORNER = "slow"
CMRR_COMMON_MODES = ("0.4", "0.6")
LIMITS = ROOT / "signoff" / "presla.limits.toml"

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LINES = {"tt": "-", "slow": "--", "fast": ":"}


class PlotError(Exception):
    pass


# SIGN-OFF OUTPUT
def shown(path):
    path = Path(path).absolute()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def run_name(where):
    return where.replace(" ", "_").replace("=", "_")


def where_fields(where):
    # "slow vcm=0.4 vdd=1.71" or "fast vcm=0.4 sample 17"
    tokens = where.split()
    fields = {"corner": tokens[0]}
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if "=" in token:
            name, value = token.split("=", 1)
            fields[name] = value
        elif token == "sample" and rest:
            fields["sample"] = rest.pop(0)
        else:
            raise PlotError(f"unexpected point '{where}' in spec/values.csv")
    return fields


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{shown(path)}: file not found (not a sign-off output folder?)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise PlotError(f"{shown(path)}: header lacks {' '.join(sorted(needed))}")
        rows = list(reader)
    for number, row in enumerate(rows, 2):
        if not row.get("row") or not row.get("where"):
            raise PlotError(f"{shown(path)}: line {number} lacks its row or point")
    if not rows:
        raise PlotError(f"{shown(path)}: no rows")
    return path, rows


class Output:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.values_path, self.values = read_values(self.folder)
        # Only the points of the runs that are plotted are parsed, so another bench's
        # unusual point does not stop the plots.
        self.points = {run_name(row["where"]): row["where"] for row in self.values}

    def runs(self, bench):
        bench_folder = self.folder / "spec" / bench
        if not bench_folder.is_dir():
            return []
        found = []
        for run in sorted(bench_folder.iterdir()):
            if not run.is_dir():
                continue
            if run.name not in self.points:
                raise PlotError(f"{shown(run)}: no point of spec/values.csv names this run")
            found.append((run, where_fields(self.points[run.name])))
        return found


def high_gain(fields):
    try:
        return float(fields.get("high_gain", "0")) != 0
    except ValueError:
        raise PlotError(f"high_gain '{fields['high_gain']}' is not a number") from None


# The datasheet's curves are of the specification's setting unless a plot says otherwise.
def runs_by_corner(outputs, bench, corners, setting_high=False):
    grouped = {corner: [] for corner in corners}
    for output in outputs:
        for run, fields in output.runs(bench):
            if high_gain(fields) != setting_high:
                continue
            if fields["corner"] in grouped:
                grouped[fields["corner"]].append((run, fields))
    for corner, runs in grouped.items():
        if not runs:
            raise PlotError(f"no {bench} run at corner {corner} in {' '.join(shown(o.folder) for o in outputs)}")
        names = [run.name for run, _ in runs]
        if len(set(names)) != len(names):
            raise PlotError(f"{bench} run {corner} appears in more than one folder")
    return grouped


def only_run(runs, bench, corner):
    if len(runs) != 1:
        listed = " ".join(shown(run) for run, _ in runs)
        raise PlotError(f"{bench} at {corner}: expected one run, found {len(runs)} ({listed})")
    return runs[0][0]


def point_label(fields):
    parts = []
    if "vdd" in fields:
        parts.append(f"VDD {fields['vdd']} V")
    if "vcm" in fields:
        parts.append(f"vcm {fields['vcm']} V")
    return ", ".join(parts)


def spec_limit(name, bound):
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{shown(LIMITS)}: {error}") from None
    for row in limits.get("spec", []):
        if row.get("name") == name and bound in row:
            return float(row[bound]), row.get("unit", "")
    raise PlotError(f"{shown(LIMITS)}: no {name} row with a {bound} limit")


# DATA
def transfer_data(outputs):
    curves = {}
    for corner, runs in runs_by_corner(outputs, "transfer", CORNERS).items():
        worst = None
        for run, fields in runs:
            table = read_wrdata(run / "transfer.dat")
            vin, vout = table.column("vin"), table.column("vout")
            gain, inl = best_fit(vin, vout)
            if worst is None or inl > worst["inl"]:
                worst = {"run": run, "fields": fields, "vin": vin, "vout": vout, "gain": gain, "inl": inl}
        worst["residual"] = residual_pct(worst["vin"], worst["vout"])[1]
        curves[corner] = worst
    return curves


def noise_data(outputs):
    curves = {}
    for corner, runs in runs_by_corner(outputs, "noise", CORNERS).items():
        run = only_run(runs, "noise", corner)
        table = read_wrdata(run / "noise.dat")
        frequency, density = table.column("frequency"), table.column("inoise_spectrum")
        curves[corner] = {
            "run": run,
            "frequency": frequency,
            "density": density,
            "total_uv": integrated_noise_uv(frequency, density),
        }
    return curves


def wake_data(outputs):
    runs = runs_by_corner(outputs, "macro", (WAKE_CORNER,))[WAKE_CORNER]
    run = only_run(runs, "macro", WAKE_CORNER)
    table = read_wrdata(run / "macro.dat")
    data = {name: table.column(name) for name in ("time", "vout", "bias_en", "clamp", "ready")}
    data["run"] = run
    data["par"] = read_params(run / "macro.par", MACRO_KEYS)
    data["figures"] = macro(run)
    return data


def switch_data(outputs):
    runs = runs_by_corner(outputs, "switch", (SWITCH_CORNER,))[SWITCH_CORNER]
    run = only_run(runs, "switch", SWITCH_CORNER)
    table = read_wrdata(run / "switch.dat")
    data = {name: table.column(name) for name in ("time", "vout", "gain", "clamp", "gain_sel", "ready")}
    data["run"] = run
    data["par"] = read_params(run / "switch.par", SWITCH_KEYS)
    data["figures"] = switch(run)
    return data


def cmrr_data(outputs):
    values = {corner: {vcm: [] for vcm in CMRR_COMMON_MODES} for corner in CORNERS}
    sources = []
    for output in outputs:
        used = False
        for row in output.values:
            if row["row"] != "cmrr":
                continue
            fields = where_fields(row["where"])
            corner, vcm = fields["corner"], fields.get("vcm")
            if corner not in values:
                continue
            if vcm not in values[corner] or "sample" not in fields:
                raise PlotError(f"{shown(output.values_path)}: cmrr point '{row['where']}' lacks a sample or a known vcm")
            if row["unit"] != "dB":
                raise PlotError(f"{shown(output.values_path)}: cmrr in '{row['unit']}', expected dB")
            try:
                value = float(row["value"])
            except ValueError:
                raise PlotError(f"{shown(output.values_path)}: cmrr '{row['value']}' is not a number") from None
            if not np.isfinite(value):
                raise PlotError(f"{shown(output.values_path)}: cmrr '{row['value']}' is not finite")
            values[corner][vcm].append((int(fields["sample"]), value))
            used = True
        if used:
            sources.append(output.values_path)

    counts = set()
    for corner in CORNERS:
        for vcm in CMRR_COMMON_MODES:
            samples = values[corner][vcm]
            if not samples:
                raise PlotError(f"no cmrr samples at corner {corner}, vcm {vcm} V")
            numbers = [number for number, _ in samples]
            if len(set(numbers)) != len(numbers):
                raise PlotError(f"cmrr at {corner}, vcm {vcm} V: a sample appears twice")
            counts.add(len(samples))
    if len(counts) != 1:
        raise PlotError(f"cmrr: sample counts differ between corners ({' '.join(map(str, sorted(counts)))})")
    limit, unit = spec_limit("cmrr", "min")
    if unit != "dB":
        raise PlotError(f"{shown(LIMITS)}: cmrr limit in '{unit}', expected dB")
    return {"values": values, "samples": counts.pop(), "limit": limit, "sources": sources}


# PLOTS
def figure(plt, rows=1, heights=None):
    return plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def source_note(fig, paths):
    # One line for each folder, so a long path does not run off the figure
    parents = {}
    for path in paths:
        parents.setdefault(shown(path.parent), []).append(path.name)
    lines = [f"{parent}/{{{', '.join(names)}}}" if len(names) > 1 else f"{parent}/{names[0]}"
             for parent, names in parents.items()]
    fig.text(0.01, 0.01, "Source: " + "\n".join(lines), fontsize=6, color="0.3", va="bottom", ha="left")
    return 0.1 + 0.025 * len(lines)


def save(fig, path, sources, bottom):
    fig.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=bottom + 0.02)
    description = "Generated by doc/plots.py from " + " ".join(shown(source) for source in sources)
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Description": description})


def plot_transfer(plt, curves, folder):
    fig, axis = figure(plt)
    for corner in CORNERS:
        curve = curves[corner]
        axis.plot(curve["vin"] * 1e3, curve["vout"] * 1e3, color=COLOURS[corner],
                  linestyle=LINES[corner], linewidth=1.5,
                  label=f"{corner} ({point_label(curve['fields'])}), gain {curve['gain']:.3f} V/V")
    axis.set_xlabel("Differential input (mV)")
    axis.set_ylabel("Differential output (mV)")
    axis.set_title("Transfer at the worst-INL point of each corner", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    sources = [curves[corner]["run"] for corner in CORNERS]
    save(fig, folder / "presla_transfer.png", sources, source_note(fig, sources))
    plt.close(fig)


def plot_inl(plt, curves, limit_pct, folder):
    fig, axis = figure(plt)
    for corner in CORNERS:
        curve = curves[corner]
        axis.plot(curve["vin"] * 1e3, curve["residual"], color=COLOURS[corner],
                  linestyle=LINES[corner], linewidth=1.5,
                  label=f"{corner} ({point_label(curve['fields'])}), INL {curve['inl']:.3f} %")
    for bound in (-limit_pct, limit_pct):
        axis.axhline(bound, color="red", linestyle="--", linewidth=1)
    axis.text(0.99, limit_pct, f"limit ±{limit_pct:g} %", color="red", fontsize=7,
              ha="right", va="bottom", transform=axis.get_yaxis_transform())
    largest = max(float(np.max(np.abs(curves[corner]["residual"]))) for corner in CORNERS)
    reach = 1.3 * max(limit_pct, largest)
    axis.set_ylim(-reach, reach)
    axis.set_xlabel("Differential input (mV)")
    axis.set_ylabel("Residual of best-fit line (% of span)")
    axis.set_title("INL at the worst-INL point of each corner", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    sources = [curves[corner]["run"] for corner in CORNERS]
    save(fig, folder / "presla_inl.png", sources, source_note(fig, sources))
    plt.close(fig)


def plot_noise(plt, curves, folder):
    fig, axis = figure(plt)
    for corner in CORNERS:
        curve = curves[corner]
        axis.loglog(curve["frequency"], curve["density"] * 1e9, color=COLOURS[corner],
                    linestyle=LINES[corner], linewidth=1.5,
                    label=f"{corner}, {curve['total_uv']:.2f} µVrms from {BAND_LOW:g} Hz to {BAND_HIGH / 1e3:g} kHz")
    for edge in (BAND_LOW, BAND_HIGH):
        axis.axvline(edge, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/√Hz)")
    axis.set_title("Input-referred noise density, awake, controls held", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    sources = [curves[corner]["run"] for corner in CORNERS]
    save(fig, folder / "presla_noise.png", sources, source_note(fig, sources))
    plt.close(fig)


def control_panel(axis, time_us, data, traces):
    for offset, (name, label, colour) in enumerate(traces):
        axis.plot(time_us, data[name], color=colour, label=label,
                  linewidth=1.2, linestyle=("-", "--", "-.", ":")[offset])
    axis.set_xlabel("Time (µs)")
    axis.set_ylabel("Control (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="center right", ncol=len(traces))


def plot_wake(plt, data, folder):
    fig, (top, bottom) = figure(plt, rows=2, heights=[3, 2])
    time_us = data["time"] * 1e6
    t_enable_us = data["par"]["t_enable"] * 1e6
    figures = data["figures"]
    top.plot(time_us, data["vout"] * 1e3, color="tab:blue", label="OUTP − OUTN")
    top.axvline(t_enable_us, color="0.4", linestyle=":", linewidth=1)
    top.axvline(t_enable_us + figures["wake_us"], color="tab:red", linestyle="--", linewidth=1,
                label=f"within 0.1 % of span, {figures['wake_us']:.2f} µs after EN")
    top.set_ylabel("Output (mV)")
    top.set_title(f"Wake-up at the {WAKE_CORNER} corner, +50 mV input, step to −50 mV at "
                  f"{data['par']['t_step'] * 1e6:g} µs", fontsize=10)
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, loc="center")

    bottom.axvline(t_enable_us, color="0.4", linestyle=":", linewidth=1)
    control_panel(bottom, time_us, data, (("bias_en", "bias_en", "tab:green"),
                                         ("clamp", "clamp", "tab:orange"),
                                         ("ready", "ready", "tab:purple")))
    save(fig, folder / "presla_wakeup.png", [data["run"]], source_note(fig, [data["run"]]))
    plt.close(fig)


def plot_switch(plt, data, folder):
    fig, (top, bottom) = figure(plt, rows=2, heights=[3, 2])
    time_us = data["time"] * 1e6
    par, figures = data["par"], data["figures"]
    top.plot(time_us, data["vout"] * 1e3, color="tab:blue", label="OUTP − OUTN")
    for key, settle in (("t_rise", figures["switch_rise_us"]), ("t_fall", figures["switch_fall_us"])):
        edge_us = par[key] * 1e6
        top.axvline(edge_us, color="0.4", linestyle=":", linewidth=1)
        top.axvline(edge_us + settle, color="tab:red", linestyle="--", linewidth=1,
                    label=f"within 0.1 % of span, {settle:.2f} µs after the GAIN edge")
    top.set_ylabel("Output (mV)")
    top.set_title(f"Change of setting at the {SWITCH_CORNER} corner, +25 mV input, GAIN high "
                  f"{par['t_rise'] * 1e6:.2f} to {par['t_fall'] * 1e6:.2f} µs", fontsize=9)
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, loc="upper left")

    control_panel(bottom, time_us, data, (("gain", "GAIN", "tab:gray"), ("clamp", "clamp", "tab:orange"),
                                         ("gain_sel", "gain_sel", "tab:green"),
                                         ("ready", "READY", "tab:purple")))
    save(fig, folder / "presla_switch.png", [data["run"]], source_note(fig, [data["run"]]))
    plt.close(fig)


def plot_cmrr(plt, data, folder):
    fig, axis = figure(plt)
    markers = {"0.4": "o", "0.6": "s"}
    shifts = {"0.4": -0.15, "0.6": 0.15}
    for index, corner in enumerate(CORNERS):
        for vcm in CMRR_COMMON_MODES:
            values = np.array([value for _, value in sorted(data["values"][corner][vcm])])
            # Spread the samples across the strip by rank, without random jitter
            spread = np.linspace(-0.08, 0.08, values.size)[np.argsort(np.argsort(values))]
            axis.scatter(index + shifts[vcm] + spread, values, s=14, marker=markers[vcm],
                         facecolors="none", edgecolors=COLOURS[corner],
                         label=f"vcm {vcm} V" if index == 0 else None)
    axis.axhline(data["limit"], color="red", linestyle="--", linewidth=1)
    axis.text(2.45, data["limit"], f"limit {data['limit']:g} dB", color="red", fontsize=7,
              ha="right", va="bottom")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_xlabel("Corner")
    axis.set_ylabel("CMRR at 1 kHz (dB)")
    axis.set_title(f"CMRR of the mismatch run, {data['samples']} samples at each corner and vcm",
                   fontsize=10)
    axis.grid(True, axis="y", alpha=0.3)
    legend = axis.legend(fontsize=8, loc="lower left")
    for handle in legend.legend_handles:
        handle.set_edgecolor("0.2")
    save(fig, folder / "presla_cmrr.png", data["sources"], source_note(fig, data["sources"]))
    plt.close(fig)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="doc/plots.py",
        description="Draw the datasheet curves from sign-off output folders "
        "(signoff run, or signoff sim --out, one or several).",
    )
    parser.add_argument("folders", nargs="+", type=Path, metavar="FOLDER")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc/)")
    arguments = parser.parse_args(argv)

    # Every input is read and checked before the first PNG is written.
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        outputs = [Output(folder) for folder in arguments.folders]
        transfer = transfer_data(outputs)
        noise = noise_data(outputs)
        wake = wake_data(outputs)
        change = switch_data(outputs)
        cmrr = cmrr_data(outputs)
        limit_pct, unit = spec_limit("inl", "max")
        if unit != "%":
            raise PlotError(f"{shown(LIMITS)}: inl limit in '{unit}', expected %")
        if not arguments.out.is_dir():
            raise PlotError(f"{shown(arguments.out)}: no such folder")

        # The PNGs are drawn aside and moved in together, so a failure while drawing
        # leaves the previous set in place.
        with tempfile.TemporaryDirectory(dir=arguments.out) as scratch:
            drawn = Path(scratch)
            plot_transfer(plt, transfer, drawn)
            plot_inl(plt, transfer, limit_pct, drawn)
            plot_noise(plt, noise, drawn)
            plot_wake(plt, wake, drawn)
            plot_switch(plt, change, drawn)
            plot_cmrr(plt, cmrr, drawn)
            for png in sorted(drawn.glob("*.png")):
                png.replace(arguments.out / png.name)
    except (PlotError, DataError, OSError, ImportError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
