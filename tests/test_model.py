import numpy as np
import pytest

from presla import model
from presla.model import extracted_coupling, ramp, ramp_points, spice_number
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
