import math
import sys
from pathlib import Path

import numpy as np

from presla.fit import (
    corner_frequency,
    fit_ekv,
    fit_noise,
    lambda_for,
    output_conductance,
    slope_at,
    thermal_voltage,
)
from presla.inl import best_fit
from presla.noise import integrated_noise_uv
from presla.post import print_figures
from presla.spice import BRIDGE, environment, existing_file, model_card, osdi_path, run
from presla.wrdata import DataError, parse_number, read_wrdata

VCM = 0.5
RD_TEST_CURRENT = 80e-6
RS_TEST_CURRENT = 20e-6
RS_TEST_VOLTAGE = 0.9

# The pair is fitted over the tail currents that the full-scale input reaches and some more.
TAIL_SWEEP = (20e-6, 160e-6, 1e-6)
FIT_SPAN = 0.4
SLOPE_SPAN = 0.1
INJECTION = 10e-6
COMMON_MODE_SPAN = 0.05
LOAD = 2e-12
ADMITTANCE_FREQUENCY = 5e6
POLE_STEPS = 3

FIGURES = (
    "gain_error_pct", "gain_transistor", "gain_model", "inl_transistor_pct", "inl_model_pct",
    "it_ua", "rs_ohm", "rd_ohm", "gds_us", "vth_v", "slope_factor", "is_ua", "vsg_fit_rms_mv",
    "acm", "noise_white_nv", "noise_flicker_1hz_nv", "noise_fit_worst_pct",
    "noise_transistor_uv", "noise_model_uv", "cout_admittance_ff", "cout_ff", "cin_ff",
    "pole_transistor_mhz", "pole_first_mhz", "pole_model_mhz", "pole_error_pct",
)
PARAMETER_KEYS = (
    "it", "rs", "rd", "is", "vth", "n", "lambda", "acm", "vcm0", "white", "flicker", "cout", "cin",
)

# DECKS
RESISTORS = """PRESLA model bench, R_S and R_D with the tails off
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
VBT vbt 0 {{vdd}}
VBC vbc 0 {{vdd}}
VGP inp 0 {{vdd}}
VGN inn 0 {{vdd}}
XIN vdd 0 inp inn outp outn vbt vbc presla_input

* TEST CURRENTS
* the gates sit at the supply, so the pair is off and each test current has one path
VS2 xin.s2 0 {rs_voltage}
IRS 0 xin.s1 {rs_current}
IRN 0 outn {rd_current}
IRP 0 outp {rd_current}

.control
set wr_singlescale
set wr_vecnames
op
let rs = (v(xin.s1) - v(xin.s2)) / {rs_current} / 2
let rdn = v(outn) / {rd_current}
let rdp = v(outp) / {rd_current}
wrdata resistors.dat rs rdn rdp
.endc
.end
"""

PAIR = """PRESLA model bench, pair under ideal tail currents
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
VBT vbt 0 {{vdd}}
VBC vbc 0 {{vdd}}
VGP inp 0 {vcm}
VGN inn 0 {vcm}
XIN vdd 0 inp inn outp outn vbt vbc presla_input

* TAILS
* the kit tails are off, and two equal ideal currents feed the sources, so 2R_S carries nothing
ITAIL 0 tail {tail_start}
VTAIL tail xin.s1 0
FTAIL 0 xin.s2 VTAIL 1

* DRAIN INJECTION
* equal currents into both drains move V_SD at a fixed pair current, for g_ds
IINJ 0 inject 0
VINJ inject outn 0
FINJ 0 outp VINJ 1

.control
set wr_singlescale
set wr_vecnames
dc IINJ {injection_start} {injection_stop} {injection_step} ITAIL {tail_start} {tail_stop} {tail_step}
let current = i(vtail)
let injection = i(vinj)
let vs = v(xin.s1)
let vd = v(outn)
let vsg = v(xin.s1) - v(inp)
let vsd = v(xin.s1) - v(outn)
let vsg_b = v(xin.s2) - v(inn)
wrdata pair.dat current injection vs vd vsg vsd vsg_b
.endc
.end
"""

BRIDGE_STAGE = """.param vcm={vcm}
.param rarm=3.5k
.include {bridge}
{source}
VDD vdd 0 {{vdd}}
CLP outp 0 {load}
CLN outn 0 {load}
"""

STAGE = """PRESLA model bench, transistor stage on the transfer sweep
.include {header}
.include {netlist}
{bridge}
* STAGE
* the enables are tied to the supply, since the clamp and the kit buffers are not simulated here
XBIAS vdd 0 vdd vbt vbc presla_bias
XCASC vdd 0 vdd vbt vbc presla_casc
XIN vdd 0 inp inn outp outn vbt vbc presla_input

* TEST CURRENTS
IOP 0 outp dc 0 ac 0
ION 0 outn dc 0 ac 0
IIP 0 inp dc 0 ac 0
IIN inn 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let voutp = v(outp)
let voutn = v(outn)
let vsd = v(xin.s1) - v(outn)
wrdata operating.dat voutp voutn vsd
dc vid -0.05 0.05 0.001
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata transfer.dat vin vout
dc vcm {cm_start} {cm_stop} {cm_step}
let vicm = v(cm)
let vocm = (v(outp) + v(outn)) / 2
wrdata common.dat vicm vocm
alter vid acmag=1
noise v(outp,outn) vid dec 20 1 20k 1
setplot previous
wrdata noise.dat inoise_spectrum
ac dec 40 1k 1g
let gain_db = db(v(outp) - v(outn))
wrdata stage_ac.dat gain_db

* The imaginary part of each output's admittance, less the bench load, is the stage's own capacitance.
alter vid acmag=0
alter iop acmag=1
ac lin 1 {admittance_frequency} {admittance_frequency}
let cap = imag(1 / v(outp)) / (2 * pi * real(frequency))
wrdata output_p.dat cap
alter iop acmag=0
alter ion acmag=1
ac lin 1 {admittance_frequency} {admittance_frequency}
let cap = imag(1 / v(outn)) / (2 * pi * real(frequency))
wrdata output_n.dat cap

* A differential test current at the inputs sees the bridge's 2 x 1.75 kohm and half of each input's capacitance.
alter ion acmag=0
alter iip acmag=1
alter iin acmag=1
ac lin 1 {admittance_frequency} {admittance_frequency}
let cap = 2 * imag(1 / (v(inp) - v(inn))) / (2 * pi * real(frequency))
wrdata input.dat cap
.endc
.end
"""

MODEL = """PRESLA model, {title}
.include {header}
{bridge}
N1 vdd 0 inp inn outp outn presla_model
{card}

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

MODEL_SWEEP = """dc vid -0.05 0.05 0.001
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata model_transfer.dat vin vout
alter vid acmag=1
noise v(outp,outn) vid dec 20 1 20k 1
setplot previous
wrdata model_noise.dat inoise_spectrum onoise_spectrum"""

MODEL_RESPONSE = """alter vid acmag=1
ac dec 40 1k 1g
let gain_db = db(v(outp) - v(outn))
wrdata model_ac.dat gain_db"""


def bridge(vcm=VCM, source="VID vid 0 0"):
    return BRIDGE_STAGE.format(vcm=vcm, bridge=existing_file(BRIDGE, "bridge"), source=source, load=LOAD)


def single_row(table, names):
    if len(table) != 1:
        raise DataError(f"{table.path}: {len(table)} rows, one expected")
    return [float(table.column(name)[0]) for name in names]


# BLOCK SIMULATIONS
def resistors(folder, files):
    run(folder, "resistors", RESISTORS.format(
        **files, rs_voltage=RS_TEST_VOLTAGE, rs_current=RS_TEST_CURRENT, rd_current=RD_TEST_CURRENT
    ))
    rs, rdn, rdp = single_row(read_wrdata(folder / "resistors.dat"), ("rs", "rdn", "rdp"))
    for name, value in (("R_S", rs), ("R_D", rdn), ("R_D", rdp)):
        if not value > 0:
            raise DataError(f"resistors: {name} = {value:g} ohm")
    return rs, (rdn + rdp) / 2


def stage(folder, files):
    run(folder, "stage", STAGE.format(
        **files, bridge=bridge(), cm_start=VCM - COMMON_MODE_SPAN, cm_stop=VCM + COMMON_MODE_SPAN,
        cm_step=COMMON_MODE_SPAN / 5, admittance_frequency=ADMITTANCE_FREQUENCY,
    ))
    voutp, voutn, vsd = single_row(read_wrdata(folder / "operating.dat"), ("voutp", "voutn", "vsd"))
    transfer = read_wrdata(folder / "transfer.dat")
    common = read_wrdata(folder / "common.dat")
    noise = read_wrdata(folder / "noise.dat")
    response = read_wrdata(folder / "stage_ac.dat")
    capacitance = [
        single_row(read_wrdata(folder / f"output_{side}.dat"), ("cap",))[0] - LOAD for side in "pn"
    ]
    if not min(capacitance) > 0:
        raise DataError(f"stage: output capacitance {capacitance} less the load is not positive")
    (input_capacitance,) = single_row(read_wrdata(folder / "input.dat"), ("cap",))
    if not input_capacitance > 0:
        raise DataError(f"stage: input capacitance {input_capacitance:g} F is not positive")
    return {
        "vout": (voutp + voutn) / 2,
        "vsd": vsd,
        "transfer": best_fit(transfer.column("vin"), transfer.column("vout")),
        "acm": slope_at(common.column("vicm"), common.column("vocm"), VCM, COMMON_MODE_SPAN),
        "noise": (noise.column("frequency"), noise.column("inoise_spectrum")),
        "pole": corner_frequency(response.column("frequency"), response.column("gain_db")),
        "cout": sum(capacitance) / 2,
        "cin": input_capacitance,
    }


def pair_fit(folder, files, it, rd, vsd_operating, ut):
    start, stop, step = TAIL_SWEEP
    if not (start < it * (1 - FIT_SPAN) and it * (1 + FIT_SPAN) < stop):
        raise DataError(f"pair: tail current {it * 1e6:.3g} uA outside the sweep")
    run(folder, "pair", PAIR.format(
        **files, vcm=VCM, tail_start=start, tail_stop=stop, tail_step=step,
        injection_start=-INJECTION, injection_stop=INJECTION, injection_step=INJECTION / 2,
    ))
    table = read_wrdata(folder / "pair.dat")
    current, injection = table.column("current"), table.column("injection")
    vs, vd, vsg, vsd = (table.column(name) for name in ("vs", "vd", "vsg", "vsd"))
    if np.max(np.abs(vsg - table.column("vsg_b"))) > 1e-6:
        raise DataError("pair: the two sides differ under equal currents")

    # SLOPES AT THE OPERATING CURRENT
    centre = np.abs(injection) < INJECTION * 1e-3
    along = slope_at(current[centre], vs[centre], it, SLOPE_SPAN * it)
    levels = np.unique(np.round(current * 1e9)) * 1e-9
    upper = int(np.clip(np.searchsorted(levels, it), 1, levels.size - 1))
    bracket = levels[upper - 1 : upper + 1]
    ratios = []
    for level in bracket:
        row = np.abs(current - level) < 1e-9
        if np.count_nonzero(row) < 3:
            raise DataError(f"pair: {np.count_nonzero(row)} injection points at {level * 1e6:g} uA")
        ratios.append(float(np.polyfit(vd[row], vs[row], 1)[0]))
    across = float(np.interp(it, bracket, ratios))
    gds = output_conductance(along, across, rd)
    lam = lambda_for(gds, it, vsd_operating)

    # INTRINSIC CURVE
    window = centre & (np.abs(current - it) <= FIT_SPAN * it * (1 + 1e-9))
    intrinsic = current[window] / (1 + lam * vsd[window])
    ekv = fit_ekv(vsg[window], intrinsic, ut)
    return gds, lam, ekv


def model_deck(header, params, title, analysis, source="VID vid 0 0"):
    return MODEL.format(
        title=title, header=header, bridge=bridge(params["vcm0"], source), card=model_card(params),
        osdi=osdi_path(), analysis=analysis,
    )


def model_run(folder, header, params, name="model"):
    run(folder, name, model_deck(header, params, "transfer sweep and .noise", MODEL_SWEEP))
    transfer = read_wrdata(folder / "model_transfer.dat")
    noise = read_wrdata(folder / "model_noise.dat")
    return (
        best_fit(transfer.column("vin"), transfer.column("vout")),
        integrated_noise_uv(noise.column("frequency"), noise.column("inoise_spectrum")),
    )


def model_pole(folder, header, params, name="model_ac"):
    run(folder, name, model_deck(header, params, "differential response", MODEL_RESPONSE))
    response = read_wrdata(folder / "model_ac.dat")
    return corner_frequency(response.column("frequency"), response.column("gain_db"))


def write_params(path, corner, params):
    lines = [f"# Generated by python3 -m presla.model at the {corner} corner; fitted parameters of model/presla.va"]
    lines += [f"{key} = {params[key]:.12g}" for key in PARAMETER_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise DataError(f"SIGNOFF_DIR {folder}: no such folder")
    files = {
        "header": existing_file(environment("SIGNOFF_HEADER"), "SIGNOFF_HEADER"),
        "netlist": existing_file(environment("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST"),
    }
    temp = parse_number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    corner = environment("SIGNOFF_CORNER")
    ut = thermal_voltage(temp)

    rs, rd = resistors(folder, files)
    transistor = stage(folder, files)
    it = transistor["vout"] / rd
    gds, lam, ekv = pair_fit(folder, files, it, rd, transistor["vsd"], ut)
    frequency, density = transistor["noise"]
    noise = fit_noise(frequency, density)

    params = {
        "it": it, "rs": rs, "rd": rd, "is": ekv["is"], "vth": ekv["vth"], "n": ekv["n"],
        "lambda": lam, "acm": transistor["acm"], "vcm0": VCM,
        "white": noise["white"], "flicker": noise["flicker"], "cout": transistor["cout"],
        "cin": transistor["cin"],
    }
    # OUTPUT POLE
    # The admittance gives the first output capacitance. The first step scales
    # the total at the output by the ratio of the poles; the pole is not
    # inverse in cout alone, so the later steps are secant steps.
    pole_first = model_pole(folder, files["header"], params)
    tried = [(params["cout"], pole_first)]
    for step in range(POLE_STEPS):
        cout, pole = tried[-1]
        if step == 0:
            cout = (LOAD + cout) * pole / transistor["pole"] - LOAD
        else:
            (cout_before, pole_before) = tried[-2]
            cout = cout + (transistor["pole"] - pole) * (cout - cout_before) / (pole - pole_before)
        if not cout > 0:
            raise DataError(f"model: fitted output capacitance {cout:g} F is not positive")
        params["cout"] = cout
        tried.append((cout, model_pole(folder, files["header"], params)))
    pole_model = tried[-1][1]
    write_params(folder / "model.params", corner, params)
    (gain_model, inl_model), noise_model = model_run(folder, files["header"], params)
    gain_transistor, inl_transistor = transistor["transfer"]

    figures = {
        "gain_error_pct": abs(gain_model - gain_transistor) / abs(gain_transistor) * 100,
        "gain_transistor": gain_transistor,
        "gain_model": gain_model,
        "inl_transistor_pct": inl_transistor,
        "inl_model_pct": inl_model,
        "it_ua": it * 1e6,
        "rs_ohm": rs,
        "rd_ohm": rd,
        "gds_us": gds * 1e6,
        "vth_v": ekv["vth"],
        "slope_factor": ekv["n"],
        "is_ua": ekv["is"] * 1e6,
        "vsg_fit_rms_mv": ekv["rms"] * 1e3,
        "acm": transistor["acm"],
        "noise_white_nv": math.sqrt(noise["white"]) * 1e9,
        "noise_flicker_1hz_nv": math.sqrt(noise["flicker"]) * 1e9,
        "noise_fit_worst_pct": noise["worst"] * 100,
        "noise_transistor_uv": integrated_noise_uv(frequency, density),
        "noise_model_uv": noise_model,
        "cout_admittance_ff": transistor["cout"] * 1e15,
        "cout_ff": params["cout"] * 1e15,
        "cin_ff": transistor["cin"] * 1e15,
        "pole_transistor_mhz": transistor["pole"] * 1e-6,
        "pole_first_mhz": pole_first * 1e-6,
        "pole_model_mhz": pole_model * 1e-6,
        "pole_error_pct": abs(pole_model - transistor["pole"]) / transistor["pole"] * 100,
    }
    assert tuple(figures) == FIGURES
    return figures


def main():
    return print_figures("presla.model", bench)


if __name__ == "__main__":
    sys.exit(main())
