import math
import re
import sys
from collections import namedtuple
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
from presla.series import pair
from presla.spice import BRIDGE, environment, existing_file, model_card, osdi_path, run
from presla.wrdata import DataError, parse_number, read_wrdata

VCM = 0.5
RD_TEST_CURRENT = 80e-6
RS_TEST_CURRENT = 20e-6
RS_TEST_VOLTAGE = 0.9

# SETTINGS
# The high setting is swept as the transfer bench sweeps it, over +-25 mV at 0.5 mV a point.
Setting = namedtuple("Setting", "name suffix high span step")
NORMAL = Setting("normal", "", False, 0.05, 0.001)
HIGH = Setting("high", "_high", True, 0.025, 0.0005)
SETTINGS = (NORMAL, HIGH)

# HIGH-GAIN PATH
# The gate is measured over the sources' range that the specification's input common mode gives,
# and a little beyond it for the differential input's share and the model's own source level.
COMMON_MODE_RANGE = (0.4, 0.6)
SOURCE_MARGIN = 0.02
SOURCE_POINTS = 25
GATE_TEST_VOLTAGE = 1e-3
MINIMUM_GATE_POINTS = 5
RP_TEST_VOLTAGE = 10e-3

# The pair is fitted over the tail currents that the full-scale input reaches and some more.
TAIL_SWEEP = (20e-6, 160e-6, 1e-6)
FIT_SPAN = 0.4
SLOPE_SPAN = 0.1
INJECTION = 10e-6
INJECTION_LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
COMMON_MODE_SPAN = 0.05
LOAD = 2e-12
POLE_LOADS = (1e-12, 2e-12, 4e-12)
RESPONSE = "ac dec 100 1k 1g"

# The capacitances are read from admittances at 100 kHz, two decades under the output pole,
# where the imaginary part over omega is the low-frequency capacitance to within about 1e-4.
COUPLING_FREQUENCY = 100e3

# SOLVER
# The transistor sweeps are solved as the transfer bench's: each point to 1e-5, and each sweep a
# transient ramp of one point a millisecond with a millisecond of lead-in, since in the kit's hs
# compatibility mode ngspice solves every .dc point from scratch. The step is held to a tenth of
# a point, as there.
SOLVER = ".option reltol=1e-5 itl1=500 itl2=500"
POINT_TIME = 1e-3
STEPS_A_POINT = 10

POLE_FIGURES = tuple(
    f"pole_{round(load * 1e12)}pf_{kind}" for load in POLE_LOADS
    for kind in ("transistor_mhz", "model_mhz", "error_pct")
)
HIGH_FIGURES = (
    "gain_error_hi_pct", "gain_transistor_hi", "gain_model_hi", "inl_transistor_hi_pct",
    "inl_model_hi_pct", "rp_ohm", "ron_ohm", "ron_slope_ohm_per_v", "ron_spread_pct",
    "ron_fit_worst_pct", "vsource_v", "vsource_model_v", "vsource_low_v", "vsource_high_v",
    "noise_white_hi_nv",
    "noise_flicker_1hz_hi_nv", "noise_transistor_hi_uv", "noise_model_hi_uv",
)
FIGURES = (
    "gain_error_pct", "gain_transistor", "gain_model", "inl_transistor_pct", "inl_model_pct",
    "it_ua", "rs_ohm", "rd_ohm", "gds_us", "vth_v", "slope_factor", "is_ua", "vsg_fit_rms_mv",
    "acm", "noise_white_nv", "noise_flicker_1hz_nv", "noise_fit_worst_pct",
    "noise_transistor_uv", "noise_model_uv", "cout_ff", "cin_ff", "ccross_ff", "ccross_wiring_ff",
) + POLE_FIGURES + HIGH_FIGURES
# Only an extraction has wiring capacitors, so a run on the schematic leaves this one out.
OPTIONAL_FIGURES = ("ccross_wiring_ff",)
PARAMETER_KEYS = (
    "it", "rs", "rd", "is", "vth", "n", "lambda", "acm", "vcm0", "white", "flicker",
    "cout", "cin", "ccross", "rp", "ron", "conductance_slope", "conductance_curvature", "vsource",
    "vsource_span", "white_high", "flicker_high",
)

# DECKS
# The stage with its tails off: bias lines and the pair's gates at the supply, GAIN_SEL as given.
TAILS_OFF = """.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
VBT vbt 0 {{vdd}}
VBC vbc 0 {{vdd}}
VGP inp 0 {{vdd}}
VGN inn 0 {{vdd}}
VGS gain_sel 0 {gain_sel}
XIN vdd 0 inp inn outp outn vbt vbc gain_sel presla_input
"""

RESISTORS = """PRESLA model bench, R_S and R_D with the tails off
""" + TAILS_OFF.replace("{gain_sel}", "0") + """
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
VGS gain_sel 0 0
XIN vdd 0 inp inn outp outn vbt vbc gain_sel presla_input

* TAILS
* the kit tails are off, and two equal ideal currents feed the sources, so 2R_S carries nothing
ITAIL 0 tail {tail_ramp}
VTAIL tail xin.s1 0
FTAIL 0 xin.s2 VTAIL 1

* DRAIN INJECTION
* equal currents into both drains move V_SD at a fixed pair current, for g_ds
IINJ 0 inject 0
VINJ inject outn 0
FINJ 0 outp VINJ 1

{solver}

.control
set wr_singlescale
set wr_vecnames
save inp inn outn xin.s1 xin.s2 vtail#branch vinj#branch
{runs}
.endc
.end
"""

PAIR_RUN = """alter iinj = {injection:.12g}
{tran}
linearize
let current = i(vtail)
let injection = i(vinj)
let vs = v(xin.s1)
let vd = v(outn)
let vsg = v(xin.s1) - v(inp)
let vsd = v(xin.s1) - v(outn)
let vsg_b = v(xin.s2) - v(inn)
wrdata {name} current injection vs vd vsg vsd vsg_b"""

BRIDGE_STAGE = """.param vcm={vcm}
.param rarm=3.5k
.include {bridge}
{source}
VDD vdd 0 {{vdd}}
{loads}"""

STAGE = """PRESLA model bench, transistor stage on the transfer sweep, {setting} setting
.include {header}
.include {netlist}
{bridge}
* STAGE
* the enables and GAIN_SEL are driven by ideal sources, since the clamp and the kit buffers are
* not simulated here
VGS gain_sel 0 {gain_level}
XBIAS vdd 0 vdd vbt vbc presla_bias
XCASC vdd 0 vdd vbt vbc presla_casc
XIN vdd 0 inp inn outp outn vbt vbc gain_sel presla_input

{solver}

.control
set wr_singlescale
set wr_vecnames
op
let voutp = v(outp)
let voutn = v(outn)
let vsd = v(xin.s1) - v(outn)
let vsource = (v(xin.s1) + v(xin.s2)) / 2
wrdata operating{suffix}.dat voutp voutn vsd vsource
alter vid acmag=1
noise v(outp,outn) vid dec 20 1 20k 1
setplot previous
wrdata noise{suffix}.dat inoise_spectrum
{responses}
alter vid acmag=0

* RAMPS
save vid cm outp outn xin.s1 xin.s2
{transfer_tran}
linearize
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata transfer{suffix}.dat vin vout
{common}
.endc
.end
"""

STAGE_COMMON = """alter @vid[pwl] = [ 0 0 1 0 ]
alter @vcm[pwl] = [ {common_pwl} ]
{common_tran}
linearize
let vicm = v(cm)
let vocm = (v(outp) + v(outn)) / 2
let vscm = (v(xin.s1) + v(xin.s2)) / 2
wrdata common.dat vicm vocm vscm"""

PATH_RESISTORS = """PRESLA model bench, R_P with the gate off and the tails off
""" + TAILS_OFF.replace("{gain_sel}", "0") + """
* ENDS
* S1 and S2 sit a test voltage above P1 and P2, which are held at the stage's source level, so
* each R_P carries its own current and 2R_S and the gate carry none
VS1 xin.s1 0 {source_voltage:.12g}
VS2 xin.s2 0 {source_voltage:.12g}
VP1 xin.p1 0 {gate_voltage:.12g}
VP2 xin.p2 0 {gate_voltage:.12g}

.control
set wr_singlescale
set wr_vecnames
op
let rp1 = {test_voltage:.12g} / -i(vs1)
let rp2 = {test_voltage:.12g} / -i(vs2)
wrdata path_resistors.dat rp1 rp2
.endc
.end
"""

GATE = """PRESLA model bench, the high-gain gate over the sources' range with the tails off
""" + TAILS_OFF.replace("{gain_sel}", "{{vdd}}") + """
* ENDS
* each source is held with the gate's end beside it, so R_P carries nothing and the gate's
* current is the only one between P1 and P2; the ends ramp together across the sources' range
VCENTRE centre 0 PWL({centre_pwl})
BEND1 end1 0 v = v(centre) + {half:.12g}
BEND2 end2 0 v = v(centre) - {half:.12g}
VP1 end1 xin.p1 0
VP2 end2 xin.p2 0
VS1 end1 xin.s1 0
VS2 end2 xin.s2 0

{solver}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save centre vp1#branch vp2#branch
{tran}
linearize
let vsource = v(centre)
let current = (i(vp1) - i(vp2)) / 2
wrdata gate.dat vsource current
.endc
.end
"""

RESPONSE_RUN = """alter @clp[capacitance] = {load:.12g}
alter @cln[capacitance] = {load:.12g}
{response}
let gain_db = db(v(outp) - v(outn))
wrdata {name} gain_db"""

COUPLINGS = """PRESLA model bench, stage capacitances with its ports held or driven
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
XBIAS vdd 0 vdd vbt vbc presla_bias
XCASC vdd 0 vdd vbt vbc presla_casc
VGS gain_sel 0 0
XIN vdd 0 inp inn outp outn vbt vbc gain_sel presla_input

* PORTS
* each port is held at its operating level by a source of its own, which sets its AC voltage
* and carries its AC current; the bridge is shorted by the input sources and left out
VPIP inp 0 dc {vcm} ac 0
VPIN inn 0 dc {vcm} ac 0
VPOP outp 0 dc {voutp:.12g} ac 0
VPON outn 0 dc {voutn:.12g} ac 0

.control
set wr_singlescale
set wr_vecnames

* OUTPUTS DRIVEN, INPUTS HELD
alter vpop acmag=1
alter vpon acmag=1
alter vpon acphase=180
ac lin 1 {frequency} {frequency}
let omega = 2 * pi * real(frequency)
let output_p = imag(-i(vpop)) / omega
let output_n = imag(i(vpon)) / omega
let reverse_n = imag(i(vpin)) / omega
let reverse_p = imag(-i(vpip)) / omega
wrdata outputs.dat output_p output_n reverse_n reverse_p
alter vpop acmag=0
alter vpon acmag=0

* INPUTS DRIVEN, OUTPUTS HELD
alter vpip acmag=1
alter vpin acmag=1
alter vpin acphase=180
ac lin 1 {frequency} {frequency}
let omega = 2 * pi * real(frequency)
let input_p = imag(-i(vpip)) / omega
let input_n = imag(i(vpin)) / omega
wrdata inputs.dat input_p input_n
.endc
.end
"""

MODEL = """PRESLA model, {title}
.include {header}
{bridge}
VGAIN gain 0 {gain_level}
N1 vdd 0 inp inn outp outn gain presla_model
{card}

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

MODEL_SWEEP = """op
let vsource = (v(n1#s1) + v(n1#s2)) / 2
wrdata model_operating{suffix}.dat vsource
dc vid {start:.12g} {stop:.12g} {step:.12g}
let vin = v(vid)
let vout = v(outp) - v(outn)
wrdata model_transfer{suffix}.dat vin vout
alter vid acmag=1
noise v(outp,outn) vid dec 20 1 20k 1
setplot previous
wrdata model_noise{suffix}.dat inoise_spectrum onoise_spectrum"""


def bridge(vcm=VCM, source="VID vid 0 0", load=LOAD):
    loads = f"CLP outp 0 {load:.12g}\nCLN outn 0 {load:.12g}\n" if load else ""
    return BRIDGE_STAGE.format(vcm=vcm, bridge=existing_file(BRIDGE, "bridge"), source=source, loads=loads)


def single_row(table, names):
    if len(table) != 1:
        raise DataError(f"{table.path}: {len(table)} rows, one expected")
    return [float(table.column(name)[0]) for name in names]


# RAMPS
def ramp(start, stop, step):
    count = round((stop - start) / step) + 1
    if count < 2 or abs(start + (count - 1) * step - stop) > 1e-9 * abs(step):
        raise DataError(f"ramp: {start:g} to {stop:g} is not a whole number of {step:g} steps")
    end = count * POINT_TIME
    pwl = f"0 {start - step:.12g} {end:.12g} {stop:.12g}"
    tran = f"tran {POINT_TIME:g} {end:.12g} {POINT_TIME:g} {POINT_TIME / STEPS_A_POINT:g}"
    return pwl, tran, np.linspace(start, stop, count)


def ramp_points(table, name, expected):
    values = table.column(name)
    if values.size != expected.size or np.max(np.abs(values - expected)) > 1e-9 * np.max(np.abs(expected)):
        raise DataError(f"{table.path}: {name} does not hold the ramp's {expected.size} points")
    return values


def response_runs(loads, prefix):
    runs = [
        RESPONSE_RUN.format(load=load, response=RESPONSE, name=response_file(prefix, load))
        for load in loads
    ]
    runs.append(f"alter @clp[capacitance] = {LOAD:.12g}\nalter @cln[capacitance] = {LOAD:.12g}")
    return "\n".join(runs)


def response_file(prefix, load):
    return f"{prefix}_{round(load * 1e12)}pf.dat"


def poles(folder, prefix):
    result = []
    for load in POLE_LOADS:
        response = read_wrdata(folder / response_file(prefix, load))
        result.append(corner_frequency(response.column("frequency"), response.column("gain_db")))
    return result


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


def gain_level(setting):
    return "{vdd}" if setting.high else "0"


def stage(folder, files, setting=NORMAL):
    # The normal setting also gives the common-mode gain, the sources' slope with the input common
    # mode and the poles; the high setting its transfer, noise and source level.
    transfer_pwl, transfer_tran, transfer_points = ramp(-setting.span, setting.span, setting.step)
    common_pwl, common_tran, common_points = ramp(
        VCM - COMMON_MODE_SPAN, VCM + COMMON_MODE_SPAN, COMMON_MODE_SPAN / 5
    )
    normal = setting == NORMAL
    common = STAGE_COMMON.format(common_pwl=common_pwl, common_tran=common_tran) if normal else ""
    responses = response_runs(POLE_LOADS, "stage_ac") if normal else ""
    run(folder, "stage" + setting.suffix, STAGE.format(
        **files, setting=setting.name, gain_level=gain_level(setting), suffix=setting.suffix,
        bridge=bridge(source=f"VID vid 0 dc 0 ac 0 PWL({transfer_pwl})"),
        solver=SOLVER, responses=responses, transfer_tran=transfer_tran, common=common,
    ))
    voutp, voutn, vsd, vsource = single_row(
        read_wrdata(folder / f"operating{setting.suffix}.dat"), ("voutp", "voutn", "vsd", "vsource")
    )
    transfer = read_wrdata(folder / f"transfer{setting.suffix}.dat")
    noise = read_wrdata(folder / f"noise{setting.suffix}.dat")
    vin = ramp_points(transfer, "vin", transfer_points)
    result = {
        "voutp": voutp,
        "voutn": voutn,
        "vsd": vsd,
        "vsource": vsource,
        "transfer": best_fit(vin, transfer.column("vout")),
        "noise": (noise.column("frequency"), noise.column("inoise_spectrum")),
    }
    if normal:
        common = read_wrdata(folder / "common.dat")
        vicm = ramp_points(common, "vicm", common_points)
        result["acm"] = slope_at(vicm, common.column("vocm"), VCM, COMMON_MODE_SPAN)
        result["source_follow"] = slope_at(vicm, common.column("vscm"), VCM, COMMON_MODE_SPAN)
        result["poles"] = poles(folder, "stage_ac")
    return result


# HIGH-GAIN PATH
def source_range(vsource, follow, vcm=VCM, common_mode=COMMON_MODE_RANGE):
    if not 0 < follow < 2:
        raise DataError(f"stage: the sources follow the input common mode by {follow:g}")
    low, high = (vsource + follow * (level - vcm) for level in common_mode)
    return low, high


def path_resistors(folder, files, vsource):
    run(folder, "path_resistors", PATH_RESISTORS.format(
        **files, source_voltage=vsource + RP_TEST_VOLTAGE, gate_voltage=vsource,
        test_voltage=RP_TEST_VOLTAGE,
    ))
    rp1, rp2 = single_row(read_wrdata(folder / "path_resistors.dat"), ("rp1", "rp2"))
    for name, value in (("R_P of S1", rp1), ("R_P of S2", rp2)):
        if not value > 0:
            raise DataError(f"path_resistors: {name} = {value:g} ohm")
    return (rp1 + rp2) / 2


def gate(folder, files, vsource, low, high):
    half_width = max(vsource - low, high - vsource) + SOURCE_MARGIN
    step = 2 * half_width / (SOURCE_POINTS - 1)
    centre_pwl, tran, points = ramp(vsource - half_width, vsource + half_width, step)
    run(folder, "gate", GATE.format(
        **files, centre_pwl=centre_pwl, half=GATE_TEST_VOLTAGE / 2, solver=SOLVER, tran=tran,
    ))
    table = read_wrdata(folder / "gate.dat")
    level = ramp_points(table, "vsource", points)
    current = table.column("current")
    if not np.all(current > 0):
        raise DataError("gate: no current through the gate at some source levels")
    return level, GATE_TEST_VOLTAGE / current, half_width


def fit_gate(level, resistance, vsource, low, high):
    level, resistance = pair("vsource", level, "resistance", resistance, MINIMUM_GATE_POINTS)
    if np.any(np.diff(level) <= 0):
        raise DataError("gate: source levels must rise")
    if not level[0] <= low < vsource < high <= level[-1]:
        raise DataError(
            f"gate: sweep {level[0]:g} .. {level[-1]:g} V misses the sources' range "
            f"{low:g} .. {high:g} V"
        )
    if np.any(resistance <= 0):
        raise DataError("gate: R_on is not positive")
    # The gate's conductance is the sum of an nfet's and a pfet's, each close to linear in its
    # overdrive, so a quadratic in conductance follows it better than one in R_on.
    curvature, slope, centre = np.polyfit(level - vsource, 1 / resistance, 2)
    fitted = np.polyval((curvature, slope, centre), level - vsource)
    if not np.all(fitted > 0):
        raise DataError("gate: the fitted conductance is not positive over the sweep")
    inside = (level > low) & (level < high)
    span = np.concatenate(([low], level[inside], [high]))
    conductance = 1 / np.interp(span, level, resistance)
    mean = float(np.sum((conductance[1:] + conductance[:-1]) * np.diff(span)) / 2 / (high - low))
    direction = np.sign(conductance[-1] - conductance[0])
    spread = (np.max(conductance) - np.min(conductance)) / 2 / mean * direction
    return {
        "ron": float(1 / centre),
        "ron_slope": float(-slope / centre**2),
        "conductance_slope": float(slope / centre),
        "conductance_curvature": float(2 * curvature / centre),
        "spread_pct": float(spread * 100),
        "fit_worst_pct": float(np.max(np.abs(resistance * fitted - 1)) * 100),
    }


def capacitances(folder, files, voutp, voutn):
    # The output pole's first time constant is set by the output's own capacitance, the input's,
    # and the current that the output sends back into the opposite input (the Miller term).
    # Each is the imaginary part of an admittance over omega, with the ports that are not driven
    # held at AC ground and the driven pair moved in antiphase, as the differential signal moves
    # it: the coupling from the current that the driven outputs send into the held inputs, the
    # output and input capacitances from each port's own admittance less the coupling. The
    # forward transadmittance is not used, since it also carries the pair's transcapacitance
    # (about 2.8 pF at tt against 0.34 pF of coupling), which grows with frequency as the
    # coupling does, so no frequency parts the two.
    run(folder, "capacitances", COUPLINGS.format(
        **files, vcm=VCM, voutp=voutp, voutn=voutn, frequency=COUPLING_FREQUENCY,
    ))
    outputs = single_row(
        read_wrdata(folder / "outputs.dat"), ("output_p", "output_n", "reverse_n", "reverse_p")
    )
    inputs = single_row(read_wrdata(folder / "inputs.dat"), ("input_p", "input_n"))
    cross = (outputs[2] + outputs[3]) / 2
    result = {
        "ccross": cross,
        "cout": (outputs[0] + outputs[1]) / 2 - cross,
        "cin": (inputs[0] + inputs[1]) / 2 - cross,
    }
    for name, value in result.items():
        if not value > 0:
            raise DataError(f"capacitances: {name} = {value:g} F is not positive")
    return result


def extracted_coupling(netlist, cell="presla_input", pairs=(("INN", "OUTP"), ("INP", "OUTN"))):
    # The wiring part of the coupling, from the capacitors of the extraction, for comparison
    # with the measured whole; the difference is the pair's own gate-drain capacitance.
    text = Path(netlist).read_text(errors="replace")
    match = re.search(
        rf"^\.subckt\s+{cell}\b.*?^\.ends", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if match is None:
        raise DataError(f"{netlist}: no subcircuit {cell}")
    totals = {frozenset(pair): 0.0 for pair in pairs}
    capacitors = 0
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0][0] in "cC":
            continue
        capacitors += 1
        key = frozenset((fields[1].upper(), fields[2].upper()))
        if key in totals:
            totals[key] += spice_number(fields[3], f"{netlist}: {fields[0]}")
    # A schematic holds no capacitor at all, and then there is no wiring to report.
    if capacitors == 0:
        return None
    if not all(value > 0 for value in totals.values()):
        raise DataError(f"{netlist}: {cell} has no capacitor between " + " or ".join(
            " and ".join(pair) for pair in pairs
        ))
    return sum(totals.values()) / len(totals)


def spice_number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = text[-1].lower()
    if suffix in scale:
        return parse_number(text[:-1], where) * scale[suffix]
    return parse_number(text, where)


def pair_fit(folder, files, it, rd, vsd_operating, ut):
    start, stop, step = TAIL_SWEEP
    if not (start < it * (1 - FIT_SPAN) and it * (1 + FIT_SPAN) < stop):
        raise DataError(f"pair: tail current {it * 1e6:.3g} uA outside the sweep")
    tail_pwl, tail_tran, tail_points = ramp(start, stop, step)
    names = [f"pair_{index}.dat" for index in range(len(INJECTION_LEVELS))]
    runs = "\n".join(
        PAIR_RUN.format(injection=level * INJECTION, tran=tail_tran, name=name)
        for level, name in zip(INJECTION_LEVELS, names)
    )
    run(folder, "pair", PAIR.format(
        **files, vcm=VCM, tail_ramp=f"PWL({tail_pwl})", solver=SOLVER, runs=runs,
    ))
    tables = [read_wrdata(folder / name) for name in names]
    for table in tables:
        ramp_points(table, "current", tail_points)

    def joined(name):
        return np.concatenate([table.column(name) for table in tables])

    current, injection = joined("current"), joined("injection")
    vs, vd, vsg, vsd = (joined(name) for name in ("vs", "vd", "vsg", "vsd"))
    if np.max(np.abs(vsg - joined("vsg_b"))) > 1e-6:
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


def model_deck(header, params, title, analysis, source="VID vid 0 0", setting=NORMAL):
    return MODEL.format(
        title=f"{title}, {setting.name} setting", header=header,
        bridge=bridge(params["vcm0"], source), gain_level=gain_level(setting),
        card=model_card(params), osdi=osdi_path(), analysis=analysis,
    )


def model_run(folder, header, params, setting=NORMAL):
    analysis = MODEL_SWEEP.format(
        start=-setting.span, stop=setting.span, step=setting.step, suffix=setting.suffix
    )
    run(folder, "model" + setting.suffix, model_deck(
        header, params, "transfer sweep and .noise", analysis, setting=setting
    ))
    transfer = read_wrdata(folder / f"model_transfer{setting.suffix}.dat")
    noise = read_wrdata(folder / f"model_noise{setting.suffix}.dat")
    return (
        best_fit(transfer.column("vin"), transfer.column("vout")),
        integrated_noise_uv(noise.column("frequency"), noise.column("inoise_spectrum")),
    )


def model_source(folder, setting=NORMAL):
    # The model's own source level at zero input, where its R_on is read.
    (vsource,) = single_row(read_wrdata(folder / f"model_operating{setting.suffix}.dat"), ("vsource",))
    return vsource


def model_poles(folder, header, params, name="model_ac"):
    analysis = "alter vid acmag=1\n" + response_runs(POLE_LOADS, "model_ac")
    run(folder, name, model_deck(header, params, "differential response", analysis))
    return poles(folder, "model_ac")


def write_params(path, corner, params, source="extracted"):
    lines = [
        f"# Generated by python3 -m presla.model at the {corner} corner; "
        f"parameters of model/presla.va, fitted or measured on the {source} stage"
    ]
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
    high = stage(folder, files, HIGH)
    measured = capacitances(folder, files, transistor["voutp"], transistor["voutn"])
    wiring = extracted_coupling(files["netlist"])
    it = (transistor["voutp"] + transistor["voutn"]) / 2 / rd
    gds, lam, ekv = pair_fit(folder, files, it, rd, transistor["vsd"], ut)
    frequency, density = transistor["noise"]
    noise = fit_noise(frequency, density)
    noise_high = fit_noise(*high["noise"])

    # HIGH-GAIN PATH
    # R_P and the gate are measured with the tails off, at the source level of the stage that runs
    # at the high setting, and the gate over the range of source levels that the input common mode
    # gives at this corner.
    vsource = high["vsource"]
    low, top = source_range(vsource, transistor["source_follow"])
    rp = path_resistors(folder, files, vsource)
    level, resistance, half_width = gate(folder, files, vsource, low, top)
    switch = fit_gate(level, resistance, vsource, low, top)

    params = {
        "it": it, "rs": rs, "rd": rd, "is": ekv["is"], "vth": ekv["vth"], "n": ekv["n"],
        "lambda": lam, "acm": transistor["acm"], "vcm0": VCM,
        "white": noise["white"], "flicker": noise["flicker"], **measured,
        "rp": rp, "ron": switch["ron"], "conductance_slope": switch["conductance_slope"],
        "conductance_curvature": switch["conductance_curvature"], "vsource": vsource,
        "vsource_span": half_width,
        "white_high": noise_high["white"], "flicker_high": noise_high["flicker"],
    }
    source = "schematic" if wiring is None else "extracted"
    write_params(folder / "model.params", corner, params, source)
    (gain_model, inl_model), noise_model = model_run(folder, files["header"], params)
    (gain_model_high, inl_model_high), noise_model_high = model_run(
        folder, files["header"], params, HIGH
    )
    pole_model = model_poles(folder, files["header"], params)
    gain_transistor, inl_transistor = transistor["transfer"]
    gain_transistor_high, inl_transistor_high = high["transfer"]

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
        "cout_ff": measured["cout"] * 1e15,
        "cin_ff": measured["cin"] * 1e15,
        "ccross_ff": measured["ccross"] * 1e15,
        "ccross_wiring_ff": None if wiring is None else wiring * 1e15,
    }
    # The pole errors keep their sign: positive where the model's pole is the higher.
    for load, transistor_pole, model_pole in zip(POLE_LOADS, transistor["poles"], pole_model):
        name = f"pole_{round(load * 1e12)}pf"
        figures[f"{name}_transistor_mhz"] = transistor_pole * 1e-6
        figures[f"{name}_model_mhz"] = model_pole * 1e-6
        figures[f"{name}_error_pct"] = (model_pole / transistor_pole - 1) * 100
    figures.update({
        "gain_error_hi_pct": (
            abs(gain_model_high - gain_transistor_high) / abs(gain_transistor_high) * 100
        ),
        "gain_transistor_hi": gain_transistor_high,
        "gain_model_hi": gain_model_high,
        "inl_transistor_hi_pct": inl_transistor_high,
        "inl_model_hi_pct": inl_model_high,
        "rp_ohm": rp,
        "ron_ohm": switch["ron"],
        "ron_slope_ohm_per_v": switch["ron_slope"],
        "ron_spread_pct": switch["spread_pct"],
        "ron_fit_worst_pct": switch["fit_worst_pct"],
        "vsource_v": vsource,
        "vsource_model_v": model_source(folder, HIGH),
        "vsource_low_v": low,
        "vsource_high_v": top,
        "noise_white_hi_nv": math.sqrt(noise_high["white"]) * 1e9,
        "noise_flicker_1hz_hi_nv": math.sqrt(noise_high["flicker"]) * 1e9,
        "noise_transistor_hi_uv": integrated_noise_uv(*high["noise"]),
        "noise_model_hi_uv": noise_model_high,
    })
    assert tuple(figures) == FIGURES
    return {name: value for name, value in figures.items() if value is not None}


def main():
    return print_figures("presla.model", bench)


if __name__ == "__main__":
    sys.exit(main())
