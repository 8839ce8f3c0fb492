import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "build" / "top"
LEF = TOP / "presla_top.lef"
LIBERTY = {corner: TOP / f"presla_top_{corner}.lib" for corner in ("slow", "typical", "fast")}
BLOCK_MODEL = {corner: TOP / "views" / f"presla_seq_{corner}.lib" for corner in LIBERTY}
STUB = TOP / "presla_top_stub.v"
MODEL = TOP / "presla_top_model.sv"
SCHEMATIC = ROOT / "cells" / "presla_top.spice"

# The macro's signal pins and the routed block's ports that they reach
BLOCK_PORTS = {"EN": "en", "CLK": "clk", "RST_N": "rst_n", "READY": "ready", "GAIN": "gain"}

# The pins of PRESLA architecture, Ports, with the supplies as power and ground.
PORTS = {
    "VDD": "power",
    "VSS": "ground",
    "INP": "input",
    "INN": "input",
    "OUTP": "output",
    "OUTN": "output",
    "EN": "input",
    "CLK": "input",
    "RST_N": "input",
    "READY": "output",
    "GAIN": "input",
}


def read(path):
    # A view that is not there fails the test; make top-views writes them.
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make top-views"
    return path.read_text()


# LEF
def lef_pins(text):
    macro = re.search(r"^\s*MACRO\s+presla_top\s*$(.*?)^\s*END\s+presla_top\s*$", text, re.M | re.S)
    assert macro, "the LEF has no MACRO presla_top"
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro.group(1), re.M | re.S):
        head = body.split("PORT")[0]
        direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", head)
        use = re.search(r"\bUSE\s+(\w+)\s*;", head)
        assert direction, f"the LEF gives {name} no DIRECTION"
        direction = direction.group(1).upper()
        use = use.group(1).upper() if use else "SIGNAL"
        if use in ("POWER", "GROUND"):
            pins[name] = use.lower() if direction == "INOUT" else f"{use.lower()} {direction.lower()}"
        else:
            pins[name] = direction.lower()
    return pins


def lef_size(text):
    macro = re.search(r"^\s*MACRO\s+presla_top\s*$(.*?)^\s*END\s+presla_top\s*$", text, re.M | re.S)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    assert size, "the LEF gives presla_top no SIZE"
    return float(size.group(1)), float(size.group(2))


# LIBERTY
BRACE = re.compile(r"[{}]")


def liberty_groups(text, kinds):
    # (kind, name, attributes of the group's own level, whole text) for each group of those kinds
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = []
    for match in re.finditer(r"\b(\w+)\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{", text):
        if match.group(1) not in kinds:
            continue
        depth, position, own = 1, match.end(), []
        while depth:
            brace = BRACE.search(text, position)
            assert brace, f"the group {match.group(1)} {match.group(2)} has no end"
            if depth == 1:
                own.append(text[position:brace.start()])
            depth += 1 if brace.group() == "{" else -1
            position = brace.end()
        attributes = dict(re.findall(r"\b(\w+)\s*:\s*\"?([^\";]*?)\"?\s*;", "".join(own)))
        found.append((match.group(1), match.group(2), attributes, text[match.start() : position]))
    return found


def liberty_cell(text):
    cells = [group for group in liberty_groups(text, {"cell"}) if group[1] == "presla_top"]
    assert len(cells) == 1, "the Liberty view has no single cell presla_top"
    _, _, attributes, whole = cells[0]
    return whole, attributes


def liberty_pins(text):
    cell, _ = liberty_cell(text)
    pins = {}
    for kind, name, attributes, _ in liberty_groups(cell, {"pin", "pg_pin"}):
        assert name not in pins, f"the Liberty view lists {name} twice"
        if kind == "pg_pin":
            pins[name] = {"primary_power": "power", "primary_ground": "ground"}.get(
                attributes.get("pg_type"), f"pg_pin {attributes.get('pg_type')}"
            )
        else:
            assert "direction" in attributes, f"the Liberty view gives {name} no direction"
            pins[name] = attributes["direction"]
            if attributes["direction"] in ("input", "output"):
                assert attributes.get("related_power_pin") == "VDD", f"{name} has no related power pin VDD"
                assert attributes.get("related_ground_pin") == "VSS", f"{name} has no related ground pin VSS"
    return pins


def liberty_arcs(text):
    # (pin, related pin, timing type) for each timing group of the cell
    cell, _ = liberty_cell(text)
    arcs = []
    for _, name, _, whole in liberty_groups(cell, {"pin"}):
        for _, _, attributes, _ in liberty_groups(whole, {"timing"}):
            arcs.append((name, attributes.get("related_pin"), attributes.get("timing_type")))
    return arcs


def liberty_capacitances(text, names):
    cell, _ = liberty_cell(text)
    found = {name: attributes.get("capacitance") for _, name, attributes, _ in liberty_groups(cell, {"pin"})}
    for name in names:
        assert found.get(name) is not None, f"the Liberty view gives {name} no capacitance"
    return {name: float(found[name]) for name in names}


# VERILOG
def verilog_ports(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    header = re.search(r"\bmodule\s+presla_top\s*\((.*?)\)\s*;", text, re.S)
    assert header, "no module presla_top with a port list"
    ports = []
    for declaration in header.group(1).split(","):
        match = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+|logic\s+)?(\w+)\s*", declaration)
        assert match, f"unread port declaration: {declaration.strip()}"
        ports.append((match.group(2), match.group(1)))
    return ports


# SPICE
def subckt_ports(text):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "presla_top":
            return fields[2:]
    raise AssertionError("the schematic has no subckt presla_top")


# TESTS
def test_schematic_pins():
    assert sorted(subckt_ports(read(SCHEMATIC))) == sorted(PORTS)


def test_lef_pins():
    assert lef_pins(read(LEF)) == PORTS


@pytest.mark.parametrize("corner", LIBERTY)
def test_liberty_pins(corner):
    assert liberty_pins(read(LIBERTY[corner])) == PORTS


# GAIN is asynchronous: a setup check to CLK from the synchroniser and the combinational arc that
# takes READY low, and no hold check, since the block's constraints set none.
@pytest.mark.parametrize("corner", LIBERTY)
def test_liberty_gain_arcs(corner):
    arcs = liberty_arcs(read(LIBERTY[corner]))
    assert ("GAIN", "CLK", "setup_rising") in arcs
    assert ("READY", "GAIN", "combinational") in arcs
    assert [arc for arc in arcs if "GAIN" in arc[:2] and arc[2].startswith("hold")] == []


# Each signal pin carries presla_top's own load on top of the routed block's port.
@pytest.mark.parametrize("corner", LIBERTY)
def test_liberty_pin_loads_exceed_the_block_ports(corner):
    macro = liberty_capacitances(read(LIBERTY[corner]), BLOCK_PORTS)
    block = liberty_capacitances(read(BLOCK_MODEL[corner]), BLOCK_PORTS.values())
    for pin, port in BLOCK_PORTS.items():
        assert macro[pin] > block[port], f"{pin} carries {macro[pin]} pF, no more than the block's {port}"


@pytest.mark.parametrize("corner", LIBERTY)
def test_liberty_area_is_the_lef_size(corner):
    width, height = lef_size(read(LEF))
    _, attributes = liberty_cell(read(LIBERTY[corner]))
    assert float(attributes["area"]) == pytest.approx(width * height, abs=1e-3)


@pytest.mark.parametrize("path", [STUB, MODEL], ids=["stub", "model"])
def test_verilog_pins(path):
    ports = verilog_ports(read(path))
    supplies = {name: "inout" if direction in ("power", "ground") else direction for name, direction in PORTS.items()}
    assert dict(ports) == supplies
    # in the schematic's order, so that an instance by position joins the same nets
    assert [name for name, _ in ports] == subckt_ports(read(SCHEMATIC))


# The readers, on views with one fault each.
def test_lef_reader_sees_a_power_pin_without_inout():
    text = "MACRO presla_top\n  PIN VDD\n    DIRECTION INPUT ;\n    USE POWER ;\n  END VDD\nEND presla_top\n"
    assert lef_pins(text) == {"VDD": "power input"}


def test_lef_reader_needs_a_direction():
    text = "MACRO presla_top\n  PIN EN\n    USE SIGNAL ;\n  END EN\nEND presla_top\n"
    with pytest.raises(AssertionError, match="no DIRECTION"):
        lef_pins(text)


def test_liberty_reader_keeps_nested_directions_out():
    text = (
        'library (x) {\n  cell ("presla_top") {\n    area : 1.0;\n'
        '    pg_pin ("VDD") {\n      pg_type : primary_power;\n    }\n'
        '    pin ("READY") {\n      direction : output;\n      related_power_pin : "VDD";\n'
        '      related_ground_pin : "VSS";\n      timing() {\n        related_pin : "CLK";\n'
        "        direction : input;\n      }\n    }\n  }\n}\n"
    )
    assert liberty_pins(text) == {"VDD": "power", "READY": "output"}


def test_liberty_reader_needs_the_related_supplies():
    text = 'library (x) {\n  cell ("presla_top") {\n    pin ("EN") {\n      direction : input;\n    }\n  }\n}\n'
    with pytest.raises(AssertionError, match="related power"):
        liberty_pins(text)


def test_liberty_capacitance_reader_needs_each_pin():
    text = (
        'library (x) {\n  cell ("presla_top") {\n    pin ("EN") {\n      direction : input;\n'
        '      capacitance : 0.0834;\n    }\n    pin ("CLK") {\n      direction : input;\n    }\n  }\n}\n'
    )
    assert liberty_capacitances(text, ["EN"]) == {"EN": 0.0834}
    with pytest.raises(AssertionError, match="CLK no capacitance"):
        liberty_capacitances(text, ["EN", "CLK"])


def test_liberty_arc_reader_names_each_timing_group():
    text = (
        'library (x) {\n  cell ("presla_top") {\n'
        '    pin ("READY") {\n      direction : output;\n      related_power_pin : "VDD";\n'
        '      related_ground_pin : "VSS";\n      timing() {\n        related_pin : "GAIN";\n'
        "        timing_type : combinational;\n        cell_rise(scalar) {\n"
        '          values("1.0");\n        }\n      }\n'
        '      timing() {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
        "      }\n    }\n  }\n}\n"
    )
    assert liberty_arcs(text) == [("READY", "GAIN", "combinational"), ("READY", "CLK", "rising_edge")]


def test_verilog_reader_takes_the_named_module():
    text = (
        "module other (input wire A);\nendmodule\n"
        "// module presla_top (input wire X);\n"
        "module presla_top (\n    inout wire VDD, // supply\n    output wire READY\n);\nendmodule\n"
    )
    assert verilog_ports(text) == [("VDD", "inout"), ("READY", "output")]
