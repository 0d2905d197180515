# ---------------------------------------------------------------------------
# enable_load_report.py : bias shift and RF load of the power-down devices
# ---------------------------------------------------------------------------
"""Recorded run ``make enable-load``: ``python3 -m misbal.enable_load_report``."""

import argparse
import math
import re
import sys
from pathlib import Path

from misbal.crossed_report import opening, paragraph, table, title
from misbal.measure import MeasureError, read_vectors
from misbal.spec_results import (netlist_digest, netlist_sources, read_condition, read_text,
                                 read_time)

BENCH = "enable_load"
CONFIGS = {"full": "signoff/enableload/misbal_enableload.toml",
           "bare": "signoff/enableload/misbal_enableload_bare.toml"}

FREQUENCY = 915e6
SHIFT_LIMIT = 1e-3      # V, any node voltage
LOAD_LIMIT = 5e-15      # F, any RF node

# RF node by name, its node in the bench and its record
RF_NODES = {
    "RFIN": "rfin",
    "S1":   "xdut.s1",
    "A":    "xdut.a",
    "B":    "xdut.b",
    "G2N":  "xdut.g2n",
    "G2P":  "xdut.g2p",
    "OUTP": "outp",
    "OUTN": "outn",
}
OPERATING_POINT = "op.data"

# nodes that the power-down switches and the start-up follower touch
BIAS_NODES = ("iref", "xdut.pb", "xdut.d2", "xdut.d2p", "xdut.g1", "xdut.vc", "xdut.vcp",
              "xdut.vbs", "xdut.vgf", "xdut.vnf", "xdut.vgm", "xdut.vnm")

POWER_DOWN = re.compile(r"x(en[12][pn]|pd\w*|su)", re.IGNORECASE)
INVERTER_NODES = ("xdut.xbias.enb", "xdut.xbias.eni")
BIAS_CELL = "misbal_bias"



def record_name(rf_node):
    return f"ac_{rf_node.lower()}.data"


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_operating_point(path):
    """{node: voltage} of an op record written by 'wrdata ... all'.

    Branch currents are left out. The record must hold every RF and bias node.
    """
    _, vectors = read_vectors(path)
    voltages = {}
    for name, values in vectors.items():
        if name.endswith("#branch"):
            continue
        if len(values) != 1 or isinstance(values[0], complex):
            raise MeasureError(f"{path}: {name} is not one real value")
        voltages[name] = float(values[0])
    missing = [node for node in (*RF_NODES.values(), *BIAS_NODES) if node not in voltages]
    if missing:
        raise MeasureError(f"{path}: no node {', '.join(missing)}")
    return voltages


def read_admittance(path, node, frequency=FREQUENCY):
    """Y = 1/V of a node driven with 1 A, from a one-point AC record."""
    scale, vectors = read_vectors(path)
    if len(scale) != 1 or abs(scale[0] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: not one point at {frequency / 1e6:g} MHz")
    name = f"v({node})"
    if name not in vectors:
        raise MeasureError(f"{path}: no {name}")
    voltage = vectors[name][0]
    if not isinstance(voltage, complex):
        raise MeasureError(f"{path}: {name} is not complex")
    if voltage == 0:
        raise MeasureError(f"{path}: {name} is zero")
    return 1 / voltage




# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def cards(path):
    """Lines of a netlist with continuations joined, comments and blanks left out."""
    joined = []
    for line in read_text(path).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}: continuation before any line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [" ".join(card.split()) for card in joined]


def removed_instances(full, bare):
    """Power-down instances that the bare run left out of misbal_bias.

    The two runs must have simulated the same cells, except that the bare
    copy of misbal_bias lacks every power-down and start-up instance and
    nothing else.
    """
    names = {}
    for kind, run in (("full", full), ("bare", bare)):
        folder = Path(run) / "netlists"
        names[kind] = sorted(path.name for path in folder.glob("*.spice"))
        if f"{BIAS_CELL}.schematic.spice" not in names[kind]:
            raise MeasureError(f"{folder}: no schematic of {BIAS_CELL}")
    if names["full"] != names["bare"]:
        raise MeasureError(f"{full} and {bare} simulated different cells")

    for name in names["full"]:
        full_cards = cards(Path(full) / "netlists" / name)
        bare_cards = cards(Path(bare) / "netlists" / name)
        if name != f"{BIAS_CELL}.schematic.spice":
            if full_cards != bare_cards:
                raise MeasureError(f"{name} differs between {full} and {bare}")
            continue
        kept = [card for card in full_cards if not POWER_DOWN.fullmatch(card.split()[0])]
        removed = [card.split()[0] for card in full_cards if card not in kept]
        if not removed:
            raise MeasureError(f"{full}: {name} holds no power-down instance")
        if bare_cards != kept:
            raise MeasureError(
                f"{bare}: {name} is not that of {full} without its power-down instances")
    return removed


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def greatest(changes):
    """(key, change) of greatest magnitude, the first such key on a tie."""
    if not changes:
        raise MeasureError("nothing to compare")
    key = max(changes, key=lambda name: abs(changes[name]))
    return key, changes[key]


def bias_changes(full, bare):
    """{node: full less bare} over every node in both operating points."""
    return {node: full[node] - bare[node] for node in full if node in bare}


def capacitance_change(full, bare, frequency=FREQUENCY):
    """Im(Y full less Y bare)/omega."""
    return (full - bare).imag / (2 * math.pi * frequency)


class Corner:
    """Bias and load changes at one corner."""

    def __init__(self, name, condition, shifts, loads, left_out):
        self.name = name
        self.condition = condition
        self.shifts = shifts
        self.loads = loads
        self.left_out = left_out
        self.shift_node, self.shift = greatest(shifts)
        self.load_node, self.load = greatest(loads)

    def met(self):
        return abs(self.shift) <= SHIFT_LIMIT and abs(self.load) <= LOAD_LIMIT


def device_node(node, removed):
    """True for a node that only the removed instances make."""
    if node in INVERTER_NODES:
        return True
    return any(node.startswith(f"m.xdut.xbias.{name.lower()}.") for name in removed)


def read_corner(full, bare, corner, removed):
    folders = {kind: Path(run) / "spec" / BENCH / corner
               for kind, run in (("full", full), ("bare", bare))}
    conditions = {kind: read_condition(folder / "run.sp") for kind, folder in folders.items()}
    if conditions["full"] != conditions["bare"]:
        raise MeasureError(f"the runs at {corner} differ in process, vdd or temperature")

    # node voltages
    points = {kind: read_operating_point(folder / OPERATING_POINT)
              for kind, folder in folders.items()}
    only_bare = sorted(set(points["bare"]) - set(points["full"]))
    if only_bare:
        raise MeasureError(f"{folders['bare']}: nodes {', '.join(only_bare)} are missing "
                           "with the devices, so the runs are not of one circuit")
    left_out = sorted(set(points["full"]) - set(points["bare"]))
    strange = [node for node in left_out if not device_node(node, removed)]
    if strange:
        raise MeasureError(f"{folders['bare']}: no node {', '.join(strange)}")
    shifts = bias_changes(points["full"], points["bare"])

    # RF node loads
    loads = {}
    for name, node in RF_NODES.items():
        admittances = [read_admittance(folder / record_name(name), node)
                       for folder in folders.values()]
        loads[name] = capacitance_change(*admittances)
    return Corner(corner, conditions["full"], shifts, loads, left_out)


def gather(run, corners):
    """([Corner], removed instances, {kind: (sources, digest, seconds)})."""
    run = Path(run)
    full, bare = run / "full", run / "bare"
    runs = {}
    for kind, folder in (("full", full), ("bare", bare)):
        sources = netlist_sources(folder)
        if "extracted" in sources:
            raise MeasureError(f"{folder}: not every cell from its schematic ({sources})")
        ran = sorted(path.name for path in (folder / "spec" / BENCH).glob("*") if path.is_dir())
        if ran != sorted(corners):
            raise MeasureError(f"{folder}: runs at {', '.join(ran) or 'no corner'}, "
                               f"expected {', '.join(corners)}")
        runs[kind] = (sources, netlist_digest(folder), read_time(run / f"{kind}.time", BENCH))
    removed = removed_instances(full, bare)
    return [read_corner(full, bare, corner, removed) for corner in corners], removed, runs


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def millivolts(value):
    return f"{value * 1e3:+.4f}"


def femtofarads(value):
    return f"{value * 1e15:+.4f}"


def status(corner):
    return "met" if corner.met() else "exceeded"


def document(results, removed, runs, corners):
    out = opening("enable_load.rst : power-down load, generated by make enable-load",
                  "misbal power-down devices at the bias and RF nodes")
    out += paragraph(
        "The EN pin of misbal drives an inverter pair in misbal_bias, whose "
        "outputs close small switches on the bias nodes when EN is low. A "
        "start-up follower drives VC until the replicas carry current. With EN "
        "high these devices must leave the operating point and the RF nodes as "
        f"they would be without them, within {SHIFT_LIMIT * 1e3:g} mV on any "
        f"node voltage and {LOAD_LIMIT * 1e15:g} fF on any RF node.")
    out += paragraph(
        "This file is generated by ``make enable-load`` "
        "(misbal/enable_load_report.py) and is rewritten by every run, so it "
        "must not be edited by hand.")

    out += title("1. Method", "=")
    out += paragraph(
        "The bench bench/enable_load.sp holds EN high, writes every node "
        "voltage at the operating point, and then drives 1 A at "
        f"{FREQUENCY / 1e6:g} MHz into each RF node in turn, so that the "
        "node's admittance is Y = 1/V. It is run twice at each corner, on the "
        "schematics of every cell, by the commands below.")
    out += ["::", ""]
    for kind in ("full", "bare"):
        out += [f"    signoff sim {CONFIGS[kind]} {BENCH} \\",
                f"        --corner {','.join(corners)} --schematic -j 2 --out build/enableload/{kind}"]
    out.append("")
    out += paragraph(
        "The second run takes copies of the cells in which misbal_bias lacks "
        f"the {len(removed)} power-down and start-up instances "
        f"({', '.join(removed)}). The copies are made by the make target from "
        "netlist/misbal_bias.spice, and the report checks that the two runs "
        "differ in these instances alone. Both runs simulated "
        f"{runs['full'][0]}. They are listed below.")
    out += table(
        ["Run", "Configuration", "Netlist digest", "Time (s)"],
        [["With the devices", CONFIGS["full"], runs["full"][1], str(runs["full"][2])],
         ["Without them", CONFIGS["bare"], runs["bare"][1], str(runs["bare"][2])]])
    out.append("")
    out += paragraph(
        "Each change is the value with the devices less the value without "
        "them, and the limits hold its magnitude. The bias change is taken "
        "over every node voltage present in both operating points, including "
        "the devices' internal body nodes, and branch currents are left out. "
        "The capacitance change of an RF node is Im(Y with less Y without) "
        f"divided by 2 pi {FREQUENCY / 1e6:g} MHz. Nodes are named as in the "
        "bench, where xdut.g1 is G1 of the top cell.")

    out += title("2. Results", "=")
    out += paragraph(
        "The greatest bias change and the greatest capacitance change at each "
        "corner are given below, with the node at which each occurs.")
    lines = []
    for corner in results:
        process, vdd, temp = corner.condition
        lines.append([corner.name, f"{process}, {vdd:.2f} V, {temp:g} C", str(len(corner.shifts)),
                      millivolts(corner.shift), corner.shift_node,
                      femtofarads(corner.load), corner.load_node, status(corner)])
    out += table(["Corner", "Condition", "Nodes compared", "Bias (mV)", "Node",
                  "Load (fF)", "RF node", "Status"], lines)
    out.append("")

    out += paragraph("The capacitance change of every RF node is listed below in fF.")
    out += table(["RF node"] + [corner.name for corner in results],
                 [[name] + [femtofarads(corner.loads[name]) for corner in results]
                  for name in RF_NODES])
    out.append("")

    failed = [corner.name for corner in results if not corner.met()]
    if failed:
        out += paragraph(f"A limit is exceeded at {', '.join(failed)}.")
    else:
        out += paragraph("Both limits are met at every corner.")
    counts = sorted({len(corner.left_out) for corner in results})
    out += paragraph(
        f"The run with the devices has {' or '.join(str(count) for count in counts)} "
        "nodes more than the other, the internal nodes of the devices and the "
        "inverter outputs ENB and ENI, and these are not compared.")
    return "\n".join(out).rstrip("\n") + "\n"


def corners_argument(text):
    names = [name for name in text.split(",") if name]
    if not names or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct corners")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misbal.enable_load_report")
    parser.add_argument("run", help="folder holding full/, bare/ and their .time lines")
    parser.add_argument("--corners", type=corners_argument, required=True)
    parser.add_argument("--doc", required=True)
    args = parser.parse_args(argv)

    try:
        results, removed, runs = gather(args.run, args.corners)
        text = document(results, removed, runs, args.corners)
    except MeasureError as error:
        print(f"enable_load_report: {error}", file=sys.stderr)
        return 1

    Path(args.doc).write_text(text)
    for corner in results:
        print(f"{corner.name}: bias {millivolts(corner.shift)} mV at {corner.shift_node}, "
              f"load {femtofarads(corner.load)} fF at {corner.load_node}, {status(corner)}")
    print(f"written to {args.doc}")
    if not all(corner.met() for corner in results):
        print(f"enable_load_report: a limit ({SHIFT_LIMIT * 1e3:g} mV, "
              f"{LOAD_LIMIT * 1e15:g} fF) is exceeded", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
