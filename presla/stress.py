import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from presla.post import print_figures
from presla.spice import BRIDGE, ROOT, environment, existing_file, run
from presla.wrdata import DataError, parse_number, read_text, read_wrdata

LAYOUT = ROOT / "build" / "layout"
CELLS = ROOT / "cells"
MAGIC_SCRIPT = ROOT / "benches" / "stress.tcl"
MAGIC_TIMEOUT = 120

VCM = 0.5
LOAD = 2e-12
RAMP = 0.05
RAMP_TIME = 1e-3
RAMP_POINTS = 100
# Drawn sizes lie on the 5 nm grid, schematic finger widths are rounded to 10 nm.
SIZE_TOLERANCE = 1e-3
DIFFUSION = (65, 20)
POLY = (66, 20)
MOSFET = re.compile(r"sky130_fd_pr__[pn]fet_\w+")
TOKEN = re.compile(r'"[^"]*"|\S+')

BLOCKS = {
    "presla_casc": ("XMR", "XMRC"),
    "presla_input": ("XMP1", "XMP2", "XMT1", "XMT2", "XMC1", "XMC2"),
}
SPLIT = tuple(name for names in BLOCKS.values() for name in names)
SENSED = ("XMT1", "XMT2", "XMR")
TAILS = ("XMT1", "XMT2")
REFERENCE = "XMR"

# sa=sb=0 skips the kit's stress terms: a one-finger run under the sign-off
# header gives the current of a finger without sa or sb. A finger 1000 um
# from any edge has the terms of an endless active area.
OFF = 0.0
FAR = 1000.0
SIDE_TWO = ("XMP2", "XMT2", "XMC2")

# Each copy names the devices whose fingers lose their drawn sa and sb, and
# what they get instead.
COPIES = {
    "drawn": ((), OFF),
    "side": (SIDE_TWO, OFF),
    "side_far": (SIDE_TWO, FAR),
    "side_pair": (("XMP2",), OFF),
    "side_tails": (("XMT2", "XMC2"), OFF),
    "pair": (("XMT1", "XMT2", "XMC1", "XMC2", "XMR", "XMRC"), OFF),
    "tails": (("XMP1", "XMP2"), OFF),
    "plain": (SPLIT, OFF),
}

# Block ports to bench nodes; the enables are tied to the supply, as in the model bench.
NODES = {
    "VDD": "vdd", "VSS": "0", "EN": "vdd", "VBT": "vbt", "VBC": "vbc",
    "INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn",
    "GAIN_SEL": "0",
}


@dataclass(frozen=True)
class Terminal:
    net: str
    area: float
    perimeter: float


@dataclass(frozen=True)
class Record:
    model: str
    x: int
    y: int
    length: float
    width: float
    gate: str
    diffusions: tuple
    where: str
    body: str = ""

    def describe(self):
        nets = " and ".join(terminal.net for terminal in self.diffusions)
        return (f"{self.model} w {self.width:g} l {self.length:g}, gate {self.gate}, "
                f"diffusions {nets}, at ({self.x / 1000:g}, {self.y / 1000:g}) um ({self.where})")

    def is_dummy(self):
        return all(terminal.net == self.gate for terminal in self.diffusions)


@dataclass(frozen=True)
class Finger:
    record: Record
    sa: float
    sb: float


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    elements: tuple
    devices: dict


# MAGIC'S DEVICE RECORDS
def integer(text, where):
    if not re.fullmatch(r"[+-]?\d+", text):
        raise DataError(f"{where}: '{text}' is not an integer")
    return int(text)


def quoted(text, where):
    if len(text) < 2 or text[0] != '"' or text[-1] != '"':
        raise DataError(f"{where}: expected a quoted net name, got '{text}'")
    return text[1:-1]


def terminal(net, attributes, unit, where):
    # A diffusion's attributes are its area and perimeter, or "0" where both
    # diffusions are one net and Magic lumped them into the other.
    if attributes == "0":
        return Terminal(net, 0.0, 0.0)
    area, comma, perimeter = attributes.partition(",")
    if not comma:
        raise DataError(f"{where}: expected area,perimeter, got '{attributes}'")
    return Terminal(net, integer(area, where) * unit**2, integer(perimeter, where) * unit)


# Sizes come out in um and the gate's lower left corner in nm.
def read_records(path, unit):
    path = Path(path)
    text = read_text(path)
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("device "):
            continue
        where = f"{path}: line {number}"
        tokens = TOKEN.findall(line)
        if len(tokens) < 7:
            raise DataError(f"{where}: a device record needs a kind, a model and a box")
        kind, model = tokens[1], tokens[2]
        if not MOSFET.fullmatch(model):
            continue
        if kind != "msubckt":
            raise DataError(f"{where}: {model} extracted as '{kind}', not as a subcircuit")
        x, y = (integer(token, where) for token in tokens[3:5])
        for token in tokens[5:7]:
            integer(token, where)
        rest = tokens[7:]
        params = {}
        while rest and not rest[0].startswith('"'):
            key, equals, value = rest.pop(0).partition("=")
            if not equals:
                raise DataError(f"{where}: expected key=value, got '{key}'")
            params[key] = integer(value, where)
        if len(rest) != 10:
            raise DataError(
                f"{where}: {len(rest)} fields after the parameters, 10 expected "
                "(substrate, then gate, source and drain with length and attributes)"
            )
        missing = [key for key in ("l", "w") if key not in params]
        if missing:
            raise DataError(f"{where}: no {' or '.join(missing)} in the record")
        body = quoted(rest[0], where)
        for index in (2, 5, 8):
            integer(rest[index], where)
        gate = quoted(rest[1], where)
        diffusions = tuple(
            terminal(quoted(rest[index], where), rest[index + 2], unit, where) for index in (4, 7)
        )
        records.append(Record(
            model=model, x=round(x * unit * 1000), y=round(y * unit * 1000),
            length=round(params["l"] * unit, 6), width=round(params["w"] * unit, 6),
            gate=gate, diffusions=diffusions, where=where, body=body,
        ))
    if not records:
        raise DataError(f"{path}: no MOSFET records")
    return records


def read_unit(log):
    text = read_text(Path(log))
    error = re.search(r"^STRESS ERROR (.*)$", text, re.MULTILINE)
    if error:
        raise DataError(f"{log}: Magic: {error.group(1)}")
    if not re.search(r"^STRESS DONE$", text, re.MULTILINE):
        raise DataError(f"{log}: Magic stopped before the end of its script")
    match = re.search(r"^STRESS UNIT (\S+)$", text, re.MULTILINE)
    if not match:
        raise DataError(f"{log}: no STRESS UNIT line")
    unit = parse_number(match.group(1), str(log))
    if not unit > 0:
        raise DataError(f"{log}: unit {unit:g} um is not positive")
    return unit


def magic_records(folder, cell, gds):
    if shutil.which("magic") is None:
        raise DataError("magic is not on PATH")
    rcfile = Path(environment("PDK_ROOT")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    existing_file(rcfile, "Magic's kit setup")
    ext = folder / f"{cell}_flat.ext"
    log = folder / f"{cell}_magic.log"
    ext.unlink(missing_ok=True)
    try:
        with open(log, "w") as output:
            subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                 str(existing_file(MAGIC_SCRIPT, "Magic script"))],
                cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                env={**os.environ, "STRESS_GDS": str(gds), "STRESS_CELL": cell},
                timeout=MAGIC_TIMEOUT, check=False,
            )
    except subprocess.TimeoutExpired:
        raise DataError(f"{cell}: Magic timed out after {MAGIC_TIMEOUT} s, see {log}") from None
    unit = read_unit(log)
    return read_records(existing_file(ext, "Magic's extraction"), unit)


# ACTIVE AREAS
def layer_region(layout, cell, number, datatype, db):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (number, datatype):
            return db.Region(cell.begin_shapes_rec(index)).merged()
    raise DataError(f"{cell.name}: no layer {number}/{datatype} in the GDS")


def nanometres(box, dbu):
    return tuple(round(value * dbu * 1000) for value in (box.left, box.bottom, box.right, box.top))


def measure(gds, cell_name, records):
    try:
        import klayout.db as db
    except ImportError:
        raise DataError("python3 has no klayout module") from None
    layout = db.Layout()
    try:
        layout.read(str(existing_file(gds, "layout")))
    except RuntimeError as error:
        raise DataError(f"{gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise DataError(f"{gds}: no cell {cell_name}")
    diffusion = layer_region(layout, cell, *DIFFUSION, db)
    poly = layer_region(layout, cell, *POLY, db)

    gates = {}
    for polygon in (diffusion & poly).merged().each():
        box = nanometres(polygon.bbox(), layout.dbu)
        gates[box[:2]] = (box, polygon.is_box())
    areas = [(nanometres(polygon.bbox(), layout.dbu), polygon.is_box()) for polygon in diffusion.each()]

    # GATES IN THEIR ACTIVE AREAS

    fingers = []
    for record in records:
        found = gates.get((record.x, record.y))
        if found is None:
            raise DataError(f"{gds}: no gate at the corner of {record.describe()}")
        gate, rectangular = found
        if not rectangular:
            raise DataError(f"{gds}: the gate of {record.describe()} is not a rectangle")
        left, bottom, right, top = gate
        around = [
            (area, rectangular) for area, rectangular in areas
            if area[0] <= left and area[1] <= bottom and area[2] >= right and area[3] >= top
        ]
        if len(around) != 1:
            raise DataError(f"{gds}: {len(around)} active areas hold {record.describe()}")
        area, rectangular = around[0]
        if not rectangular:
            raise DataError(f"{gds}: the active area of {record.describe()} is not a rectangle")
        along_x = area[0] < left and area[2] > right and area[1] == bottom and area[3] == top
        along_y = area[1] < bottom and area[3] > top and area[0] == left and area[2] == right
        if along_x == along_y:
            raise DataError(f"{gds}: the active area of {record.describe()} does not run across the gate")
        if along_x:
            length, width = right - left, top - bottom
            sa, sb = left - area[0], area[2] - right
        else:
            length, width = top - bottom, right - left
            sa, sb = bottom - area[1], area[3] - top
        if abs(length - record.length * 1000) > 1 or abs(width - record.width * 1000) > 1:
            raise DataError(
                f"{gds}: the gate of {record.describe()} is drawn {length / 1000:g} um long "
                f"and {width / 1000:g} um wide"
            )
        fingers.append(Finger(record, sa / 1000, sb / 1000))
    return fingers


# SCHEMATIC
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def read_schematic(path, name):
    path = Path(path)
    lines = logical_lines(read_text(path))
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise DataError(f"{path}: {len(starts)} subcircuits named {name}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise DataError(f"{path}: {name} has no .ends")
    ports = tuple(lines[start].split()[2:])
    elements, devices = [], {}
    for line in lines[start + 1 : ends[0]]:
        tokens = line.split()
        where = f"{path}: {name}: {tokens[0]}"
        if tokens[0].startswith("."):
            raise DataError(f"{where}: unexpected control line inside the subcircuit")
        element = tokens[0].upper()
        if element in (existing for existing, _ in elements):
            raise DataError(f"{where}: element named twice")
        elements.append((element, line))
        if element.startswith("X") and len(tokens) >= 6 and MOSFET.fullmatch(tokens[5]):
            params = {}
            for token in tokens[6:]:
                key, equals, value = token.partition("=")
                if not equals:
                    raise DataError(f"{where}: expected key=value, got '{token}'")
                params[key.lower()] = parse_number(value, where)
            missing = [key for key in ("w", "l") if key not in params]
            if missing:
                raise DataError(f"{where}: no {' or '.join(missing)}")
            if params.get("m", 1) != 1 or params.get("mult", 1) != 1:
                raise DataError(f"{where}: a multiplier hides fingers from the count")
            count = params.get("nf", 1)
            if count < 1 or count != int(count):
                raise DataError(f"{where}: nf={count:g} is not a whole number of fingers")
            drain, gate, source, body = tokens[1:5]
            devices[element] = Device(
                element, drain, gate, source, body, tokens[5],
                params["w"] / count, params["l"], int(count),
            )
    if not devices:
        raise DataError(f"{path}: {name} has no MOSFETs")
    return Schematic(name, ports, tuple(elements), devices)


# ASSIGNMENT
def close(first, second):
    return abs(first - second) <= SIZE_TOLERANCE


# Both tails share VBT and both cascodes VBC, so the diffusion nets tell
# fingers apart; a dummy (gate, source and drain on one net) is dropped as LVS
# drops it. The halves of the high-gain gate share gate and diffusion nets and
# differ in their wells alone, so the body decides where the rest leave a tie.
def assign(fingers, devices):
    groups = {name: [] for name in devices}
    dummies = 0
    unassigned = []
    for finger in fingers:
        record = finger.record
        if record.is_dummy():
            dummies += 1
            continue
        nets = sorted(terminal.net for terminal in record.diffusions)
        matches = [
            device.name for device in devices.values()
            if device.model == record.model and device.gate == record.gate
            and close(device.length, record.length) and close(device.width, record.width)
            and sorted((device.drain, device.source)) == nets
        ]
        if len(matches) > 1:
            same_body = [name for name in matches if devices[name].body == record.body]
            if len(same_body) == 1:
                matches = same_body
        if len(matches) > 1:
            raise DataError(f"{record.describe()} matches {' and '.join(matches)}")
        if not matches:
            unassigned.append(record)
            continue
        groups[matches[0]].append(finger)
    if unassigned:
        raise DataError(
            f"{len(unassigned)} drawn fingers match no device of the schematic, "
            f"the first: {unassigned[0].describe()}"
        )
    wrong = [
        f"{name} has {len(groups[name])} drawn against nf={device.fingers}"
        for name, device in devices.items() if len(groups[name]) != device.fingers
    ]
    if wrong:
        raise DataError("finger counts differ from the schematic: " + "; ".join(wrong))
    for name in groups:
        groups[name].sort(key=lambda finger: (finger.record.y, finger.record.x))
    return groups, dummies


# FINGER-LEVEL COPIES
def finger_line(device, index, finger, source, place=None):
    first, second = finger.record.diffusions
    drain, source_side = (first, second) if first.net == device.drain else (second, first)
    # The kit's decks set scale=1u, which ngspice applies to sa and sb as to w
    # and l, so they are written in um; in metres every finger would sit at the edge.
    sa, sb = (finger.sa, finger.sb) if place is None else (place, place)
    return (
        f"{device.name}_{index} {device.drain} {device.gate} {source} {device.body} {device.model} "
        f"w={device.width:.6g} l={device.length:.6g} "
        f"ad={drain.area:.6g} as={source_side.area:.6g} pd={drain.perimeter:.6g} ps={source_side.perimeter:.6g} "
        f"sa={sa:.6g} sb={sb:.6g}"
    )


def sense_port(device):
    return f"SENSE_{device}"


def copy_subckt(schematic, groups, name, split, replaced=(), place=OFF, sensed=SENSED):
    sensed = [device for device in split if device in sensed]
    lines = [f".subckt {name} {' '.join(schematic.ports + tuple(sense_port(d) for d in sensed))}"]
    for element, text in schematic.elements:
        if element not in split:
            lines.append(text)
            continue
        device = schematic.devices[element]
        source = sense_port(element) if element in sensed else device.source
        lines += [
            finger_line(device, index, finger, source, place if element in replaced else None)
            for index, finger in enumerate(groups[element])
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines)


# One copy a deck: the seven copies in one matrix took 60 s an operating
# point against 3 s for each alone.
DECK = """PRESLA stress bench, {copy} copy, written by python3 -m presla.stress at the {corner} corner
.include {header}
.include {netlist}
.option reltol=1e-6 itl1=500 klu
.param vcm={vcm}
.param rarm=3.5k

.subckt stress_bridge inp inn vid
.include {bridge}
.ends stress_bridge

{subckts}

* BENCH
VDD vdd 0 {{vdd}}
XBIAS vdd 0 vdd vbt vbc presla_bias
{blocks}
XBRIDGE inp inn vid stress_bridge
VID vid 0 PWL(0 {low:g} {ramp:g} {high:g} {back:g} {low:g})
CLP outp 0 {load:g}
CLN outn 0 {load:g}
{sense}

* The input ramps up and back down slowly, so each crossing lags the
* operating point by the same small amount in opposite directions.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step:g} {back:g} 0 {step:g}
let vin = v(vid)
let out = v(outp) - v(outn)
{currents}
wrdata {copy}.dat vin out {names}
.endc
.end
"""


def block_instance(schematic, subckt):
    nodes = []
    for port in schematic.ports:
        if port not in NODES:
            raise DataError(f"{schematic.name}: port {port} has no node in the stress bench")
        nodes.append(NODES[port])
    nodes += [sense_port(device).lower() for device in BLOCKS[schematic.name] if device in SENSED]
    return f"X{schematic.name.upper()} {' '.join(nodes)} {subckt}"


def copy_deck(files, corner, copy, schematics, groups):
    subckts, blocks = [], []
    for block in BLOCKS:
        name = f"stress_{block}_{copy}"
        subckts.append(copy_subckt(schematics[block], groups, name, BLOCKS[block], *COPIES[copy]))
        blocks.append(block_instance(schematics[block], name))
    return DECK.format(
        copy=copy, corner=corner, header=files["header"], netlist=files["netlist"], vcm=VCM,
        bridge=existing_file(BRIDGE, "bridge"), subckts="\n\n".join(subckts), blocks="\n".join(blocks),
        low=-RAMP, high=RAMP, ramp=RAMP_TIME, back=2 * RAMP_TIME, step=RAMP_TIME / RAMP_POINTS,
        load=LOAD,
        sense="\n".join(f"V{device} vdd {sense_port(device).lower()} 0" for device in SENSED),
        currents="\n".join(f"let {device.lower()} = i(v{device.lower()})" for device in SENSED),
        names=" ".join(device.lower() for device in SENSED),
    )


def device_named(schematics, name):
    for schematic in schematics.values():
        if name in schematic.devices:
            return schematic.devices[name]
    raise DataError(f"no schematic device {name}")


# FIGURES
def crossing(x, y, where):
    changes = [k for k in range(len(y) - 1) if (y[k] < 0) != (y[k + 1] < 0)]
    if len(changes) != 1:
        raise DataError(f"{where}: the output changes sign {len(changes)} times, once expected")
    k = changes[0]
    return x[k] + (x[k + 1] - x[k]) * (0 - y[k]) / (y[k + 1] - y[k])


def zero_crossing(path):
    table = read_wrdata(path)
    time = table.column("time")
    vin, out = table.column("vin"), table.column("out")
    rising = time <= RAMP_TIME
    falling = time >= RAMP_TIME
    if len(table) < 2 * RAMP_POINTS or abs(time[-1] - 2 * RAMP_TIME) > 1e-3 * RAMP_TIME:
        raise DataError(f"{path}: the ramp is incomplete ({len(table)} points to {time[-1]:g} s)")
    times = [
        crossing(time[half], out[half], f"{path}: {name} ramp")
        for name, half in (("rising", rising), ("falling", falling))
    ]
    point = {"offset": sum(float(np.interp(t, time, vin)) for t in times) / 2}
    for device in SENSED:
        current = table.column(device.lower())
        point[device] = sum(float(np.interp(t, time, current)) for t in times) / 2
    return point


def worst(values):
    return max(values, key=abs)


def sensitivity(off, far):
    return min(abs(off), abs(far))


def ratio_error_pct(tail, reference, ratio):
    return (tail / (ratio * reference) - 1) * 100


def drawn_fingers(folder, block):
    gds = existing_file(LAYOUT / f"{block}.gds", f"layout of {block} (make layout)")
    records = magic_records(folder, block, gds)
    fingers = measure(gds, block, records)
    schematic = read_schematic(existing_file(CELLS / f"{block}.spice", "schematic"), block)
    try:
        groups, dummies = assign(fingers, schematic.devices)
    except DataError as error:
        raise DataError(f"{block}: {error}") from None
    return schematic, groups, dummies


def mismatch_off(header):
    text = read_text(header)
    switches = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if switches != ["0"]:
        raise DataError(f"{header}: mismatch is not switched off (MC_MM_SWITCH {switches})")


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise DataError(f"SIGNOFF_DIR {folder}: no such folder")
    corner = environment("SIGNOFF_CORNER")
    files = {
        "header": existing_file(environment("SIGNOFF_HEADER"), "SIGNOFF_HEADER"),
        "netlist": existing_file(environment("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST"),
    }
    mismatch_off(files["header"])

    schematics, groups, dummies = {}, {}, {}
    for block in BLOCKS:
        schematics[block], block_groups, dummies[block] = drawn_fingers(folder, block)
        groups.update(block_groups)

    points = {}
    for copy in COPIES:
        run(folder, f"stress_{copy}", copy_deck(files, corner, copy, schematics, groups))
        points[copy] = zero_crossing(folder / f"{copy}.dat")
        for device in SENSED:
            if not points[copy][device] > 0:
                raise DataError(f"{copy} copy: {device} carries {points[copy][device]:g} A")

    # TAIL CURRENTS AGAINST THE REFERENCE
    reference = device_named(schematics, REFERENCE)
    ratios = {}
    for tail in TAILS:
        device = device_named(schematics, tail)
        nominal = (device.width * device.fingers / device.length) / (
            reference.width * reference.fingers / reference.length)
        for copy in ("drawn", "plain"):
            ratios[tail, copy] = ratio_error_pct(points[copy][tail], points[copy][REFERENCE], nominal)

    # SENSITIVITY
    # Against fingers without the stress terms, a copy with sa and sb in metres
    # still reads tens of millivolts, since it puts every stressed finger at the
    # edge; against fingers far from any edge it reads nothing. Both must hold.
    offsets = {copy: point["offset"] * 1e3 for copy, point in points.items()}
    figures = {
        "stress_offset": offsets["drawn"],
        "stress_ratio": worst([ratios[tail, "drawn"] for tail in TAILS]),
        "stress_sensitivity": sensitivity(offsets["side"], offsets["side_far"]),
        "stress_ratio_tail1": ratios["XMT1", "drawn"],
        "stress_ratio_tail2": ratios["XMT2", "drawn"],
        "stress_offset_pair": offsets["pair"],
        "stress_offset_tails": offsets["tails"],
        "stress_sensitivity_off": abs(offsets["side"]),
        "stress_sensitivity_far": abs(offsets["side_far"]),
        "stress_sensitivity_pair": abs(offsets["side_pair"]),
        "stress_sensitivity_tails": abs(offsets["side_tails"]),
        "stress_offset_unstressed": offsets["plain"],
        "stress_ratio_unstressed": worst([ratios[tail, "plain"] for tail in TAILS]),
        "tail1_ua": points["drawn"]["XMT1"] * 1e6,
        "tail2_ua": points["drawn"]["XMT2"] * 1e6,
        "reference_ua": points["drawn"]["XMR"] * 1e6,
    }
    for name in SPLIT:
        figures[f"fingers_{name.lower()}"] = len(groups[name])
    for block in BLOCKS:
        figures[f"dummies_{block}"] = dummies[block]
    return figures


def main():
    return print_figures("presla.stress", bench)


if __name__ == "__main__":
    sys.exit(main())
