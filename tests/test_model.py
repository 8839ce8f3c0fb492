import re

import numpy as np
import pytest

from presla import model
from presla.model import (
    HIGH, NORMAL, extracted_coupling, fit_gate, ramp, ramp_points, source_range, spice_number,
)
from presla.spice import ROOT
from presla.wrdata import DataError, read_wrdata


# RAMPS
def test_transfer_ramp():
    pwl, tran, points = ramp(-0.05, 0.05, 0.001)
    assert pwl == "0 -0.051 0.101 0.05"
    assert tran == "tran 0.001 0.101 0.001 0.0001"
    assert points.size == 101
    assert points[0] == pytest.approx(-0.05) and points[-1] == pytest.approx(0.05)


def test_ramp_reaches_each_point_one_millisecond_apart():
    # the linearized record starts at 1 ms, one point after the lead-in
    pwl, _, points = ramp(20e-6, 160e-6, 1e-6)
    times = [float(field) for field in pwl.split()[::2]]
    values = [float(field) for field in pwl.split()[1::2]]
    sampled = np.interp(1e-3 * np.arange(1, points.size + 1), times, values)
    np.testing.assert_allclose(sampled, points, rtol=0, atol=1e-15)


def test_high_setting_ramp_is_the_transfer_benchs():
    # benches/transfer.sp with span_in=0.025: PWL(0 {-1.02*span_in} 101m {span_in})
    pwl, tran, points = ramp(-HIGH.span, HIGH.span, HIGH.step)
    assert pwl == "0 -0.0255 0.101 0.025"
    assert tran == "tran 0.001 0.101 0.001 0.0001"
    assert points.size == 101
    assert (NORMAL.span, NORMAL.step) == (0.05, 0.001)


def test_ramp_refuses_a_broken_step():
    with pytest.raises(DataError, match="whole number"):
        ramp(0.0, 1.0, 0.3)
    with pytest.raises(DataError, match="whole number"):
        ramp(0.0, 0.0, 0.1)


def test_ramp_points_must_match(write_table):
    _, _, points = ramp(0.45, 0.55, 0.01)
    path = write_table("common.dat", ["time", "vicm"], [1e-3 * np.arange(1, 12), points], digits=10)
    assert ramp_points(read_wrdata(path), "vicm", points) == pytest.approx(points)
    short = write_table("short.dat", ["time", "vicm"], [1e-3 * np.arange(1, 11), points[:-1]])
    with pytest.raises(DataError, match="11 points"):
        ramp_points(read_wrdata(short), "vicm", points)
    shifted = write_table("shifted.dat", ["time", "vicm"], [1e-3 * np.arange(1, 12), points + 1e-4])
    with pytest.raises(DataError, match="does not hold"):
        ramp_points(read_wrdata(shifted), "vicm", points)


# EXTRACTED COUPLING
NETLIST = """* presla_bias, extracted by Magic
.subckt presla_bias VDD VSS EN ITAIL ICAS
C0 INN OUTP 1p
.ends
.subckt presla_input VDD VSS INP INN OUTP OUTN VBT VBC
Cw1 INN OUTN 6.31793e-15
Cw2 INN OUTP 2.4838e-13
C3 OUTN INP 247.54f
C4 OUTP INN 1e-15
X0 OUTP INN s2 s2 sky130_fd_pr__pfet_01v8_lvt w=10 l=2
.ends
"""


def test_extracted_coupling_sums_each_pair_within_the_stage(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert extracted_coupling(path) == pytest.approx((249.38e-15 + 247.54e-15) / 2, rel=1e-12)


def test_extracted_coupling_needs_both_pairs(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("C3 OUTN INP 247.54f\n", ""))
    with pytest.raises(DataError, match="no capacitor"):
        extracted_coupling(path)
    path.write_text(NETLIST.replace("presla_input", "presla_other"))
    with pytest.raises(DataError, match="no subcircuit presla_input"):
        extracted_coupling(path)


def test_schematic_has_no_wiring(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(
        line for line in NETLIST.splitlines() if not line.startswith(("C3", "C4", "Cw"))
    ))
    assert extracted_coupling(path) is None


def test_spice_number():
    assert spice_number("247.54f", "x") == pytest.approx(247.54e-15)
    assert spice_number("2.4838e-13", "x") == pytest.approx(2.4838e-13)
    with pytest.raises(DataError):
        spice_number("2.4x", "x")


# FIGURES
def test_pole_figures_at_each_load():
    for load in ("1pf", "2pf", "4pf"):
        for kind in ("transistor_mhz", "model_mhz", "error_pct"):
            assert f"pole_{load}_{kind}" in model.FIGURES
    assert {"cout", "cin", "ccross"} <= set(model.PARAMETER_KEYS)


# HIGH-GAIN PATH
def test_source_range_follows_the_common_mode():
    low, high = source_range(0.967, 1.0)
    assert low == pytest.approx(0.867) and high == pytest.approx(1.067)
    low, high = source_range(0.967, 0.98)
    assert low == pytest.approx(0.869) and high == pytest.approx(1.065)
    with pytest.raises(DataError, match="follow"):
        source_range(0.967, 0.0)


def gate_curve(vsource=1.0, half_width=0.12, points=25, ron=30.0, slope=-2.0, curvature=6.0):
    level = np.linspace(vsource - half_width, vsource + half_width, points)
    offset = level - vsource
    conductance = (1 + slope * offset + curvature * offset**2 / 2) / ron
    return level, 1 / conductance


def test_gate_fit_recovers_a_quadratic_conductance():
    level, resistance = gate_curve()
    fit = fit_gate(level, resistance, 1.0, 0.9, 1.1)
    assert fit["ron"] == pytest.approx(30.0, rel=1e-9)
    assert fit["conductance_slope"] == pytest.approx(-2.0, rel=1e-9)
    assert fit["conductance_curvature"] == pytest.approx(6.0, rel=1e-9)
    # dR/dV = -R G'/G at the centre
    assert fit["ron_slope"] == pytest.approx(60.0, rel=1e-9)
    assert fit["fit_worst_pct"] < 1e-9


def test_gate_spread_is_signed_half_peak_to_peak():
    # a conductance linear in the level has its mean at the centre and spreads by the slope times 0.1 V
    level, resistance = gate_curve(slope=1.5, curvature=0.0)
    assert fit_gate(level, resistance, 1.0, 0.9, 1.1)["spread_pct"] == pytest.approx(15.0, rel=1e-9)
    level, resistance = gate_curve(slope=-1.5, curvature=0.0)
    assert fit_gate(level, resistance, 1.0, 0.9, 1.1)["spread_pct"] == pytest.approx(-15.0, rel=1e-9)


def test_gate_fit_reports_how_far_the_quadratic_misses():
    level, resistance = gate_curve(curvature=0.0)
    resistance = resistance * (1 + 0.01 * np.sin(40 * level))
    assert fit_gate(level, resistance, 1.0, 0.9, 1.1)["fit_worst_pct"] > 0.5


def test_gate_fit_refuses_a_short_sweep_or_a_bad_curve():
    level, resistance = gate_curve(half_width=0.05)
    with pytest.raises(DataError, match="misses the sources' range"):
        fit_gate(level, resistance, 1.0, 0.9, 1.1)
    level, resistance = gate_curve()
    with pytest.raises(DataError, match="not positive"):
        fit_gate(level, -resistance, 1.0, 0.9, 1.1)
    with pytest.raises(DataError, match="must rise"):
        fit_gate(level[::-1], resistance[::-1], 1.0, 0.9, 1.1)
    with pytest.raises(DataError, match="points"):
        fit_gate(level[:3], resistance[:3], 1.0, 0.9, 1.1)


def test_high_figures_and_parameters():
    for name in ("gain_error_hi_pct", "gain_transistor_hi", "gain_model_hi", "rp_ohm", "ron_ohm",
                 "ron_slope_ohm_per_v", "ron_spread_pct"):
        assert name in model.FIGURES
    assert len(set(model.FIGURES)) == len(model.FIGURES)
    assert set(model.OPTIONAL_FIGURES) <= set(model.FIGURES)


def test_every_parameter_is_one_of_the_models():
    text = (ROOT / "model" / "presla.va").read_text()
    declared = set(re.findall(r"^\s*parameter\s+real\s+(\w+)", text, flags=re.MULTILINE))
    assert set(model.PARAMETER_KEYS) <= declared


def test_model_sweep_of_each_setting():
    for setting, sweep in ((NORMAL, "dc vid -0.05 0.05 0.001"), (HIGH, "dc vid -0.025 0.025 0.0005")):
        analysis = model.MODEL_SWEEP.format(
            start=-setting.span, stop=setting.span, step=setting.step, suffix=setting.suffix
        )
        assert sweep in analysis.splitlines()
        assert f"model_transfer{setting.suffix}.dat" in analysis
    assert model.gain_level(HIGH) == "{vdd}" and model.gain_level(NORMAL) == "0"
