import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from presla.post import main

ROOT = Path(__file__).resolve().parents[1]
TAU = 1e-6


def run(kind, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main([kind])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return code, figures, captured.err


def expect_failure(kind, folder, monkeypatch, capsys, message):
    code, figures, error = run(kind, folder, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert message in error


def dense(start, stop, step):
    return np.arange(start, stop, step)


def merge(*grids):
    # Round to 1 ps first, or near-equal points from two grids print as one time.
    return np.unique(np.round(np.concatenate(grids), 12))


# TRANSFER
def write_transfer(write_table, vin, vout):
    write_table("transfer.dat", ["v-sweep", "vin", "vout"], [vin, vin, vout])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_transfer(tmp_path, write_table, monkeypatch, capsys, sign):
    # Same cubic as the INL test, in volts: slope 2 + 136c, residual 2.4c, span 0.2 + 16c
    k = np.arange(-2.0, 3.0)
    vin = 0.025 * k
    write_transfer(write_table, vin, sign * (2.0 * vin + 1e-4 * k**3))
    code, figures, _ = run("transfer", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert list(figures) == ["gain", "inl_pct"]
    assert figures["gain"] == pytest.approx(sign * 2.0136, rel=1e-5)
    assert figures["inl_pct"] == pytest.approx(2.4e-4 / 0.2016 * 100, rel=1e-5)


@pytest.mark.parametrize(
    "vin, message",
    [
        (np.array([-0.05, -0.025, 0.0, 0.025]), "at least 5"),
        (np.array([-0.05, -0.025, 0.025, 0.0, 0.05]), "not strictly monotonic"),
    ],
)
def test_transfer_bad_sweep(tmp_path, write_table, monkeypatch, capsys, vin, message):
    write_transfer(write_table, vin, 2.0 * vin)
    expect_failure("transfer", tmp_path, monkeypatch, capsys, message)


def test_transfer_missing_column(tmp_path, write_table, monkeypatch, capsys):
    vin = np.linspace(-0.05, 0.05, 11)
    write_table("transfer.dat", ["v-sweep", "vin", "v(out)"], [vin, vin, 2.0 * vin])
    expect_failure("transfer", tmp_path, monkeypatch, capsys, "no column 'vout'")


def test_transfer_nan(tmp_path, monkeypatch, capsys):
    rows = [f" {v: .8e} {v: .8e} {2 * v: .8e}" for v in np.linspace(-0.05, 0.05, 11)]
    rows[4] = " -1.00000000e-02 -1.00000000e-02 nan"
    (tmp_path / "transfer.dat").write_text(" v-sweep vin vout\n" + "\n".join(rows) + "\n")
    expect_failure("transfer", tmp_path, monkeypatch, capsys, "not a finite number")


def test_transfer_garbled(tmp_path, monkeypatch, capsys):
    text = " v-sweep vin vout\n -5.0e-02 -5.0e-02 -1.0e-01\n -2.5e-02 -2.5e-02\n"
    (tmp_path / "transfer.dat").write_text(text)
    expect_failure("transfer", tmp_path, monkeypatch, capsys, "line 3 has 2 fields")


# NOISE
def test_noise(tmp_path, write_table, monkeypatch, capsys):
    frequency = np.logspace(0.0, 5.0, 251)
    k = 4e-12
    write_table("noise.dat", ["frequency", "inoise_spectrum"], [frequency, np.sqrt(k / frequency)])
    code, figures, _ = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"noise_uv": pytest.approx(1e6 * math.sqrt(k * math.log(1000.0)), rel=1e-5)}


def test_noise_band_not_covered(tmp_path, write_table, monkeypatch, capsys):
    frequency = np.logspace(1.5, 4.0, 126)
    write_table("noise.dat", ["frequency", "inoise_spectrum"], [frequency, np.full(126, 1e-8)])
    expect_failure("noise", tmp_path, monkeypatch, capsys, "do not cover")


# MACRO
MACRO = dict(t_enable=5e-6, t_step=45e-6, t_end=85e-6, vin_before=-0.05, vin_after=0.05, span_v=0.2)


def macro_record(gain):
    t_enable, t_step, t_end = MACRO["t_enable"], MACRO["t_step"], MACRO["t_end"]
    # Sample densely after each event and over the start of the supply window, so that
    # a plain mean of the samples would come out biased.
    time = merge(
        dense(0.0, t_end, 0.5e-6),
        dense(t_enable, t_enable + 15e-6, TAU / 200),
        dense(t_step, t_step + 15e-6, TAU / 200),
        dense(37e-6, 39e-6, 0.01e-6),
        [t_end],
    )
    before = gain * MACRO["vin_before"]
    after = gain * MACRO["vin_after"]
    awake = time >= t_enable
    stepped = time >= t_step
    vout = np.where(awake, before * -np.expm1(-(time - t_enable) / TAU), 0.0)
    vout = np.where(stepped, before + (after - before) * -np.expm1(-(time - t_step) / TAU), vout)
    # Sleep current, then a ramp from 150 uA to 200 uA over the awake interval
    ramp = np.minimum(time - t_enable, t_step - t_enable) / (t_step - t_enable)
    supply = np.where(awake, 150e-6 + 50e-6 * ramp, 0.5e-6)
    return time, vout, supply


def write_macro(write_table, write_par, gain=2.0, par=MACRO):
    time, vout, supply = macro_record(gain)
    write_table("macro.dat", ["time", "vout", "supply"], [time, vout, supply], digits=12)
    write_par("macro.par", par)


@pytest.mark.parametrize("gain", [2.0, -2.0, 1.9])
def test_macro(tmp_path, write_table, write_par, monkeypatch, capsys, gain):
    write_macro(write_table, write_par, gain)
    code, figures, _ = run("macro", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert list(figures) == ["wake_us", "gain", "supply_ua"]
    # |vout - final| = 0.05 |gain| exp(-t / tau) falls to 0.001 * 0.2 V
    assert figures["wake_us"] == pytest.approx(math.log(0.05 * abs(gain) / 2e-4), rel=1e-4)
    assert figures["gain"] == pytest.approx(gain, rel=1e-5)
    # Time-weighted mean over 37 .. 45 us is the ramp at 41 us
    assert figures["supply_ua"] == pytest.approx(195.0, rel=1e-5)


def test_macro_never_wakes(tmp_path, write_table, write_par, monkeypatch, capsys):
    time, vout, supply = macro_record(2.0)
    vout = vout + 1e-3 * np.cos(2 * np.pi * time / 1e-6)
    write_table("macro.dat", ["time", "vout", "supply"], [time, vout, supply], digits=12)
    write_par("macro.par", MACRO)
    expect_failure("macro", tmp_path, monkeypatch, capsys, "never settles")


@pytest.mark.parametrize(
    "change, message",
    [
        (dict(vin_after=-0.05), "vin_after equals vin_before"),
        (dict(t_step=90e-6, t_end=95e-6), "outside the record"),
        (dict(t_step=4e-6), "t_enable"),
        (dict(span_v=0.0), "span_v must be positive"),
    ],
)
def test_macro_bad_settings(tmp_path, write_table, write_par, monkeypatch, capsys, change, message):
    write_macro(write_table, write_par, par={**MACRO, **change})
    expect_failure("macro", tmp_path, monkeypatch, capsys, message)


def test_macro_missing_key(tmp_path, write_table, write_par, monkeypatch, capsys):
    par = dict(MACRO)
    del par["span_v"]
    write_macro(write_table, write_par, par=par)
    expect_failure("macro", tmp_path, monkeypatch, capsys, "missing keys: span_v")


def test_macro_missing_par(tmp_path, write_table, write_par, monkeypatch, capsys):
    write_macro(write_table, write_par)
    (tmp_path / "macro.par").unlink()
    expect_failure("macro", tmp_path, monkeypatch, capsys, "macro.par: file not found")


def test_macro_missing_supply(tmp_path, write_table, write_par, monkeypatch, capsys):
    time, vout, _ = macro_record(2.0)
    write_table("macro.dat", ["time", "vout"], [time, vout])
    write_par("macro.par", MACRO)
    expect_failure("macro", tmp_path, monkeypatch, capsys, "no column 'supply'")


# STARTUP
STARTUP = dict(t_ramp=1e-6, t_enable=40e-6, t_end=80e-6)


def write_startup(write_table, write_par, ramp_tau, enable_tau, disable=None):
    time = merge(
        dense(0.0, 80e-6, 0.5e-6),
        dense(1e-6, 21e-6, 0.005e-6),
        dense(40e-6, 60e-6, 0.005e-6),
        [80e-6],
    )
    ibias = np.where(time >= 1e-6, 20e-6 * -np.expm1(-(time - 1e-6) / ramp_tau), 0.0)
    if disable is not None:
        off = (time >= disable) & (time < 40e-6)
        ibias[off] = 20e-6 * np.exp(-(time[off] - disable) / 0.1e-6)
    ibias = np.where(time > 40e-6, 22e-6 * -np.expm1(-(time - 40e-6) / enable_tau), ibias)
    write_table("startup.dat", ["time", "ibias"], [time, ibias], digits=12)
    par = dict(STARTUP) if disable is None else {**STARTUP, "t_disable": disable}
    write_par("startup.par", par)


@pytest.mark.parametrize("ramp_tau, enable_tau", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_startup_takes_larger(
    tmp_path, write_table, write_par, monkeypatch, capsys, ramp_tau, enable_tau
):
    write_startup(write_table, write_par, ramp_tau, enable_tau)
    code, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert list(figures) == ["settle_us", "settle_ramp_us", "settle_enable_us"]
    assert figures["settle_ramp_us"] == pytest.approx(1e6 * ramp_tau * math.log(100.0), rel=1e-4)
    assert figures["settle_enable_us"] == pytest.approx(
        1e6 * enable_tau * math.log(100.0), rel=1e-4
    )
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(100.0), rel=1e-4)


def test_startup_with_disable(tmp_path, write_table, write_par, monkeypatch, capsys):
    write_startup(write_table, write_par, 1.5e-6, 1e-6, disable=30e-6)
    code, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["settle_ramp_us"] == pytest.approx(1.5 * math.log(100.0), rel=1e-4)
    assert figures["settle_us"] == pytest.approx(1.5 * math.log(100.0), rel=1e-4)


def test_startup_zero_current(tmp_path, write_table, write_par, monkeypatch, capsys):
    time = np.linspace(0.0, 80e-6, 801)
    write_table("startup.dat", ["time", "ibias"], [time, np.zeros(time.size)])
    write_par("startup.par", STARTUP)
    expect_failure("startup", tmp_path, monkeypatch, capsys, "is zero")


def test_startup_unknown_key(tmp_path, write_table, write_par, monkeypatch, capsys):
    write_startup(write_table, write_par, 1e-6, 1e-6)
    text = "t_ramp = 1e-6\nt_enable = 40e-6\nt_end = 80e-6\nt_enabel = 4e-5\n"
    (tmp_path / "startup.par").write_text(text)
    expect_failure("startup", tmp_path, monkeypatch, capsys, "unknown key 't_enabel'")


# RUN FOLDER
def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["transfer"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["transfer", "noise", "macro", "startup"])
def test_missing_file(tmp_path, monkeypatch, capsys, kind):
    expect_failure(kind, tmp_path, monkeypatch, capsys, f"{kind}.dat: file not found")


def test_missing_folder(tmp_path, monkeypatch, capsys):
    expect_failure("noise", tmp_path / "absent", monkeypatch, capsys, "no such folder")


def test_unknown_kind(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main(["offset"])
    assert stop.value.code != 0


# COMMAND LINE
def command(tmp_path, kind, signoff_dir):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.pop("PYTHONPATH", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "presla.post", kind],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_command_line(tmp_path, write_table):
    vin = np.linspace(-0.05, 0.05, 21)
    write_transfer(write_table, vin, 2.0 * vin)
    result = command(tmp_path, "transfer", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["gain = 2", "inl_pct = 0"]


@pytest.mark.parametrize("signoff_dir", [None, "absent"])
def test_command_line_fails(tmp_path, signoff_dir):
    folder = None if signoff_dir is None else tmp_path / signoff_dir
    result = command(tmp_path, "transfer", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# The hard macro's bench writes the same record under its own name.
def test_top(tmp_path, write_table, write_par, monkeypatch, capsys):
    time, vout, supply = macro_record(2.0)
    write_table("top.dat", ["time", "vout", "supply"], [time, vout, supply], digits=12)
    write_par("top.par", MACRO)
    code, figures, _ = run("top", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["gain"] == pytest.approx(2.0, rel=1e-4)
    assert set(figures) == {"wake_us", "gain", "supply_ua"}


def test_top_reads_no_macro_record(tmp_path, write_table, write_par, monkeypatch, capsys):
    write_macro(write_table, write_par)
    expect_failure("top", tmp_path, monkeypatch, capsys, "top.dat")
