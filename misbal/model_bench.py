# ---------------------------------------------------------------------------
# model_bench.py : block simulations for the error model
# ---------------------------------------------------------------------------
"""Command bench ``model``: ``python3 -m misbal.model_bench``.

The chain is simulated once for its operating points, node admittances
and B's DC level against a test current, the source network alone as S1
sees it, and every gain and noise device once as a unit finger at the
chain's own node voltages, the cascodes also on a grid of their three
terminals, and once more for the capacitances of their terminals about
the operating point. misbal.model builds the model from these records alone. The
chain's own two-tone at code 16 (the iip3 bench's deck) is the check of
the model's IIP2.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from misbal import model, post, spice
from misbal.measure import MeasureError, read_vectors, read_wrdata
from misbal.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlist"

# ---------------------------------------------------------------------------
# Analyses
# ---------------------------------------------------------------------------
# The rows' tones, products and check frequencies lie on this 5 MHz grid,
# and the model interpolates between its points elsewhere.
AC_START  = 10e6
AC_STOP   = 3e9
AC_POINTS = 599

NOISE_START  = 300e6
NOISE_STOP   = 1e9
NOISE_POINTS = 71

# offsets of the swept terminals from the operating point
X_SWEEP = (-0.25, 0.25, 0.0025)
Y_SWEEP = (-0.15, 0.15, 0.0025)

# The cascodes' gate, source and drain all move with the code and B's DC
# level, so they are swept on a grid of the three. Coarser steps keep the
# grid short, and the fit's wider window in the drain makes up for its
# coarser steps there.
GRID_X = (-0.30, 0.30, 0.005)
GRID_Y = (-0.15, 0.15, 0.005)
GRID_Z = (-0.25, 0.25, 0.0125)

# DC test current into B at code 16, which sets B's level against the
# current that M2N and M2P no longer share
B_TEST = (-2e-3, 2e-3, 1e-4)

CODES = (0, 16, 31)

# The chain's own two-tone at code 16 is the iip3 bench's deck, run as it is
TWO_TONE = ROOT / "bench" / "iip3.sp"
TWO_TONE_DECK = "model_two_tone.sp"
PINS = [f"vtrim{bit}" for bit in range(5)]

# ---------------------------------------------------------------------------
# Chain probes
# ---------------------------------------------------------------------------
NODES = {
    "vdd":  "v(vdd)",
    "rfin": "v(xdut.s1)",
    "g1":   "v(xdut.g1)",
    "a":    "v(xdut.a)",
    "b":    "v(xdut.b)",
    "m":    "v(xdut.m)",
    "g2n":  "v(xdut.g2n)",
    "g2p":  "v(xdut.g2p)",
    "vc":   "v(xdut.vc)",
    "vcp":  "v(xdut.vcp)",
    "vddp": "v(xdut.vddp)",
    "dn":   "v(xdut.xcore.dn)",
    "dp":   "v(xdut.xcore.dp)",
    "gp":   "v(xdut.xbuf.gp)",
    "gn":   "v(xdut.xbuf.gn)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "vnf":  "v(xdut.vnf)",
    "vbf":  "v(xdut.xinput.vbf)",
    "ns":   "v(xdut.xinput.ns)",
    "nsp":  "v(xdut.xbuf.nsp)",
    "nsn":  "v(xdut.xbuf.nsn)",
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# cell, instance, drain, gate, source and body nets, and the terminals that
# the sweep moves (x, y), None for a device that is not swept. The sinks'
# gates are still, and their sweeps are for the drain.
DEVICES = {
    "m1":   ("misbal_core",  "xm1",   "a",    "g1",  "rfin", "0",    ("s", "d")),
    "m1g":  ("misbal_core",  "xm1",   "a",    "g1",  "rfin", "0",    ("g", "s")),
    "m1gd": ("misbal_core",  "xm1",   "a",    "g1",  "rfin", "0",    ("g", "d")),
    "m2n":  ("misbal_core",  "xm2n",  "dn",   "g2n", "0",    "0",    ("g", "d")),
    "m2nc": ("misbal_core",  "xm2nc", "b",    "vc",  "dn",   "0",    ("g", "s")),
    "m2p":  ("misbal_core",  "xm2p",  "dp",   "g2p", "vddp", "vddp", ("g", "d")),
    "m2pc": ("misbal_core",  "xm2pc", "b",    "vcp", "dp",   "vddp", ("g", "s")),
    "fp":   ("misbal_buf",   "xfp",   "vdd",  "gp",  "outp", "0",    ("g", "s")),
    "fn":   ("misbal_buf",   "xfn",   "vdd",  "gn",  "outn", "0",    ("g", "s")),
    "sp":   ("misbal_buf",   "xsp",   "outp", "vnf", "nsp",  "0",    ("g", "d")),
    "sn":   ("misbal_buf",   "xsn",   "outn", "vnf", "nsn",  "0",    ("g", "d")),
    "sink": ("misbal_input", "xsink", "rfin", "vbf", "ns",   "0",    ("g", "d")),
}

# devices swept on the grid of gate, source and drain
GRID_DEVICES = ("m2nc", "m2pc")
GRID_TERMINALS = ("g", "s", "d")

# Terminals of each device whose charges the model takes, as the chain
# moves them. A terminal's charge is recorded only where its net is one of
# CHARGE_NETS.
CHARGE_AXES = {
    "m1":   ("s", "d", "g"),
    "m2n":  ("g", "d"),
    "m2p":  ("g", "d"),
    "m2nc": ("g", "s", "d"),
    "m2pc": ("g", "s", "d"),
    "fp":   ("g", "s"),
    "fn":   ("g", "s"),
    "sink": ("d",),
    "sp":   ("d",),
    "sn":   ("d",),
}
CHARGE_NETS = ("rfin", "a", "b", "outp", "outn", "dn", "dp",
               "g1", "g2n", "g2p", "gp", "gn", "vc", "vcp", "vddp", "vdd")

# Capacitances are read at the operating point and one step either side on
# each axis, at a frequency low enough to be quasi-static.
CHARGE_STEP      = 0.01
CHARGE_FREQUENCY = 100e6
CHARGE_AXIS_NAMES = "xyz"

# nodes outside the model's node equations, each with a test current
SIDE_NODES = {
    "g1":   "xdut.g1",
    "g2n":  "xdut.g2n",
    "g2p":  "xdut.g2p",
    "gp":   "xdut.xbuf.gp",
    "gn":   "xdut.xbuf.gn",
    "vc":   "xdut.vc",
    "vcp":  "xdut.vcp",
    "vddp": "xdut.vddp",
    "vdd":  "vdd",
}
SIDE_PROBES = ("v(xdut.s1)", "v(xdut.a)", "v(xdut.b)", "v(outp)", "v(outn)")

# devices whose mismatch the model draws, with the resistor units of R1 and R2
MATCHED = {
    "m2n":  ("misbal_core", "xm2n"),
    "m2r":  ("misbal_bias", "xm2r"),
    "m2rc": ("misbal_bias", "xm2rc"),
    "m2p":  ("misbal_core", "xm2p"),
    "m2pr": ("misbal_bias", "xm2pr"),
    "m2nc": ("misbal_core", "xm2nc"),
    "mcr":  ("misbal_bias", "xmcr"),
    "m2pc": ("misbal_core", "xm2pc"),
    "mpcr": ("misbal_bias", "xmpcr"),
}
# Each cascode gate string takes its current from a device whose gate is a
# replica's node, G2N or G2P at DC: (cell, instance, string node, gate net,
# pair gate)
FEEDS = {
    "vc":  ("misbal_bias", "xpvc",  "vc",  "d2p", "g2p"),
    "vcp": ("misbal_bias", "xnvcp", "vcp", "d2",  "g2n"),
}

# resistor units, each between the two nets named
R1_UNITS = ("misbal_core", "xr1", ("vdd", "a"))
R2_UNITS = ("misbal_core", "xr2", ("b", "m"))
MODELS_GLOBAL = "models_global.spice"


# ---------------------------------------------------------------------------
# Netlist instances
# ---------------------------------------------------------------------------

def element_lines(path):
    """The element lines of a SPICE file, continuations joined, comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def instances(cell):
    """{name: (nets, model, {parameter: value})} of a cell's X lines."""
    path = NETLISTS / f"{cell}.spice"
    lines = element_lines(path)
    found = {}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        found[fields[0].lower()] = (words[:-1], words[-1], values)
    if not found:
        raise SimulationError(f"no instances in {path}")
    return found


def instance(cell, name):
    found = instances(cell)
    if name not in found:
        raise SimulationError(f"no instance {name} in {cell}")
    return found[name]


def unit_count(cell, name):
    """Number of fingers (m) of an instance, 1 when m is not given."""
    return int(float(instance(cell, name)[2].get("m", "1")))


def unit_geometry(cell, name):
    """The instance's parameters without its multiplicity."""
    nets, device, values = instance(cell, name)
    kept = {key: value for key, value in values.items() if key not in ("m", "mult")}
    return device, kept


def resistor_units(cell, prefix, ends):
    """Geometry (w, l) of every resistor unit whose name starts with prefix.

    The model takes the units as one parallel bank, so a unit that does not
    run between the two nets of ends fails.
    """
    units = []
    for name, (nets, device, values) in instances(cell).items():
        if not name.startswith(prefix) or "res_" not in device:
            continue
        if sorted(net.lower() for net in nets[:2]) != sorted(ends):
            raise SimulationError(
                f"{name} in {cell} runs between {nets[0]} and {nets[1]}, not "
                f"{ends[0].upper()} and {ends[1].upper()}, and the model takes "
                f"{prefix[1:].upper()} as parallel units")
        units.append((float(values["w"]), float(values["l"])))
    if not units:
        raise SimulationError(f"no resistor {prefix}* in {cell}")
    return units


def feeds():
    """{cascode gate: pair gate} of FEEDS, checked against the schematic."""
    found = {}
    for gate, (cell, name, node, net, leader) in FEEDS.items():
        nets = [pin.lower() for pin in instance(cell, name)[0]]
        if nets[:2] != [node, net]:
            raise SimulationError(f"{name} in {cell} runs from {nets[1].upper()} into "
                                  f"{nets[0].upper()}, and the model takes it to feed "
                                  f"{node.upper()} from {net.upper()}")
        found[gate] = leader
    return found


# ---------------------------------------------------------------------------
# Source network
# ---------------------------------------------------------------------------
# Everything between the fixture's ideal source and the input network's end
# of the S1 strap is copied into the chain deck on its own, driven by the
# same source and ended in a 0 V source, so that the model takes the source
# as S1 sees it. The strap to the core's S1 (0.2 ohm, 15 pH) is left to the
# admittance measured at S1, because the input network hangs on its far end.
FIXTURE      = ROOT / "bench" / "fixture.sp"
SOURCE_NODE  = "xdut.s1i"
SOURCE_NET   = "src"
SOURCE_END   = "s1_source"
SOURCE_PROBE = "i(vnorton)"


def cell_body(cell):
    """(ports, element lines) of a cell of the project's netlists."""
    lines = element_lines(NETLISTS / f"{cell}.spice")
    ports, body, inside = None, [], False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1].lower() == cell:
            ports, inside = [net.lower() for net in fields[2:] if "=" not in net], True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            body.append(fields)
    if ports is None:
        raise SimulationError(f"no subckt {cell} in {NETLISTS / f'{cell}.spice'}")
    return ports, body


def flatten(lines, nets=None, prefix=""):
    """[(path, kind, nets, tail)] of every passive and kit instance below lines.

    kind is the element letter, or the model of an X line. Nets of cells
    are renamed to their flat names (xdut.s1), as ngspice names them.
    """
    nets = nets or {}

    def flat(net):
        net = net.lower()
        if net == "0":
            return "0"
        return nets.get(net, prefix + net)

    found = []
    for fields in lines:
        name = fields[0].lower()
        if name.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            terminals, cell = [flat(net) for net in words[:-1]], words[-1].lower()
            if (NETLISTS / f"{cell}.spice").exists():
                ports, body = cell_body(cell)
                if len(ports) != len(terminals):
                    raise SimulationError(f"{prefix}{name} gives {len(terminals)} nets to "
                                          f"{cell}, which has {len(ports)} ports")
                found += flatten(body, dict(zip(ports, terminals)), f"{prefix}{name}.")
            else:
                tail = [field for field in fields[1:] if "=" in field]
                found.append((prefix + name, cell, terminals, tail))
        elif name[0] in "rcl":
            found.append((prefix + name, name[0], [flat(net) for net in fields[1:3]],
                          fields[3:]))
    return found


def source_elements(end):
    """Elements that join the fixture's source to the net end (xdut.s1)."""
    fixture = [line.split() for line in element_lines(FIXTURE)
               if not line.lstrip().startswith(".")]
    elements = flatten(fixture)
    reached, kept = {SOURCE_NET}, []
    while True:
        grown = [element for element in elements
                 if element not in kept and reached & set(element[2])]
        if not grown:
            break
        kept += grown
        for element in grown:
            reached |= set(element[2]) - {"0", end}
    if not any(end in element[2] for element in kept):
        raise SimulationError(f"the fixture's source does not reach {end}")
    for path, kind, _, _ in kept:
        if "fet" in kind:
            raise SimulationError(f"{path} ({kind}) lies between the source and {end}, "
                                  "and its copy could not be biased")
    return kept


def source_block(end):
    """Lines of the source network's copy, ended at the node SOURCE_END."""
    def net(name):
        if name in ("0", SOURCE_NET):
            return name
        if name == end:
            return SOURCE_END
        return "source_" + name.replace(".", "_")

    lines = []
    for path, kind, nets, tail in source_elements(end):
        letter = path.split(".")[-1][0]
        element = f"{letter}source_{path.replace('.', '_')}"
        body = " ".join([net(name) for name in nets]
                        + ([kind] if letter == "x" else []) + tail)
        lines.append(f"{element} {body}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Matching constants
# ---------------------------------------------------------------------------

def kit_models(header):
    """Folder of the kit's combined models, from the header's includes."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, flags=re.I)
        if match and match.group(1).endswith(MODELS_GLOBAL):
            return Path(match.group(1)).parent
    raise SimulationError(f"{header} includes no {MODELS_GLOBAL}")


def matching_constants(folder):
    """{name: value} of the sw_mm_* parameters of the kit's global models."""
    path = Path(folder) / MODELS_GLOBAL
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    constants = {name.lower(): float(value) for name, value in
                 re.findall(r"\b(sw_mm_\w+)\s*=\s*\{?\s*([-+0-9.eE]+)", text)}
    if not constants:
        raise SimulationError(f"no matching constants in {path}")
    return constants


def mismatch_sigmas(header):
    """Vth sigma (V) of each matched device and the R1 and R2 sigmas (relative)."""
    constants = matching_constants(kit_models(header))
    sigmas = {}
    for key, (cell, name) in MATCHED.items():
        device, values = unit_geometry(cell, name)
        constant = constants.get(f"sw_mm_vth0_{device.lower()}")
        if constant is None:
            raise SimulationError(f"the kit gives no Vth matching constant for {device}")
        area = float(values["w"]) * float(values["l"]) * unit_count(cell, name)
        sigmas[key] = constant / np.sqrt(area)
    resistor = constants.get("sw_mm_sky130_fd_pr__res_high_po")
    if resistor is None:
        raise SimulationError("the kit gives no matching constant for res_high_po")
    for key, (cell, prefix, ends) in (("r1", R1_UNITS), ("r2", R2_UNITS)):
        units = resistor_units(cell, prefix, ends)
        # parallel units, each with its own draw
        per_unit = np.array([resistor / np.sqrt(w * l) for w, l in units])
        sigmas[key] = float(np.sqrt(np.sum(per_unit ** 2)) / len(units))
    return sigmas


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def pin_lines(code, vdd):
    return "\n".join(f"alter {pin} dc = {vdd * ((code >> bit) & 1):g}"
                     for bit, pin in enumerate(PINS))


def chain_deck(header, netlist, vdd):
    template = (ROOT / "bench" / "model_chain.sp").read_text()
    fields = {
        "header": header, "netlist": netlist, "root": ROOT,
        "op_vectors": " ".join(NODES.values()) + " i(vsup)",
        "points": AC_POINTS, "start": f"{AC_START:g}", "stop": f"{AC_STOP:g}",
        "noise_points": NOISE_POINTS, "noise_start": f"{NOISE_START:g}",
        "noise_stop": f"{NOISE_STOP:g}",
        "source_block": source_block(SOURCE_NODE),
        "source_end": SOURCE_END, "source_probe": SOURCE_PROBE,
        "b_start": f"{B_TEST[0]:g}", "b_stop": f"{B_TEST[1]:g}", "b_step": f"{B_TEST[2]:g}",
        "side_sources": "\n".join(f"iprs_{name} 0 {net} dc 0 ac 0" for name, net in SIDE_NODES.items()),
        "side_runs": "\n".join(side_run(name) for name in SIDE_NODES),
    }
    for code in CODES:
        fields[f"pins_code{code}"] = pin_lines(code, vdd)
    return template.format(**fields)


def side_run(name):
    source = f"@iprs_{name}[acmag]"
    return "\n".join([f"alter {source} = 1",
                      f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                      f"wrdata ac_side_{name}.data {' '.join(SIDE_PROBES)}",
                      "destroy all",
                      f"alter {source} = 0"])


def device_lines(key, voltages, swept=None):
    """Unit finger of one device, with its bias, sweep and noise output.

    swept names the terminals that the sources x, y and z move, by default
    the device's own pair.
    """
    cell, name, *nets, own = DEVICES[key]
    swept = own if swept is None else swept
    device, values = unit_geometry(cell, name)
    parameters = " ".join(f"{k}={v}" for k, v in values.items())
    terminals = dict(zip("dgsb", nets))
    moved = dict(zip(swept, "xyz")) if swept else {}

    lines = [f"* {key}, one finger of {name} in {cell}"]
    nodes = {}
    for terminal, net in terminals.items():
        if net == "0":
            nodes[terminal] = "0"
            continue
        node = f"{terminal}_{key}"
        nodes[terminal] = node
        level = voltages[net]
        if terminal in moved:
            lines.append(f"b{terminal}_{key} {node} 0 v = {level:.6f} + v({moved[terminal]})")
        else:
            lines.append(f"v{terminal}_{key} {node} 0 dc {level:.6f}")
    lines.append(f"vam_{key} {nodes['d']} dm_{key} 0")
    lines.append(f"x_{key} dm_{key} {nodes['g']} {nodes['s']} {nodes['b']} {device} {parameters}")
    lines.append(f"h_{key} no_{key} 0 vam_{key} 1")
    return "\n".join(lines), device


def device_deck(header, voltages):
    blocks, op_vectors, sweep_vectors, noise = [], [], [], []
    for key in DEVICES:
        lines, device = device_lines(key, voltages)
        blocks.append(lines)
        inner = f"@m.x_{key}.m{device.lower()}"
        op_vectors += [f"i(vam_{key})"] + [f"{inner}[{p}]" for p in ("gm", "gmbs", "gds")]
        if DEVICES[key][-1]:
            sweep_vectors.append(f"i(vam_{key})")
        noise += [f"noise v(no_{key}) vx lin {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot noise1",
                  f"wrdata noise_{key}.data onoise_spectrum",
                  "destroy all"]
    template = (ROOT / "bench" / "model_device.sp").read_text()
    return template.format(
        header=header, devices="\n\n".join(blocks),
        op_vectors=" ".join(op_vectors), sweep_vectors=" ".join(sweep_vectors),
        x_start=X_SWEEP[0], x_stop=X_SWEEP[1], x_step=X_SWEEP[2],
        y_start=Y_SWEEP[0], y_stop=Y_SWEEP[1], y_step=Y_SWEEP[2],
        noise_commands="\n".join(noise))


def charge_points():
    """Offsets (x, y, z) of the operating point and a step either side on each axis."""
    points = [(0.0, 0.0, 0.0)]
    for axis in range(len(CHARGE_AXIS_NAMES)):
        for sign in (1, -1):
            offset = [0.0, 0.0, 0.0]
            offset[axis] = sign * CHARGE_STEP
            points.append(tuple(offset))
    return points


def charge_terminals(key):
    """Terminals of a device whose charges are recorded, and their nets."""
    cell, name, *nets, _ = DEVICES[key]
    return [(terminal, net) for terminal, net in zip("dgsb", nets) if net in CHARGE_NETS]


def charge_lines(key, voltages):
    """Unit finger with an ammeter on each recorded terminal, its axes on x, y and z."""
    cell, name, *nets, _ = DEVICES[key]
    device, values = unit_geometry(cell, name)
    parameters = " ".join(f"{k}={v}" for k, v in values.items())
    moved = dict(zip(CHARGE_AXES[key], CHARGE_AXIS_NAMES))
    recorded = dict(charge_terminals(key))

    lines = [f"* {key}, one finger of {name} in {cell}"]
    pins = {}
    for terminal, net in zip("dgsb", nets):
        if net == "0":
            pins[terminal] = "0"
            continue
        node = f"q{terminal}_{key}"
        level = voltages[net]
        if terminal in moved:
            lines.append(f"b{terminal}_{key} {node} 0 v = {level:.6f} + v({moved[terminal]})")
        else:
            lines.append(f"v{terminal}_{key} {node} 0 dc {level:.6f}")
        if terminal in recorded:
            lines.append(f"vq{terminal}_{key} {node} p{terminal}_{key} 0")
            node = f"p{terminal}_{key}"
        pins[terminal] = node
    lines.append(f"x_{key} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {device} {parameters}")
    return "\n".join(lines)


def charge_deck(header, voltages):
    """Terminal currents of every charge device, each axis driven in turn at each point."""
    blocks = [charge_lines(key, voltages) for key in CHARGE_AXES]
    currents = " ".join(f"i(vq{terminal}_{key})" for key in CHARGE_AXES
                        for terminal, _ in charge_terminals(key))
    runs = []
    for index, point in enumerate(charge_points()):
        runs += [f"alter v{axis} dc = {offset:g}" for axis, offset in zip(CHARGE_AXIS_NAMES, point)]
        for driven in CHARGE_AXIS_NAMES:
            runs += [f"alter v{axis} acmag = {int(axis == driven)}" for axis in CHARGE_AXIS_NAMES]
            runs += [f"ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}",
                     f"wrdata charge_{index}_{driven}.data {currents}",
                     "destroy all"]
    template = (ROOT / "bench" / "model_charge.sp").read_text()
    return template.format(header=header, devices="\n\n".join(blocks), runs="\n".join(runs))


def grid_levels():
    start, stop, step = GRID_Z
    return [round(start + k * step, 6) for k in range(round((stop - start) / step) + 1)]


def grid_deck(header, voltages):
    """Cascodes swept in gate and source at each drain level of the grid."""
    blocks, currents = [], []
    for key in GRID_DEVICES:
        lines, _ = device_lines(key, voltages, GRID_TERMINALS)
        blocks.append(lines)
        currents.append(f"i(vam_{key})")
    sweeps = []
    for index, level in enumerate(grid_levels()):
        sweeps += [f"alter vz dc = {level:g}",
                   f"dc vx {GRID_X[0]} {GRID_X[1]} {GRID_X[2]} vy {GRID_Y[0]} {GRID_Y[1]} {GRID_Y[2]}",
                   f"wrdata grid_{index}.data v(x) v(y) v(z) {' '.join(currents)}",
                   "destroy all"]
    template = (ROOT / "bench" / "model_grid.sp").read_text()
    return template.format(header=header, devices="\n\n".join(blocks), sweeps="\n".join(sweeps))


def two_tone_deck(header, netlist):
    """The iip3 bench's deck with the run's header and cells, and its record's name."""
    title, *body = TWO_TONE.read_text().splitlines()
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"
    names = re.findall(r"^\s*wrdata\s+(\S+)", text, flags=re.M)
    if len(names) != 1:
        raise SimulationError(f"{TWO_TONE} writes {len(names)} records, expected one")
    return text.replace("$ROOT", str(ROOT)), names[0]


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def operating_point(path):
    """{node: volts} and the supply current from one chain operating point."""
    _, vectors = read_vectors(path)
    point = {}
    for key, probe in list(NODES.items()) + [("isup", "i(vsup)")]:
        if probe not in vectors:
            raise MeasureError(f"{path}: no {probe}")
        point[key] = float(np.real(vectors[probe][0]))
    return point


def ac_record(path, probes):
    frequency, vectors = read_vectors(path)
    missing = [probe for probe in probes if probe not in vectors]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return frequency, [np.asarray(vectors[probe], dtype=complex) for probe in probes]


def chain_records(folder):
    folder = Path(folder)
    points = {code: operating_point(folder / f"op_code{code}.data") for code in CODES}
    frequency, (outp, outn, drive) = ac_record(
        folder / "ac_source.data", ["v(outp)", "v(outn)", SOURCE_PROBE])
    grids = {"source": frequency}
    _, rfin_run = ac_record(folder / "ac_rfin.data", [
        "v(xdut.s1)", "v(xdut.g2n)", "v(xdut.g2p)", "v(xdut.xcore.dn)",
        "v(xdut.xcore.dp)", "v(xdut.vddp)", "v(xdut.b)", "v(xdut.g1)",
        "v(xdut.vc)", "v(xdut.vcp)", SOURCE_PROBE])
    grids["rfin"] = _
    _, a_run = ac_record(folder / "ac_a.data", ["v(xdut.a)", "v(xdut.xbuf.gp)", "v(outp)"])
    grids["a"] = _
    _, b_run = ac_record(folder / "ac_b.data", ["v(xdut.b)", "v(xdut.xbuf.gn)", "v(outn)"])
    grids["b"] = _
    _, (b_from_dn,) = ac_record(folder / "ac_dn.data", ["v(xdut.b)"])
    grids["dn"] = _
    _, (b_from_dp,) = ac_record(folder / "ac_dp.data", ["v(xdut.b)"])
    grids["dp"] = _
    _, (vddp,) = ac_record(folder / "ac_vddp.data", ["v(xdut.vddp)"])
    grids["vddp"] = _
    _, (z_outp,) = ac_record(folder / "ac_outp.data", ["v(outp)"])
    grids["outp"] = _
    _, (z_outn,) = ac_record(folder / "ac_outn.data", ["v(outn)"])
    grids["outn"] = _
    sides = {}
    for name in SIDE_NODES:
        grids[name], responses = ac_record(folder / f"ac_side_{name}.data", list(SIDE_PROBES))
        sides[name] = np.column_stack(responses)
    for name, grid in grids.items():
        if grid.shape != frequency.shape or np.max(np.abs(grid - frequency)) > 1.0:
            raise MeasureError(f"the {name} run has another frequency grid")
    noise_frequency, noise = read_vectors(folder / "noise.data")
    if "nf" not in noise:
        raise MeasureError(f"{folder / 'noise.data'}: no nf")
    b_test, (b_level, m_level) = b_records(folder / "dc_b.data")

    z_rf, v_g2n, v_g2p, v_dn, v_dp, v_vddp, v_b, v_g1, v_vc, v_vcp, i_source = rfin_run
    drive, admittance = norton(drive, i_source)
    z_a, v_gp, v_outp = a_run
    z_b, v_gn, v_outn = b_run
    return model.Chain(
        frequency=np.real(frequency),
        points=points,
        gain=2.0 * (outp - outn),
        source_drive=drive, source_admittance=admittance,
        z_rfin=z_rf, k_n=v_g2n / z_rf, k_p=v_g2p / z_rf, gate_1=v_g1 / z_rf,
        dn=v_dn / z_rf, dp=(v_dp - v_vddp) / z_rf, b=v_b / z_rf, vddp=v_vddp / z_rf,
        vc=v_vc / z_rf, vcp=(v_vcp - v_vddp) / z_rf,
        z_a=z_a, gate_p=v_gp / z_a, follower_p=v_outp / z_a,
        z_b=z_b, gate_n=v_gn / z_b, follower_n=v_outn / z_b,
        dn_to_b=b_from_dn / z_b, dp_to_b=b_from_dp / z_b,
        z_vddp=vddp, z_outp=z_outp, z_outn=z_outn,
        noise_frequency=np.real(noise_frequency), noise_figure=np.real(noise["nf"]),
        b_test=b_test, b_level=b_level, m_level=m_level, side_response=sides)


def b_records(path):
    """Test current into B and the levels of B and M, the current rising."""
    test, vectors = read_vectors(path)
    missing = [probe for probe in ("v(xdut.b)", "v(xdut.m)") if probe not in vectors]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    levels = [np.real(vectors[probe]) for probe in ("v(xdut.b)", "v(xdut.m)")]
    if not (test[0] < 0.0 < test[-1]):
        raise MeasureError(f"{path}: the test current does not span zero")
    if not np.all(np.diff(levels[0]) > 0):
        raise MeasureError(f"{path}: B does not rise with the current into it")
    return np.real(test), levels


def norton(short_current, driven_current):
    """(drive, admittance) of the source network from its two runs.

    short_current is the 0 V source's current with 1 V at the source, the
    Norton drive. driven_current is its current with 1 V on it and the
    source at 0 V, which leaves the 0 V source into the network.
    """
    return np.asarray(short_current, dtype=complex), -np.asarray(driven_current, dtype=complex)


def two_tone_intercepts(path):
    """Transistor IIP2 of each product, {"difference": dBm, "sum": dBm}.

    The record is read as the iip3 bench reads its own, with each product
    referred to the tone nearer to it.
    """
    t, (outp, outn) = read_wrdata(path, 2)
    return post.iip2_products(t, outp - outn)


def grid_records(folder, key):
    """The grid of one cascode, from the records of every drain level."""
    folder = Path(folder)
    probe = f"i(vam_{key})"
    x_axis = np.arange(round((GRID_X[1] - GRID_X[0]) / GRID_X[2]) + 1) * GRID_X[2] + GRID_X[0]
    y_axis = np.arange(round((GRID_Y[1] - GRID_Y[0]) / GRID_Y[2]) + 1) * GRID_Y[2] + GRID_Y[0]
    z_axis = np.array(grid_levels())
    current = np.full((z_axis.size, y_axis.size, x_axis.size), np.nan)
    for index, level in enumerate(z_axis):
        path = folder / f"grid_{index}.data"
        _, vectors = read_vectors(path, increasing=False)
        missing = [name for name in ("v(x)", "v(y)", "v(z)", probe) if name not in vectors]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)}")
        if np.max(np.abs(np.real(vectors["v(z)"]) - level)) > 1e-6:
            raise MeasureError(f"{path}: the drain is not at {level:g} V")
        columns = np.rint((np.real(vectors["v(x)"]) - GRID_X[0]) / GRID_X[2]).astype(int)
        rows = np.rint((np.real(vectors["v(y)"]) - GRID_Y[0]) / GRID_Y[2]).astype(int)
        if (columns.min() < 0 or columns.max() >= x_axis.size
                or rows.min() < 0 or rows.max() >= y_axis.size):
            raise MeasureError(f"{path}: a point off the grid")
        current[index, rows, columns] = np.real(vectors[probe])
    if np.isnan(current).any():
        raise MeasureError(f"the grid of {key} has missing points")
    return model.Grid(x=x_axis, y=y_axis, z=z_axis, current=current)


def charge_records(folder):
    """{device: model.Charge} from the capacitances at each point of the stencil."""
    folder = Path(folder)
    points = charge_points()
    omega = 2 * np.pi * CHARGE_FREQUENCY
    read = {}
    for index in range(len(points)):
        for axis in CHARGE_AXIS_NAMES:
            path = folder / f"charge_{index}_{axis}.data"
            frequency, vectors = read_vectors(path, increasing=False)
            if frequency.size != 1 or abs(np.real(frequency[0]) - CHARGE_FREQUENCY) > 1.0:
                raise MeasureError(f"{path}: not one point at {CHARGE_FREQUENCY:g} Hz")
            read[index, axis] = vectors
    charges = {}
    for key, axes in CHARGE_AXES.items():
        cell, name, *_ = DEVICES[key]
        terminals = charge_terminals(key)
        # capacitance[point, terminal, axis]
        capacitance = np.zeros((len(points), len(terminals), len(axes)))
        for index in range(len(points)):
            for row, (terminal, _) in enumerate(terminals):
                probe = f"i(vq{terminal}_{key})"
                for column, axis in enumerate(CHARGE_AXIS_NAMES[:len(axes)]):
                    vectors = read[index, axis]
                    if probe not in vectors:
                        raise MeasureError(f"charge_{index}_{axis}.data: no {probe}")
                    capacitance[index, row, column] = np.imag(vectors[probe][0]) / omega
        slope = np.zeros((len(terminals), len(axes), len(axes)))
        for moved in range(len(axes)):
            up, down = 1 + 2 * moved, 2 + 2 * moved
            slope[:, :, moved] = (capacitance[up] - capacitance[down]) / (2 * CHARGE_STEP)
        charges[key] = model.Charge(
            count=unit_count(cell, name), axes=axes,
            terminals=tuple(terminal for terminal, _ in terminals),
            nets=tuple(net for _, net in terminals),
            capacitance=capacitance[0], slope=slope)
    return charges


def device_records(folder):
    folder = Path(folder)
    _, op = read_vectors(folder / "device_op.data", increasing=False)
    _, sweep = read_vectors(folder / "device_sweep.data", increasing=False)
    for probe in ("v(x)", "v(y)"):
        if probe not in sweep:
            raise MeasureError(f"device sweep: no {probe}")
    devices = {}
    for key, (cell, name, *nets, swept) in DEVICES.items():
        device, _ = unit_geometry(cell, name)
        inner = f"@m.x_{key}.m{device.lower()}"
        probes = [f"i(vam_{key})"] + [f"{inner}[{p}]" for p in ("gm", "gmbs", "gds")]
        missing = [probe for probe in probes if probe not in op]
        if missing:
            raise MeasureError(f"device op: no {', '.join(missing)}")
        current, gm, gmbs, gds = (float(np.real(op[probe][0])) for probe in probes)
        fit = None
        if swept:
            probe = f"i(vam_{key})"
            if probe not in sweep:
                raise MeasureError(f"device sweep: no {probe}")
            fit = model.Sweep(x=np.real(sweep["v(x)"]), y=np.real(sweep["v(y)"]),
                              current=np.real(sweep[probe]))
        frequency, noise = read_vectors(folder / f"noise_{key}.data")
        if "onoise_spectrum" not in noise:
            raise MeasureError(f"noise_{key}.data: no onoise_spectrum")
        devices[key] = model.Device(
            count=unit_count(cell, name), current=current, gm=gm, gmbs=gmbs, gds=gds,
            sweep=fit, grid=grid_records(folder, key) if key in GRID_DEVICES else None,
            noise_frequency=np.real(frequency),
            noise_density=np.real(noise["onoise_spectrum"]) ** 2)
    return devices


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def simulate(folder, header, netlist, vdd):
    """Run the chain, device and two-tone decks, and return the two-tone record.

    The two-tone transient is the longest deck and needs nothing from the
    others, so it runs in its own ngspice beside them.
    """
    folder = Path(folder)
    deck, record = two_tone_deck(header, netlist)
    (folder / TWO_TONE_DECK).write_text(deck)
    with ThreadPoolExecutor(max_workers=1) as pool:
        two_tone = pool.submit(spice.run_ngspice, folder, TWO_TONE_DECK, record)
        simulate_blocks(folder, header, netlist, vdd)
        return two_tone.result()


def simulate_blocks(folder, header, netlist, vdd):
    """Run the chain deck, then the device, grid and charge decks at its operating point."""
    (folder / "model_chain.sp").write_text(chain_deck(header, netlist, vdd))
    spice.run_ngspice(folder, "model_chain.sp", "noise.data")
    points = operating_point(folder / "op_code16.data")
    (folder / "model_device.sp").write_text(device_deck(header, points))
    spice.run_ngspice(folder, "model_device.sp", f"noise_{list(DEVICES)[-1]}.data")
    (folder / "model_grid.sp").write_text(grid_deck(header, points))
    spice.run_ngspice(folder, "model_grid.sp", f"grid_{len(grid_levels()) - 1}.data")
    (folder / "model_charge.sp").write_text(charge_deck(header, points))
    spice.run_ngspice(folder, "model_charge.sp",
                      f"charge_{len(charge_points()) - 1}_{CHARGE_AXIS_NAMES[-1]}.data")


def header_temperature(header):
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.temp\s+(\S+)", line, flags=re.I)
        if match:
            return float(match.group(1))
    raise SimulationError(f"{header} sets no temperature")


def load(folder, header=None):
    """Model parameters from the records of one run folder."""
    folder = Path(folder)
    header = Path(header) if header else folder / "header.spice"
    return model.Parameters(
        chain=chain_records(folder), devices=device_records(folder),
        charges=charge_records(folder),
        temp=header_temperature(header),
        r2_over_r1=len(resistor_units(*R1_UNITS)) / len(resistor_units(*R2_UNITS)),
        sigmas=mismatch_sigmas(header), feeds=feeds())


def main():
    try:
        folder, header, netlist, vdd, _ = spice.signoff_environment()
    except SimulationError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2

    try:
        record = simulate(folder, header, netlist, vdd)
        parameters = load(folder, header)
        figures = model.figures(parameters)
        figures.update(model.iip2_against(figures, two_tone_intercepts(record)))
        model.write_curves(parameters, Path(folder) / "model_curves.data")
    except (OSError, SimulationError, MeasureError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
