import argparse
import collections
import pathlib
import re
import subprocess
import sys

PAIRS = (("INP", "INN"), ("S1", "S2"), ("OUTP", "OUTN"))
SIDES = {"OUTN": "DN1", "OUTP": "DP1"}
UNIT_OHM = 4000.0

# Magic lumps each R_D head into one resistor from the poly terminal to the
# first bus node. Lumps whose m1 stubs differ by 6.0 and 7.1 um differ by
# 0.052 ohm/um, which is met1 over 2.4 um, and the stub-free part is 5.30 ohm:
# mcon 0.19, via1 0.13 and the poly contact 4.99. The kit model's head already
# carries the poly contact, so we take it off every R_D head.
HEAD_CONTACT_OHM = 4.99


# CAPACITANCE
def capacitance(netlist):
    total = collections.Counter()
    for line in open(netlist):
        if line.startswith("C"):
            _, a, b, value = line.split()[:4]
            total[a.upper()] += float(value) * 1e15
            total[b.upper()] += float(value) * 1e15
    print("| Nets | fF | fF | Difference |")
    print("|---|---|---|---|")
    worst = 0.0
    for first, second in PAIRS:
        x, y = total[first], total[second]
        diff = 100.0 * abs(x - y) / min(x, y)
        worst = max(worst, diff)
        print(f"| {first} / {second} | {x:.1f} | {y:.1f} | {diff:.2f} % |")
    return worst


# RESISTANCE
def node_net(node):
    return node.split(".")[0]


def read_network(spice):
    resistors = []
    units = []
    for line in open(spice):
        fields = line.split()
        if line.startswith("R"):
            resistors.append([fields[1], fields[2], float(fields[3])])
        elif line.startswith("X") and "res_high_po" in line:
            a, b = fields[1], fields[2]
            nets = {node_net(a), node_net(b)}
            if nets & set(SIDES) | nets & set(SIDES.values()):
                units.append((a, b))
    heads = {t for unit in units for t in unit}
    for resistor in resistors:
        if resistor[0] in heads or resistor[1] in heads:
            resistor[2] -= HEAD_CONTACT_OHM
    return resistors, units


def solve(resistors, units, sources, probes, deck):
    clean = lambda node: node.replace(".", "_").replace("#", "h")
    lines = ["* wiring paths"]
    nets = set(SIDES) | set(SIDES.values()) | {"VSS"}
    for i, (a, b, value) in enumerate(resistors):
        if node_net(a) in nets:
            lines.append(f"R{i} {clean(a)} {clean(b)} {max(value, 1e-6)}")
    for i, (a, b) in enumerate(units):
        lines.append(f"RU{i} {clean(a)} {clean(b)} {UNIT_OHM}")
    lines.append("VG VSS 0 0")
    for i, node in enumerate(sources):
        lines.append(f"I{i} 0 {clean(node)} 1")
    lines += [".control", "op"] + [f"print v({clean(p)})" for p in probes] + [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, check=True)
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\((\S+)\) = (\S+)", run.stdout, re.M)}
    return {p: found[clean(p).lower()] for p in probes}


def resistance(folder):
    folder = pathlib.Path(folder)
    resistors, units = read_network(folder / "presla_input_flat.spice")
    deck = folder / "paths.cir"
    probes = sorted(set(SIDES) | {t for unit in units for t in unit})
    rows = collections.OrderedDict()
    for side, middle in SIDES.items():
        volts = solve(resistors, units, [side], probes, deck)
        mean = lambda nodes: sum(volts[n] for n in nodes) / len(nodes)
        upper = [u for u in units if side in map(node_net, u)]
        lower = [u for u in units if {middle, "VSS"} == set(map(node_net, u))]
        top = [t for u in upper for t in u if node_net(t) == side]
        upper_middle = [t for u in upper for t in u if node_net(t) == middle]
        lower_middle = [t for u in lower for t in u if node_net(t) == middle]
        ground = [t for u in lower for t in u if node_net(t) == "VSS"]
        rows[side] = {
            "port to R_D": volts[side] - mean(top),
            middle: mean(upper_middle) - mean(lower_middle),
            "R_D to VSS port": mean(ground),
            "total": volts[side] - UNIT_OHM,
        }
    both = solve(resistors, units, list(SIDES), probes, deck)
    print("| Path (ohm) | OUTN side | OUTP side |")
    print("|---|---|---|")
    print(f"| output port to R_D heads | {rows['OUTN']['port to R_D']:.2f} | {rows['OUTP']['port to R_D']:.2f} |")
    print(f"| DN1 or DP1 between unit pairs | {rows['OUTN']['DN1']:.2f} | {rows['OUTP']['DP1']:.2f} |")
    print(f"| R_D ground heads to VSS port | {rows['OUTN']['R_D to VSS port']:.2f} | {rows['OUTP']['R_D to VSS port']:.2f} |")
    print(f"| total, one side driven | {rows['OUTN']['total']:.2f} | {rows['OUTP']['total']:.2f} |")
    print(f"| total, both sides driven | {both['OUTN'] - UNIT_OHM:.2f} | {both['OUTP'] - UNIT_OHM:.2f} |")
    return max(row["total"] for row in rows.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["capacitance", "resistance"])
    parser.add_argument("path")
    args = parser.parse_args()
    if args.what == "capacitance":
        worst = capacitance(args.path)
        print(f"worst pair difference {worst:.2f} % (limit 2 %)")
        return 0 if worst <= 2.0 else 1
    worst = resistance(args.path)
    print(f"worst drain path {worst:.2f} ohm (budget 5 ohm)")
    return 0 if worst <= 5.0 else 1


if __name__ == "__main__":
    sys.exit(main())
