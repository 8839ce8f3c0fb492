import argparse
import math
import os
import sys
from pathlib import Path

from presla.inl import best_fit
from presla.noise import integrated_noise_uv
from presla.series import window_mean
from presla.settle import settling_time
from presla.wrdata import DataError, read_params, read_wrdata

FINAL_FRACTION = 0.1
SUPPLY_FRACTION = 0.2
WAKE_TOLERANCE = 0.001
BIAS_TOLERANCE = 0.01

MACRO_KEYS = ("t_enable", "t_step", "t_end", "vin_before", "vin_after", "span_v")
STARTUP_KEYS = ("t_ramp", "t_enable", "t_end")
STARTUP_OPTIONAL_KEYS = ("t_disable",)
SWITCH_KEYS = ("t_enable", "t_rise", "t_fall", "t_end", "span_v")
# The high setting doubles the output; a ratio far from it means the setting never changed,
# and a settling time read from an output that did not move would be a false zero.
SWITCH_RATIO_RANGE = (1.5, 2.5)


def run_folder():
    value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise DataError("SIGNOFF_DIR is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise DataError(f"SIGNOFF_DIR {folder}: no such folder")
    return folder


def tail_mean(time, signal, start, stop):
    return window_mean(time, signal, stop - FINAL_FRACTION * (stop - start), stop)


def require_order(path, names, values):
    if not all(earlier < later for earlier, later in zip(values, values[1:])):
        shown = " < ".join(f"{name} ({value:g})" for name, value in zip(names, values))
        raise DataError(f"{path}: times must satisfy {shown}")


# KINDS
def transfer(folder):
    table = read_wrdata(folder / "transfer.dat")
    gain, inl_pct = best_fit(table.column("vin"), table.column("vout"))
    return {"gain": gain, "inl_pct": inl_pct}


def noise(folder):
    table = read_wrdata(folder / "noise.dat")
    return {
        "noise_uv": integrated_noise_uv(table.column("frequency"), table.column("inoise_spectrum"))
    }


def macro(folder, stem="macro"):
    table = read_wrdata(folder / f"{stem}.dat")
    time, vout, supply = (table.column(name) for name in ("time", "vout", "supply"))
    path = folder / f"{stem}.par"
    par = read_params(path, MACRO_KEYS)
    t_enable, t_step, t_end = par["t_enable"], par["t_step"], par["t_end"]
    require_order(path, ("t_enable", "t_step", "t_end"), (t_enable, t_step, t_end))
    if not par["span_v"] > 0:
        raise DataError(f"{path}: span_v must be positive")
    step = par["vin_after"] - par["vin_before"]
    if step == 0:
        raise DataError(f"{path}: vin_after equals vin_before")

    before = tail_mean(time, vout, t_enable, t_step)
    after = tail_mean(time, vout, t_step, t_end)
    wake = settling_time(
        time, vout, t_enable, WAKE_TOLERANCE * par["span_v"], final=before, stop=t_step
    )
    awake_supply = window_mean(time, supply, t_step - SUPPLY_FRACTION * (t_step - t_enable), t_step)
    return {"wake_us": wake * 1e6, "gain": (after - before) / step, "supply_ua": awake_supply * 1e6}


def bias_settling(time, ibias, start, stop, event):
    final = tail_mean(time, ibias, start, stop)
    if final == 0:
        raise DataError(f"startup: final bias current after the {event} is zero")
    return settling_time(time, ibias, start, BIAS_TOLERANCE * abs(final), final=final, stop=stop)


def startup(folder):
    table = read_wrdata(folder / "startup.dat")
    time, ibias = table.column("time"), table.column("ibias")
    path = folder / "startup.par"
    par = read_params(path, STARTUP_KEYS, STARTUP_OPTIONAL_KEYS)
    t_ramp, t_enable, t_end = par["t_ramp"], par["t_enable"], par["t_end"]
    # A deck that turns the bias off before the enable edge gives t_disable, so that
    # the power-up event is judged on the current before it was turned off.
    ramp_stop = par.get("t_disable", t_enable)
    if "t_disable" in par:
        require_order(path, ("t_ramp", "t_disable", "t_enable", "t_end"),
                      (t_ramp, ramp_stop, t_enable, t_end))
    else:
        require_order(path, ("t_ramp", "t_enable", "t_end"), (t_ramp, t_enable, t_end))

    ramp = bias_settling(time, ibias, t_ramp, ramp_stop, "supply ramp")
    enable = bias_settling(time, ibias, t_enable, t_end, "enable edge")
    return {
        "settle_us": max(ramp, enable) * 1e6,
        "settle_ramp_us": ramp * 1e6,
        "settle_enable_us": enable * 1e6,
    }


def top(folder):
    return macro(folder, "top")


def switch(folder):
    table = read_wrdata(folder / "switch.dat")
    time, vout = table.column("time"), table.column("vout")
    path = folder / "switch.par"
    par = read_params(path, SWITCH_KEYS)
    t_enable, t_rise, t_fall, t_end = (par[key] for key in SWITCH_KEYS[:4])
    require_order(path, SWITCH_KEYS[:4], (t_enable, t_rise, t_fall, t_end))
    if not par["span_v"] > 0:
        raise DataError(f"{path}: span_v must be positive")

    low = tail_mean(time, vout, t_enable, t_rise)
    high = tail_mean(time, vout, t_rise, t_fall)
    back = tail_mean(time, vout, t_fall, t_end)
    ratio = high / low if low != 0 else math.inf
    if not SWITCH_RATIO_RANGE[0] <= ratio <= SWITCH_RATIO_RANGE[1]:
        raise DataError(
            f"switch: the output went from {low:.6g} to {high:.6g} V, a ratio of {ratio:.4g}, "
            f"outside {SWITCH_RATIO_RANGE[0]:g} to {SWITCH_RATIO_RANGE[1]:g}: the setting did not change"
        )
    tolerance = WAKE_TOLERANCE * par["span_v"]
    rise = settling_time(time, vout, t_rise, tolerance, final=high, stop=t_fall)
    fall = settling_time(time, vout, t_fall, tolerance, final=back, stop=t_end)
    return {
        "switch_us": max(rise, fall) * 1e6,
        "switch_rise_us": rise * 1e6,
        "switch_fall_us": fall * 1e6,
        "switch_ratio": ratio,
        "switch_return_mv": (back - low) * 1e3,
    }


KINDS = {
    "transfer": transfer, "noise": noise, "macro": macro, "top": top, "startup": startup,
    "switch": switch,
}


# COMMAND LINE
def print_figures(program, compute):
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise DataError(f"{name} is not finite")
    except DataError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m presla.post",
        description="Reduce one PRESLA signoff bench in $SIGNOFF_DIR to its figures.",
    )
    parser.add_argument("kind", choices=list(KINDS))
    arguments = parser.parse_args(argv)
    return print_figures(f"presla.post {arguments.kind}", lambda: KINDS[arguments.kind](run_folder()))


if __name__ == "__main__":
    sys.exit(main())
