from pathlib import Path

import numpy as np
import pytest

from presla.stress import (
    RAMP_TIME,
    Finger,
    assign,
    copy_subckt,
    crossing,
    finger_line,
    measure,
    read_records,
    read_schematic,
    read_unit,
    sensitivity,
    worst,
    zero_crossing,
)
from presla.wrdata import DataError

CASES = Path(__file__).resolve().parent / "cases"
EXT = CASES / "stress_block_records.txt"
SPICE = CASES / "stress_block.spice"
UNIT = 0.005
SPLIT = ("XMA", "XMB", "XMC")

# Gates of the typed-in row: 1 um long, 0.29 um strips, 0.29 um end diffusion.
ROW_SA = {"XMA": [1.58, 2.87], "XMB": [4.16, 5.45]}
ROW_SB = {"XMA": [5.45, 4.16], "XMB": [2.87, 1.58]}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def records(text=None, tmp_path=None):
    if text is None:
        return read_records(EXT, UNIT)
    return read_records(write(tmp_path, "case.ext", text), UNIT)


def fingers(found):
    return [Finger(record, 1.0, 2.0) for record in found]


def schematic(text=None, tmp_path=None):
    path = SPICE if text is None else write(tmp_path, "case.spice", text)
    return read_schematic(path, "stress_block")


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    lines[index] = new
    return "\n".join(lines) + "\n"


# RECORDS
def test_records_known_answer():
    found = records()
    assert len(found) == 7
    first = found[1]
    assert first.model == "sky130_fd_pr__pfet_01v8"
    assert (first.x, first.y) == (1580, 0)
    assert (first.length, first.width) == (1.0, 2.0)
    assert first.gate == "BIAS"
    assert [t.net for t in first.diffusions] == ["VDD", "A"]
    assert first.diffusions[0].area == pytest.approx(0.29)
    assert first.diffusions[1].area == pytest.approx(0.58)
    assert first.diffusions[1].perimeter == pytest.approx(5.16)
    cascode = found[6]
    assert (cascode.model, cascode.x, cascode.y) == ("sky130_fd_pr__pfet_01v8_lvt", 20000, 290)
    assert (cascode.length, cascode.width) == (0.5, 3.0)


def test_records_dummies():
    found = records()
    assert [record.is_dummy() for record in found] == [True, False, False, False, False, True, False]


@pytest.mark.parametrize(
    "start, new, message",
    [
        ("device msubckt sky130_fd_pr__pfet_01v8 316",
         'device msubckt sky130_fd_pr__pfet_01v8 316 0 317 1 l=200 w=400 "VDD" "BIAS" 400 0 "VDD" 400 11600,516',
         "7 fields after the parameters"),
        ("device msubckt sky130_fd_pr__pfet_01v8 316",
         'device msubckt sky130_fd_pr__pfet_01v8 3x6 0 317 1 l=200 w=400 "VDD" "BIAS" 400 0 "VDD" 400 11600,516 "A" 400 23200,1032',
         "'3x6' is not an integer"),
        ("device msubckt sky130_fd_pr__pfet_01v8 316",
         'device msubckt sky130_fd_pr__pfet_01v8 316 0 317 1 l=200 w=400 "VDD" BIAS 400 0 "VDD" 400 11600,516 "A" 400 23200,1032',
         "expected a quoted net name"),
        ("device msubckt sky130_fd_pr__pfet_01v8 316",
         'device msubckt sky130_fd_pr__pfet_01v8 316 0 317 1 l=200 w=400 "VDD" "BIAS" 400 0 "VDD" 400 11600 "A" 400 23200,1032',
         "expected area,perimeter"),
        ("device msubckt sky130_fd_pr__pfet_01v8 316",
         'device msubckt sky130_fd_pr__pfet_01v8 316 0 317 1 w=400 "VDD" "BIAS" 400 0 "VDD" 400 11600,516 "A" 400 23200,1032',
         "no l in the record"),
        ("device msubckt sky130_fd_pr__pfet_01v8 316",
         'device mosfet sky130_fd_pr__pfet_01v8 316 0 317 1 l=200 w=400 "VDD" "BIAS" 400 0 "VDD" 400 11600,516 "A" 400 23200,1032',
         "extracted as 'mosfet'"),
        ("device msubckt sky130_fd_pr__pfet_01v8 316", "device msubckt sky130_fd_pr__pfet_01v8 316",
         "needs a kind, a model and a box"),
    ],
)
def test_records_garbled(tmp_path, start, new, message):
    with pytest.raises(DataError, match=message):
        records(replace_line(EXT.read_text(), start, new), tmp_path)


def test_records_missing_file(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_records(tmp_path / "absent.ext", UNIT)


def test_records_none(tmp_path):
    text = "\n".join(line for line in EXT.read_text().splitlines() if "fet" not in line)
    with pytest.raises(DataError, match="no MOSFET records"):
        records(text, tmp_path)


@pytest.mark.parametrize(
    "log, message",
    [
        ("STRESS UNIT 0.005\nSTRESS ERROR no cell presla_input in x.gds\n", "no cell presla_input"),
        ("STRESS UNIT 0.005\nExtracting\n", "stopped before the end"),
        ("STRESS DONE\n", "no STRESS UNIT"),
        ("STRESS UNIT abc\nSTRESS DONE\n", "not a number"),
        ("STRESS UNIT -0.005\nSTRESS DONE\n", "not positive"),
    ],
)
def test_unit_fails(tmp_path, log, message):
    with pytest.raises(DataError, match=message):
        read_unit(write(tmp_path, "magic.log", log))


def test_unit_known_answer(tmp_path):
    log = "Loading\nSTRESS UNIT 0.004999999888241291\nExtracting\nSTRESS DONE\n"
    assert read_unit(write(tmp_path, "magic.log", log)) == pytest.approx(0.005)


# SCHEMATIC
def test_schematic_known_answer():
    found = schematic()
    assert found.ports == ("VDD", "VSS", "IN", "OUT", "BIAS")
    assert [name for name, _ in found.elements] == ["XMA", "XMB", "XMC", "XR"]
    assert set(found.devices) == {"XMA", "XMB", "XMC"}
    source = found.devices["XMA"]
    assert (source.drain, source.gate, source.source, source.body) == ("A", "BIAS", "VDD", "VDD")
    assert (source.width, source.length, source.fingers) == (2.0, 1.0, 2)
    assert found.devices["XMC"].fingers == 1


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("w=3 l=0.5", "l=0.5", "no w"),
        ("nf=2 ad=1.16", "nf=2.5 ad=1.16", "not a whole number"),
        ("w=3 l=0.5", "w=3 l=0.5 m=2", "multiplier"),
        ("w=3 l=0.5", "w=3 l=0.5 bad", "expected key=value"),
        (".subckt stress_block", ".subckt other_block", "0 subcircuits named stress_block"),
        (".ends stress_block", "", "has no .ends"),
    ],
)
def test_schematic_fails(tmp_path, old, new, message):
    text = SPICE.read_text()
    assert old in text
    with pytest.raises(DataError, match=message):
        schematic(text.replace(old, new, 1), tmp_path)


# ASSIGNMENT
def test_assign_known_answer():
    groups, dummies = assign(fingers(records()), schematic().devices)
    assert dummies == 2
    assert {name: len(group) for name, group in groups.items()} == {"XMA": 2, "XMB": 2, "XMC": 1}
    assert [f.record.x for f in groups["XMA"]] == [1580, 2870]
    assert [f.record.x for f in groups["XMB"]] == [4160, 5450]


def test_assign_unassigned(tmp_path):
    text = EXT.read_text().replace('"VDD" 400 11600,516 "B" 400 23200,1032', '"VDD" 400 11600,516 "C" 400 23200,1032')
    with pytest.raises(DataError, match=r"1 drawn fingers match no device.*diffusions VDD and C"):
        assign(fingers(records(text, tmp_path)), schematic().devices)


def test_assign_gate_net_alone_is_not_enough(tmp_path):
    # Both sources share BIAS: a finger on drain B is never taken for XMA.
    text = EXT.read_text().replace('"A" 400 23200,1032 "VDD" 400 11600,516', '"B" 400 23200,1032 "VDD" 400 11600,516')
    with pytest.raises(DataError, match=r"XMA has 1 drawn against nf=2; XMB has 3 drawn against nf=2"):
        assign(fingers(records(text, tmp_path)), schematic().devices)


@pytest.mark.parametrize("device, count", [("XMA", 3), ("XMB", 1)])
def test_assign_wrong_count(tmp_path, device, count):
    text = replace_line(
        SPICE.read_text(), device,
        f"{device} {'A' if device == 'XMA' else 'B'} BIAS VDD VDD sky130_fd_pr__pfet_01v8 w={2 * count} l=1 nf={count}",
    )
    with pytest.raises(DataError, match=f"{device} has 2 drawn against nf={count}"):
        assign(fingers(records()), schematic(text, tmp_path).devices)


def test_assign_missing_device(tmp_path):
    text = "\n".join(line for line in EXT.read_text().splitlines() if "_lvt 4000" not in line)
    with pytest.raises(DataError, match="XMC has 0 drawn against nf=1"):
        assign(fingers(records(text, tmp_path)), schematic().devices)


def test_assign_wrong_width(tmp_path):
    text = EXT.read_text().replace("1090 0 1091 1 l=200 w=400", "1090 0 1091 1 l=200 w=420")
    with pytest.raises(DataError, match="match no device"):
        assign(fingers(records(text, tmp_path)), schematic().devices)


def test_assign_ambiguous(tmp_path):
    text = SPICE.read_text().replace(
        "* CASCODE", "XMD A BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2\n* CASCODE"
    )
    with pytest.raises(DataError, match="matches XMA and XMD"):
        assign(fingers(records()), schematic(text, tmp_path).devices)


def test_assign_body_breaks_a_tie(tmp_path):
    # Two devices alike but for their wells, as the halves of the high-gain gate.
    spice = replace_line(SPICE.read_text(), "XMA", "XMA A BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1")
    spice = spice.replace("* CASCODE", "XMD A BIAS VDD W sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1\n* CASCODE")
    ext = EXT.read_text().replace(
        '574 0 575 1 l=200 w=400 "VDD" "BIAS"', '574 0 575 1 l=200 w=400 "W" "BIAS"'
    )
    found = records(ext, tmp_path)
    assert [record.body for record in found[1:3]] == ["VDD", "W"]
    groups, _ = assign(fingers(found), schematic(spice, tmp_path).devices)
    assert [f.record.x for f in groups["XMA"]] == [1580]
    assert [f.record.x for f in groups["XMD"]] == [2870]


# ACTIVE AREAS
def draw(path, extra=()):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stress_block")
    diffusion = layout.layer(65, 20)
    poly = layout.layer(66, 20)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    box(diffusion, 0, 0, 8.03, 2.0)
    for index in range(6):
        left = 0.29 + 1.29 * index
        box(poly, left, -0.13, left + 1.0, 2.13)
    box(diffusion, 20.0, 0, 23.0, 1.08)
    box(poly, 19.87, 0.29, 23.13, 0.79)
    for (number, datatype), *corners in extra:
        box(layout.layer(number, datatype), *corners)
    layout.write(str(path))


def test_measure_known_answer(tmp_path):
    gds = tmp_path / "block.gds"
    draw(gds)
    found = measure(gds, "stress_block", records())
    groups, _ = assign(found, schematic().devices)
    for name in ("XMA", "XMB"):
        assert [f.sa for f in groups[name]] == pytest.approx(ROW_SA[name])
        assert [f.sb for f in groups[name]] == pytest.approx(ROW_SB[name])
    (cascode,) = groups["XMC"]
    assert (cascode.sa, cascode.sb) == pytest.approx((0.29, 0.29))
    dummies = [f for f in found if f.record.is_dummy()]
    assert [value for f in dummies for value in (f.sa, f.sb)] == pytest.approx([0.29, 6.74, 6.74, 0.29])


def test_measure_not_a_rectangle(tmp_path):
    gds = tmp_path / "block.gds"
    draw(gds, extra=[((65, 20), 7.5, 2.0, 8.03, 3.0)])
    with pytest.raises(DataError, match="active area .* is not a rectangle"):
        measure(gds, "stress_block", records())


def test_measure_no_gate(tmp_path):
    gds = tmp_path / "block.gds"
    draw(gds)
    text = EXT.read_text().replace("574 0 575 1", "570 0 571 1")
    with pytest.raises(DataError, match="no gate at the corner"):
        measure(gds, "stress_block", records(text, tmp_path))


def test_measure_size_differs(tmp_path):
    gds = tmp_path / "block.gds"
    draw(gds)
    text = EXT.read_text().replace("574 0 575 1 l=200 w=400", "574 0 575 1 l=200 w=380")
    with pytest.raises(DataError, match="drawn 1 um long and 2 um wide"):
        measure(gds, "stress_block", records(text, tmp_path))


def test_measure_missing_cell(tmp_path):
    gds = tmp_path / "block.gds"
    draw(gds)
    with pytest.raises(DataError, match="no cell other_block"):
        measure(gds, "other_block", records())


def test_measure_missing_file(tmp_path):
    pytest.importorskip("klayout.db")
    with pytest.raises(DataError, match="not found"):
        measure(tmp_path / "absent.gds", "stress_block", records())


# FINGER-LEVEL COPIES
def test_finger_line_drain_in_both_orders():
    groups, _ = assign(fingers(records()), schematic().devices)
    device = schematic().devices["XMA"]
    for index, finger in enumerate(groups["XMA"]):
        line = finger_line(device, index, finger, "VDD")
        assert line.startswith(f"XMA_{index} A BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ")
        assert "ad=0.58 as=0.29 pd=5.16 ps=2.58" in line
        assert line.endswith("sa=1 sb=2")


@pytest.mark.parametrize("place, written", [(0.0, "sa=0 sb=0"), (1000.0, "sa=1000 sb=1000")])
def test_finger_line_replaced(place, written):
    groups, _ = assign(fingers(records()), schematic().devices)
    line = finger_line(schematic().devices["XMB"], 0, groups["XMB"][0], "SENSE_XMB", place)
    assert " SENSE_XMB VDD " in line
    assert line.endswith(written)


def test_copy_subckt():
    found = schematic()
    groups, _ = assign(fingers(records()), found.devices)
    text = copy_subckt(found, groups, "copy", SPLIT, ("XMB",), 0.0, sensed=("XMA",))
    lines = text.splitlines()
    assert lines[0] == ".subckt copy VDD VSS IN OUT BIAS SENSE_XMA"
    assert lines[-1] == ".ends copy"
    assert [line.split()[0] for line in lines[1:-1]] == ["XMA_0", "XMA_1", "XMB_0", "XMB_1", "XMC_0", "XR"]
    assert all(" SENSE_XMA VDD " in line for line in lines[1:3])
    assert all(line.endswith("sa=0 sb=0") for line in lines[3:5])
    assert lines[5].endswith("sa=1 sb=2")
    assert lines[6] == "XR B VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10"


# FIGURES
@pytest.mark.parametrize(
    "values, expected", [([-7.3, 2.0], -7.3), ([2.0, -7.3], -7.3), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)]
)
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize(
    "off, far, expected", [(-21.2, 4.8, 4.8), (4.8, -21.2, 4.8), (68.0, 0.001, 0.001), (0.001, -68.0, 0.001)]
)
def test_sensitivity_is_the_smaller_in_both_orders(off, far, expected):
    assert sensitivity(off, far) == expected


def test_crossing_known_answer():
    x = np.linspace(-0.05, 0.05, 101)
    assert crossing(x, 2.0 * (x - 0.0123), "case") == pytest.approx(0.0123)
    assert crossing(x, -2.0 * (x + 0.0071), "case") == pytest.approx(-0.0071)


@pytest.mark.parametrize(
    "y, count", [(np.full(11, -1.0), 0), (np.array([-1.0, 1.0, -1.0, -1.0]), 2)]
)
def test_crossing_not_once(y, count):
    with pytest.raises(DataError, match=f"changes sign {count} times"):
        crossing(np.arange(len(y), dtype=float), y, "case")


def triangle(time):
    return np.where(time <= RAMP_TIME, -0.05 + 0.1 * time / RAMP_TIME, 0.15 - 0.1 * time / RAMP_TIME)


def ramp_table(write_table, offset, lag, out_shift=0.0, names=("xmt1", "xmt2", "xmr")):
    time = np.linspace(0, 2 * RAMP_TIME, 401)
    out = 2.0 * (triangle(np.clip(time - lag, 0, None)) - offset) + out_shift
    currents = [np.full(time.size, value) for value in (72e-6, 71e-6, 19e-6)][: len(names)]
    return write_table(
        "copy.dat", ["time", "vin", "out", *names], [time, triangle(time), out, *currents], digits=15
    )


def test_zero_crossing_cancels_the_lag(write_table):
    point = zero_crossing(ramp_table(write_table, offset=0.0042, lag=2e-6))
    assert point["offset"] == pytest.approx(0.0042, abs=1e-9)
    assert (point["XMT1"], point["XMT2"], point["XMR"]) == pytest.approx((72e-6, 71e-6, 19e-6))


def test_zero_crossing_out_of_range(write_table):
    with pytest.raises(DataError, match="rising ramp: the output changes sign 0 times"):
        zero_crossing(ramp_table(write_table, offset=0.0, lag=0.0, out_shift=1.0))


def test_zero_crossing_short_ramp(write_table):
    path = ramp_table(write_table, offset=0.0, lag=0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(DataError, match="the ramp is incomplete"):
        zero_crossing(path)


def test_zero_crossing_missing_column(write_table):
    with pytest.raises(DataError, match="no column 'xmr'"):
        zero_crossing(ramp_table(write_table, offset=0.0, lag=0.0, names=("xmt1", "xmt2")))
