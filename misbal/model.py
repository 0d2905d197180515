# ---------------------------------------------------------------------------
# model.py : error and noise model of misbal
# ---------------------------------------------------------------------------
"""Gain, noise figure, imbalance against code and IIP2 under mismatch.

The chain is three nodes and two followers. RFIN and A are joined by M1
(gate at AC ground), and B is driven from RFIN by the CS pair:

    (Ys + Yx + G1 + g1) vx - g1 va       = i_rf
    -(G1 + g1) vx       + (YA + g1) va   = i_a
    YB vb = i_b - Gm2 vx,   Gm2 = gmN kN hN + gmP kP hP / (1 + gmP ZP)
    out = FP va - FN vb

G1 = gm1 + gmb1, g1 = gds1. RFIN is the devices' node S1. Ys and i_rf are
the Norton admittance and drive of the source network (antenna, board
capacitor, pad and input inductor) seen from S1, Yx the rest of S1, YA and YB the nodes without M1, kN and kP the coupling
dividers, hN and hP the cascode transfers with their node poles, ZP the
impedance of M2P's rail and FP, FN the followers. With every capacitance
zero, gm1 + gmb1 = 1/RS and the paths balanced, the noise factor reduces to

    F = 1 + gamma / (gm2 RS) + RS / R1 + 1 / (gm2 R1)

plus the sink and follower terms.

Second-order products come from fourth-order local fits of each device's
DC sweeps at its swings, with M1's gate and each cascode's drain moved as
the chain's records move them. The pair's and cascodes' products reach B
through the measured transfer of a current injected at DN or DP. The CG
sink's and the follower sinks' products come from sweeps of their drains.

Each device's terminal charges are nonlinear as well (junctions, overlaps
and the channel), and at f1 + f2 their currents are as large as the drain
currents' residue. Each terminal's capacitance to every moving terminal is
read at the operating point and one step either side, and its slopes give
the second-order charge, whose current j omega Q2 is drawn from the
terminal's net. A net outside the node equations (a gate, a cascode gate
or a rail) is taken through the chain's response to a test current there.

A mismatch draw sets M2N's and M2P's currents apart. The difference flows
through R2 and the hold follower at M, and a DC test current into B gives
the level that B takes for it. The replicas' gate nodes also feed the
cascode gate strings, so VC and VCP move with them as they move with the
code. The pair devices and the cascodes, which are swept on a grid of
gate, source and drain, are then taken where each cascode node settles.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from misbal.trim import TrimError, search

# Fixture
RS      = 50.0
T0      = 290.0
BOLTZMANN = 1.380649e-23

# Tones of the IIP3 row
TONE_LOW  = 900e6
TONE_HIGH = 1000e6
TRIM_FREQ = 1e9

# IIP2 under mismatch
DRAWS = 200
MEET  = 190
SEED  = 1           # the model's own draws, the same at every corner

# Local fits of the DC sweeps
FIT_X      = 0.02       # half width in the swept gate (or source) voltage, V
FIT_Y      = 0.02       # half width in the swept drain (or source) voltage, V
FIT_Z      = 0.0375     # half width in the third offset of a cascode's grid, V
FIT_DEGREE = 4
FIT_POINTS = 30

# Newton steps that bring a cascode to its pair device's current
SOLVE_STEPS     = 4
SOLVE_TOLERANCE = 1e-4      # of the device's current

GAIN_CHECKS = (400e6, 915e6)


class ModelError(ValueError):
    """A block record is missing, inconsistent or out of the model's range."""


class RangeError(ModelError):
    """An operating point lies beyond the device sweeps or B's test currents."""


# ---------------------------------------------------------------------------
# Block records
# ---------------------------------------------------------------------------

@dataclass
class Sweep:
    """Drain current of one finger against two terminal offsets."""
    x: np.ndarray
    y: np.ndarray
    current: np.ndarray


@dataclass
class Grid:
    """Drain current of one finger on a regular grid of three terminal offsets."""
    x: np.ndarray
    y: np.ndarray
    z: np.ndarray
    current: np.ndarray                  # indexed [z, y, x]


@dataclass
class Device:
    """One instance: its finger count, one finger's operating point and noise."""
    count: int
    current: float
    gm: float
    gmbs: float
    gds: float
    sweep: Sweep = None
    grid: Grid = None                    # cascodes, gate, source and drain
    noise_frequency: np.ndarray = None
    noise_density: np.ndarray = None     # A^2/Hz of one finger's drain current


@dataclass
class Chain:
    """Records of the chain at code 16, and its operating points by code."""
    frequency: np.ndarray
    points: dict
    gain: np.ndarray                     # transistors, differential over vs/2
    source_drive: np.ndarray             # current into a short at S1 per volt of vs
    source_admittance: np.ndarray        # source network seen from S1
    z_rfin: np.ndarray
    k_n: np.ndarray                      # vG2N / vRFIN, and so on
    k_p: np.ndarray
    gate_1: np.ndarray
    dn: np.ndarray
    dp: np.ndarray                       # from VDDP
    b: np.ndarray
    vddp: np.ndarray
    vc: np.ndarray
    vcp: np.ndarray                      # from VDDP
    z_a: np.ndarray
    gate_p: np.ndarray
    follower_p: np.ndarray
    z_b: np.ndarray
    gate_n: np.ndarray
    follower_n: np.ndarray
    dn_to_b: np.ndarray                  # current at B per current into DN
    dp_to_b: np.ndarray
    z_vddp: np.ndarray
    z_outp: np.ndarray
    z_outn: np.ndarray
    noise_frequency: np.ndarray
    noise_figure: np.ndarray             # transistors, dB
    b_test: np.ndarray                   # DC current into B, code 16
    b_level: np.ndarray                  # B and M at each test current
    m_level: np.ndarray
    side_response: dict = None           # side node: S1, A, B, OUTP, OUTN per current into it


@dataclass
class Charge:
    """Terminal capacitances of one finger against the terminals that move.

    capacitance[t, i] is dQt/dVi at the operating point for terminal t and
    axis i, and slope[t, i, j] is its derivative in Vj.
    """
    count: int
    axes: tuple                          # moving terminals, "g", "d" or "s"
    terminals: tuple                     # terminals whose charge is recorded
    nets: tuple                          # the net of each recorded terminal
    capacitance: np.ndarray
    slope: np.ndarray


@dataclass
class Parameters:
    chain: Chain
    devices: dict
    temp: float
    r2_over_r1: float
    sigmas: dict = field(default_factory=dict)
    feeds: dict = field(default_factory=dict)   # cascode gate: pair gate setting its current
    charges: dict = field(default_factory=dict)  # device: Charge
    cache: dict = field(default_factory=dict, repr=False, compare=False)


@dataclass
class Terms:
    """Small-signal and second-order coefficients of a whole device.

    Current into the drain = gx x + gy y + a20 x^2 + a11 x y + a02 y^2, for
    offsets x and y of the two swept terminals.
    """
    gx: float
    gy: float
    a20: float
    a11: float
    a02: float
    current: float = 0.0


# ---------------------------------------------------------------------------
# Device fits
# ---------------------------------------------------------------------------

def local_terms(sweep, count, x0=0.0, y0=0.0):
    """Terms of count fingers at (x0, y0) from a quartic fit of the nearby sweep.

    On a window symmetric about (x0, y0) the odd terms do not bias the
    second-order ones, but the fourth-order terms do. A cubic fit is
    therefore no better than a quadratic one there, and it missed the
    followers' product, a small residue of large terms, by a factor of four.
    """
    dx = sweep.x - x0
    dy = sweep.y - y0
    near = (np.abs(dx) <= FIT_X + 1e-9) & (np.abs(dy) <= FIT_Y + 1e-9)
    if np.count_nonzero(near) < FIT_POINTS:
        raise RangeError(f"({x0:.3f}, {y0:.3f}) V lies outside the device sweep")
    dx, dy, current = dx[near], dy[near], sweep.current[near]
    powers = [(i, total - i) for total in range(FIT_DEGREE + 1) for i in range(total, -1, -1)]
    basis = np.column_stack([dx ** i * dy ** j for i, j in powers])
    c = dict(zip(powers, np.linalg.lstsq(basis, current, rcond=None)[0]))
    return Terms(gx=count * c[1, 0], gy=count * c[0, 1], a20=count * c[2, 0],
                 a11=count * c[1, 1], a02=count * c[0, 2], current=count * c[0, 0])


def grid_terms(grid, count, x0, y0, z0):
    """Terms of count fingers at (x0, y0, z0) from a quartic fit of the nearby grid.

    Returns the terms in (x, y), (y, z) and (x, z), each with the current.
    """
    picked = []
    for axis, centre, half in ((grid.x, x0, FIT_X), (grid.y, y0, FIT_Y), (grid.z, z0, FIT_Z)):
        if not axis[0] - 1e-9 <= centre - half <= centre + half <= axis[-1] + 1e-9:
            raise RangeError(f"({x0:.3f}, {y0:.3f}, {z0:.3f}) V lies outside the device grid")
        picked.append(np.nonzero(np.abs(axis - centre) <= half + 1e-9)[0])
    ix, iy, iz = picked
    if min(len(ix), len(iy), len(iz)) <= FIT_DEGREE:
        raise ModelError("the device grid is too coarse for its fit")
    current = grid.current[np.ix_(iz, iy, ix)]
    powers = [(i, j, total - i - j) for total in range(FIT_DEGREE + 1)
              for i in range(total, -1, -1) for j in range(total - i, -1, -1)]
    exponents = np.arange(FIT_DEGREE + 1)
    px, py, pz = ((axis[index] - centre)[:, None] ** exponents for axis, index, centre in
                  ((grid.x, ix, x0), (grid.y, iy, y0), (grid.z, iz, z0)))
    basis = np.column_stack([(pz[:, None, None, k] * py[None, :, None, j]
                              * px[None, None, :, i]).ravel() for i, j, k in powers])
    c = dict(zip(powers, count * np.linalg.lstsq(basis, current.ravel(), rcond=None)[0]))
    current = c[0, 0, 0]
    return (Terms(gx=c[1, 0, 0], gy=c[0, 1, 0], a20=c[2, 0, 0], a11=c[1, 1, 0], a02=c[0, 2, 0],
                  current=current),
            Terms(gx=c[0, 1, 0], gy=c[0, 0, 1], a20=c[0, 2, 0], a11=c[0, 1, 1], a02=c[0, 0, 2],
                  current=current),
            Terms(gx=c[1, 0, 0], gy=c[0, 0, 1], a20=c[2, 0, 0], a11=c[1, 0, 1], a02=c[0, 0, 2],
                  current=current))


def second_order(terms, first, second, kind):
    """Second-order drain current at f1 + f2 ("sum") or f2 - f1 ("difference").

    first and second are the (x, y) phasors at f1 and f2. For x = Re(X e^jwt)
    the product x1 x2 holds X1 X2 at the sum and X2 conj(X1) at the difference.
    """
    (x1, y1), (x2, y2) = first, second
    if kind == "sum":
        xx, xy, yy = x1 * x2, (x1 * y2 + x2 * y1) / 2, y1 * y2
    elif kind == "difference":
        xx = x2 * np.conj(x1)
        xy = (x2 * np.conj(y1) + y2 * np.conj(x1)) / 2
        yy = y2 * np.conj(y1)
    else:
        raise ModelError(f"unknown product {kind!r}")
    return terms.a20 * xx + terms.a11 * xy + terms.a02 * yy


def charge_form(charge, row):
    """Quadratic form B of one recorded terminal's charge, Q2 = sum B[i, j] v_i v_j.

    A diagonal entry is half the slope of the terminal's capacitance to
    that axis, and an entry off it a quarter of the two cross slopes, which
    are equal for a charge. The form is of the whole device.
    """
    slope = np.asarray(charge.slope[row], dtype=float)
    if slope.shape != (len(charge.axes), len(charge.axes)):
        raise ModelError(f"charge slopes of shape {slope.shape} for axes {charge.axes}")
    return charge.count * (slope + slope.T) / 4.0


def charge_product(form, first, second, kind):
    """Second-order charge at f1 + f2 ("sum") or f2 - f1 ("difference").

    first and second are the axes' phasors at f1 and f2, and the products
    pair them as second_order does.
    """
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    if first.shape != second.shape or form.shape != (first.size, first.size):
        raise ModelError("charge form and swings of different sizes")
    if kind == "sum":
        return complex(first @ form @ second)
    if kind == "difference":
        return complex(np.conj(first) @ form @ second)
    raise ModelError(f"unknown product {kind!r}")


# ---------------------------------------------------------------------------
# State of the chain at one code and mismatch draw
# ---------------------------------------------------------------------------

@dataclass
class State:
    m1: Terms
    m1_gate: Terms          # gate and source
    m1_gate_drain: Terms    # gate and drain
    m2n: Terms
    m2p: Terms
    m2nc: Terms
    m2pc: Terms
    m2nc_drain: Terms       # source and drain
    m2nc_gate_drain: Terms
    m2pc_drain: Terms
    m2pc_gate_drain: Terms
    nominal_n: Terms        # M2N and M2P at code 16 without mismatch
    nominal_p: Terms
    fp: Terms
    fn: Terms
    sink: Terms
    sp: Terms
    sn: Terms
    r1: float
    r2: float
    r1_error: float = 0.0
    r2_error: float = 0.0
    b: float = 0.0          # DC offsets of B, DN and DP from code 16, DP from VDDP
    dn: float = 0.0
    dp: float = 0.0


def level_fit(points, node):
    """Quadratic of a node voltage through the operating points at codes 0, 16 and 31."""
    codes = sorted(points)
    if len(codes) != 3:
        raise ModelError(f"operating points at codes {codes}, expected three")
    return np.polyfit(codes, [points[c][node] for c in codes], 2)


def node_level(points, node, code):
    """Node voltage at code."""
    return float(np.polyval(level_fit(points, node), code))


# nodes that the P devices see from VDDP
FROM_VDDP = ("g2p", "dp", "vcp")


def node_slope(points, node, code):
    """Slope against code of node_level."""
    return float(np.polyval(np.polyder(level_fit(points, node)), code))


def tracking(points, follower, leader, code):
    """Change of a cascode gate per volt of the pair gate that feeds its string.

    Both move with the code alone, so the ratio of their slopes holds for a
    draw that moves only the pair gate's node.
    """
    def slope(node):
        value = node_slope(points, node, code)
        return value - node_slope(points, "vddp", code) if node in FROM_VDDP else value
    leading = slope(leader)
    if abs(leading) < 1e-6:
        raise ModelError(f"{leader.upper()} does not move with the code")
    return slope(follower) / leading


def b_shift(chain, injected, r2_error=0.0, r2_level=0.0):
    """Shift of B's DC level for a current injected into B (A), from the test records.

    r2_level is B less M before the shift. An error of R2 scales the drop
    across it, which the test current sees at its nominal value.
    """
    test = chain.b_test
    if not test[0] <= injected <= test[-1]:
        raise RangeError(f"{injected * 1e6:.0f} uA into B lies outside the test currents")
    b = np.interp(injected, test, chain.b_level) - np.interp(0.0, test, chain.b_level)
    m = np.interp(injected, test, chain.m_level) - np.interp(0.0, test, chain.m_level)
    return float(b + r2_error * (r2_level + b - m))


def cascode_node(pair, gate, cascode, cascode_gate, drain, start, base):
    """Cascode node offset at which the cascode carries the pair device's current.

    The pair device has its gate offset gate and its drain on the node. The
    cascode has its gate at cascode_gate and its drain at drain. base is the
    pair's and the cascode's current without the draw, so the node returns
    to its level when nothing is moved. Returns the node and the terms of
    the pair device and of the cascode (as grid_terms) there.
    """
    node = start
    for _ in range(SOLVE_STEPS):
        lower = local_terms(pair.sweep, pair.count, gate, node)
        upper = grid_terms(cascode.grid, cascode.count, cascode_gate, node, drain)
        error = (upper[0].current - base[1]) - (lower.current - base[0])
        if abs(error) <= SOLVE_TOLERANCE * abs(base[0]):
            return node, lower, upper
        node -= error / (upper[0].gy - lower.gy)
    raise ModelError("the cascode node does not settle")


def state(parameters, code=16, draw=None):
    """Device terms at code, shifted by a mismatch draw {"n": V, "p": V, ...}.

    The draw's gate offsets change the pair's currents. What M2N and M2P no
    longer share flows through R2 into M and moves B by the test records at
    B. Each cascode node then settles where its cascode carries its pair
    device's current, and every device of the stack is taken there.
    """
    draw = draw or {}
    devices = parameters.devices
    chain = parameters.chain
    points = chain.points
    m2n, m2p = devices["m2n"], devices["m2p"]
    m2nc, m2pc = devices["m2nc"], devices["m2pc"]
    for gate in ("vc", "vcp"):
        if gate not in parameters.feeds:
            raise ModelError(f"no record of what feeds {gate.upper()}")

    # Levels of the code without the draw, P devices from VDDP. They depend
    # on the code alone and are kept.
    key = ("levels", code)
    if key not in parameters.cache:
        def level(node):
            value = node_level(points, node, code) - points[16][node]
            if node in FROM_VDDP:
                value -= node_level(points, "vddp", code) - points[16]["vddp"]
            return value
        at_code = {node: level(node) for node in
                   ("g2n", "g2p", "dn", "dp", "vc", "vcp", "b", "m", "vddp")}
        at_code["b_p"] = at_code["b"] - at_code["vddp"]
        at_code["track_n"] = tracking(points, "vc", parameters.feeds["vc"], code)
        at_code["track_p"] = tracking(points, "vcp", parameters.feeds["vcp"], code)
        at_code["base_n"] = (
            local_terms(m2n.sweep, m2n.count, at_code["g2n"], at_code["dn"]).current,
            grid_terms(m2nc.grid, m2nc.count, at_code["vc"], at_code["dn"],
                       at_code["b"])[0].current)
        at_code["base_p"] = (
            local_terms(m2p.sweep, m2p.count, at_code["g2p"], at_code["dp"]).current,
            grid_terms(m2pc.grid, m2pc.count, at_code["vcp"], at_code["dp"],
                       at_code["b_p"])[0].current)
        parameters.cache[key] = at_code
    at_code = parameters.cache[key]

    # gate offsets of the draw, a positive one raising the current, and the
    # cascode gates, whose strings take their currents from a pair gate's
    # node that the draw moves
    n_gate = at_code["g2n"] + draw.get("n", 0.0)
    p_gate = at_code["g2p"] - draw.get("p", 0.0)
    n_cascode = at_code["vc"] + draw.get("dn", 0.0) \
        + at_code["track_n"] * draw.get(parameters.feeds["vc"], 0.0)
    p_cascode = at_code["vcp"] + draw.get("dp", 0.0) \
        + at_code["track_p"] * draw.get(parameters.feeds["vcp"], 0.0)

    # current that the draw adds into B at the code's drain levels
    injected = -(local_terms(m2n.sweep, m2n.count, n_gate, at_code["dn"]).current
                 - at_code["base_n"][0]
                 + local_terms(m2p.sweep, m2p.count, p_gate, at_code["dp"]).current
                 - at_code["base_p"][0])
    r2_level = points[16]["b"] - points[16]["m"] + at_code["b"] - at_code["m"]
    b = at_code["b"] + b_shift(chain, injected, draw.get("r2", 0.0), r2_level)

    # cascode nodes, starting from the move of the cascode gate
    dn, m2n_terms, m2nc_terms = cascode_node(
        m2n, n_gate, m2nc, n_cascode, b, at_code["dn"] + n_cascode - at_code["vc"],
        at_code["base_n"])
    dp, m2p_terms, m2pc_terms = cascode_node(
        m2p, p_gate, m2pc, p_cascode, b - at_code["vddp"],
        at_code["dp"] + p_cascode - at_code["vcp"], at_code["base_p"])

    if "fixed" not in parameters.cache:
        parameters.cache["fixed"] = {
            key: local_terms(devices[key].sweep, devices[key].count)
            for key in ("m1", "m1g", "m1gd", "m2n", "m2p", "fp", "fn", "sink", "sp", "sn")}
    fixed = parameters.cache["fixed"]

    m1_current = devices["m1"].count * devices["m1"].current
    if m1_current <= 0:
        raise ModelError("M1 carries no current")
    r1 = (points[16]["vdd"] - points[16]["a"]) / m1_current
    return State(m1=fixed["m1"], m1_gate=fixed["m1g"], m1_gate_drain=fixed["m1gd"],
                 m2n=m2n_terms, m2p=m2p_terms, m2nc=m2nc_terms[0], m2pc=m2pc_terms[0],
                 m2nc_drain=m2nc_terms[1], m2nc_gate_drain=m2nc_terms[2],
                 m2pc_drain=m2pc_terms[1], m2pc_gate_drain=m2pc_terms[2],
                 nominal_n=fixed["m2n"], nominal_p=fixed["m2p"],
                 fp=fixed["fp"], fn=fixed["fn"],
                 sink=fixed["sink"], sp=fixed["sp"], sn=fixed["sn"],
                 r1=r1, r2=r1 * parameters.r2_over_r1,
                 r1_error=draw.get("r1", 0.0), r2_error=draw.get("r2", 0.0),
                 b=b, dn=dn, dp=dp)


# ---------------------------------------------------------------------------
# Node equations
# ---------------------------------------------------------------------------

def at(chain, values, frequency):
    """A chain record at frequency, linear between grid points."""
    grid = chain.frequency
    if not grid[0] - 1.0 <= frequency <= grid[-1] + 1.0:
        raise ModelError(f"{frequency:.4g} Hz lies outside the chain records")
    return complex(np.interp(frequency, grid, np.real(values))
                   + 1j * np.interp(frequency, grid, np.imag(values)))


@dataclass
class Network:
    """Every admittance and transfer of the node equations at one frequency."""
    ys: complex
    drive: complex          # Norton current at S1 per volt of source
    yx: complex
    ya: complex
    yb: complex
    g1: complex
    gds1: float
    gm2: complex
    k_n: complex
    k_p: complex
    h_n: complex
    h_p: complex
    dn_to_b: complex        # current at B per current into DN
    dp_to_b: complex
    gate_1: complex         # vG1 / vRFIN
    vddp_swing: complex     # vVDDP / vRFIN
    vc: complex             # vVC / vRFIN
    vcp: complex            # vVCP - vVDDP over vRFIN
    dn: complex             # vDN / vRFIN
    dp: complex             # vDP - vVDDP over vRFIN
    drain_n: complex        # vDN / vG2N at code 16
    drain_p: complex        # vSD / vSG of M2P at code 16
    rail: complex           # 1 / (1 + gmP ZP)
    follower_p: complex
    follower_n: complex
    gate_p: complex
    gate_n: complex
    z_outp: complex
    z_outn: complex
    z_vddp: complex


def halves(parameters, s, frequency):
    """Cascode transfers hN and hP and the drain swings of M2N and M2P.

    The pair's whole transconductance at code 16 is B's swing times B's
    admittance in the chain's RFIN run. It is shared between the halves as
    each cascode's own equation gives it, with the measured swing of the
    cascode's gate (VC and VCP move by a tenth to a quarter of RFIN).
    """
    chain = parameters.chain
    b = at(chain, chain.b, frequency)
    total = -b / at(chain, chain.z_b, frequency)
    currents = []
    for cascode, output, drain, gate in ((s.m2nc, s.m2nc_drain, chain.dn, chain.vc),
                                         (s.m2pc, s.m2pc_drain, chain.dp, chain.vcp)):
        currents.append(cascode.gx * at(chain, gate, frequency)
                        + cascode.gy * at(chain, drain, frequency) + output.gy * b)
    share = currents[0] / (currents[0] + currents[1])
    drive_n = s.nominal_n.gx * at(chain, chain.k_n, frequency)
    drive_p = s.nominal_p.gx * (at(chain, chain.k_p, frequency) - at(chain, chain.vddp, frequency))
    return (total * share / drive_n, total * (1 - share) / drive_p,
            at(chain, chain.dn, frequency) / at(chain, chain.k_n, frequency),
            at(chain, chain.dp, frequency)
            / (at(chain, chain.k_p, frequency) - at(chain, chain.vddp, frequency)))


def network(parameters, s, frequency):
    chain = parameters.chain
    devices = parameters.devices
    ys = at(chain, chain.source_admittance, frequency)

    # M1 at its operating point, which the trim does not move. Its gate
    # follows RFIN by a few percent through Cgs into the bypass.
    m1 = devices["m1"]
    gate = at(chain, chain.gate_1, frequency)
    gds1 = s.m1.gy
    g1 = -s.m1.gx - gds1 - m1.count * m1.gm * gate

    # A and RFIN without M1. The measured admittances hold M1, so it is taken
    # out by a few passes of its two terms.
    y_rf = 1.0 / at(chain, chain.z_rfin, frequency) - ys
    y_aa = 1.0 / at(chain, chain.z_a, frequency)
    ya, yx = y_aa, y_rf - g1
    for _ in range(8):
        yx = y_rf - (g1 + gds1) * ya / (ya + gds1)
        ya = y_aa - gds1 * (ys + yx) / (ys + yx + g1 + gds1)
    ya += (1.0 / (1.0 + s.r1_error) - 1.0) / s.r1
    yb = 1.0 / at(chain, chain.z_b, frequency) + (1.0 / (1.0 + s.r2_error) - 1.0) / s.r2

    # the two halves of the pair
    k_n = at(chain, chain.k_n, frequency)
    k_p = at(chain, chain.k_p, frequency)
    z_vddp = at(chain, chain.z_vddp, frequency)
    rail = 1.0 / (1.0 + s.m2p.gx * z_vddp)
    h_n, h_p, drain_n, drain_p = halves(parameters, s, frequency)
    gm2 = s.m2n.gx * k_n * h_n + s.m2p.gx * k_p * rail * h_p

    return Network(ys=ys, drive=at(chain, chain.source_drive, frequency), yx=yx, ya=ya, yb=yb, g1=g1, gds1=gds1, gm2=gm2,
                   k_n=k_n, k_p=k_p, h_n=h_n, h_p=h_p,
                   dn_to_b=at(chain, chain.dn_to_b, frequency),
                   dp_to_b=at(chain, chain.dp_to_b, frequency),
                   gate_1=gate, vddp_swing=at(chain, chain.vddp, frequency),
                   vc=at(chain, chain.vc, frequency),
                   vcp=at(chain, chain.vcp, frequency), dn=at(chain, chain.dn, frequency),
                   dp=at(chain, chain.dp, frequency), drain_n=drain_n,
                   drain_p=drain_p, rail=rail,
                   follower_p=at(chain, chain.follower_p, frequency),
                   follower_n=at(chain, chain.follower_n, frequency),
                   gate_p=at(chain, chain.gate_p, frequency),
                   gate_n=at(chain, chain.gate_n, frequency),
                   z_outp=at(chain, chain.z_outp, frequency),
                   z_outn=at(chain, chain.z_outn, frequency),
                   z_vddp=z_vddp)


@dataclass
class Nodes:
    x: complex
    a: complex
    b: complex
    outp: complex
    outn: complex

    @property
    def out(self):
        return self.outp - self.outn


def solve(n, i_rf=0.0, i_a=0.0, i_b=0.0, i_outp=0.0, i_outn=0.0):
    """Node voltages for currents injected into RFIN, A, B and the outputs."""
    matrix = np.array([[n.ys + n.yx + n.g1 + n.gds1, -n.gds1],
                       [-(n.g1 + n.gds1), n.ya + n.gds1]], dtype=complex)
    x, a = np.linalg.solve(matrix, np.array([i_rf, i_a], dtype=complex))
    b = (i_b - n.gm2 * x) / n.yb
    outp = n.follower_p * a + n.z_outp * i_outp
    outn = n.follower_n * b + n.z_outn * i_outn
    return Nodes(x=complex(x), a=complex(a), b=complex(b),
                 outp=complex(outp), outn=complex(outn))


def signal(n):
    """Nodes for 1 V at the source."""
    return solve(n, i_rf=n.drive)


def gain_db(parameters, s, frequency):
    """Differential output over vs/2."""
    return 20.0 * math.log10(abs(2.0 * signal(network(parameters, s, frequency)).out))


def imbalance_db(parameters, s, frequency=TRIM_FREQ):
    """20 log(|OUTP| / |OUTN|) for the trim tone."""
    nodes = signal(network(parameters, s, frequency))
    return 20.0 * math.log10(abs(nodes.outp) / abs(nodes.outn))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def density(device, frequency):
    """Drain current noise of the whole device, A^2/Hz."""
    if device.noise_frequency is None:
        raise ModelError("a device without its noise record")
    grid = device.noise_frequency
    if not grid[0] - 1.0 <= frequency <= grid[-1] + 1.0:
        raise ModelError(f"{frequency:.4g} Hz lies outside the device noise records")
    return device.count * float(np.interp(frequency, grid, device.noise_density))


# source node of each degenerated sink in the chain's operating point
DEGENERATED = {"sink": "ns", "sp": "nsp", "sn": "nsn"}


def sink_loop(parameters, key="sink"):
    """One finger's share of a sink's degeneration, and its loop gain."""
    sink = parameters.devices[key]
    points = parameters.chain.points[16]
    total = sink.count * sink.current
    if total <= 0:
        raise ModelError(f"the sink {key} carries no current")
    degeneration = points[DEGENERATED[key]] / total * sink.count
    return degeneration, (sink.gm + sink.gmbs) * degeneration


def sink_density(parameters, frequency, key="sink"):
    """A sink's drain current noise under its source degeneration."""
    sink = parameters.devices[key]
    degeneration, loop = sink_loop(parameters, key)
    kt = BOLTZMANN * (parameters.temp + 273.15)
    unit = (density(sink, frequency) / sink.count) / (1 + loop) ** 2 \
        + 4 * kt / degeneration * (loop / (1 + loop)) ** 2
    return sink.count * unit


def source_loss_density(n, temp):
    """Current noise at S1 of the source network's own losses, A^2/Hz.

    At one temperature the network's whole Norton noise is 4kT Re(Ys), and
    RS gives 4kT RS |drive|^2 of it. The rest is the pad's and the
    inductor's, at the circuit temperature.
    """
    kt = BOLTZMANN * (temp + 273.15)
    loss = n.ys.real - RS * abs(n.drive) ** 2
    if loss < -1e-3 * abs(n.ys):
        raise ModelError("the source network gives more power than RS delivers")
    return 4 * kt * max(loss, 0.0)


def excess(n, psd, nodes):
    """Share of the noise factor of a source of psd (A^2/Hz) whose unit current gives nodes."""
    source = abs(signal(n).out) ** 2 * 4 * BOLTZMANN * T0 * RS
    return psd * abs(nodes.out) ** 2 / source


def noise_terms(parameters, frequency, s=None):
    """Excess noise factor of each part at frequency, code 16."""
    s = s or state(parameters)
    n = network(parameters, s, frequency)
    devices = parameters.devices
    kt = BOLTZMANN * (parameters.temp + 273.15)

    def share(psd, nodes):
        return excess(n, psd, nodes)

    m2_b = -1.0      # current drawn from B
    return {
        "M2N":       share(density(devices["m2n"], frequency), solve(n, i_b=m2_b * n.dn_to_b)),
        "M2P":       share(density(devices["m2p"], frequency),
                           solve(n, i_b=m2_b * n.dp_to_b * n.rail)),
        "cascodes":  share(density(devices["m2nc"], frequency), solve(n, i_b=1 - n.dn_to_b))
                     + share(density(devices["m2pc"], frequency), solve(n, i_b=1 - n.dp_to_b)),
        "M1":        share(density(devices["m1"], frequency), solve(n, i_rf=1.0, i_a=-1.0)),
        "R1":        share(4 * kt / s.r1, solve(n, i_a=1.0)),
        "R2":        share(4 * kt / s.r2, solve(n, i_b=1.0)),
        "sink":      share(sink_density(parameters, frequency), solve(n, i_rf=1.0)),
        "input":     share(source_loss_density(n, parameters.temp), solve(n, i_rf=1.0)),
        "followers": share(density(devices["fp"], frequency)
                           + sink_density(parameters, frequency, "sp"), solve(n, i_outp=1.0))
                     + share(density(devices["fn"], frequency)
                             + sink_density(parameters, frequency, "sn"), solve(n, i_outn=1.0)),
    }


def noise_figure_db(parameters, frequency, s=None):
    return 10.0 * math.log10(1.0 + sum(noise_terms(parameters, frequency, s).values()))


# ---------------------------------------------------------------------------
# Second-order intercept
# ---------------------------------------------------------------------------

def device_swings(s, n, nodes):
    """(x, y) swing of each swept device for one tone."""
    gate_n = n.k_n * nodes.x
    # M2P's source follows its rail
    gate_p = n.k_p * nodes.x * n.rail
    drain_n = gate_n * n.drain_n * s.m2n.gx / s.nominal_n.gx
    drain_p = gate_p * n.drain_p * s.m2p.gx / s.nominal_p.gx
    return {
        "m1":   (nodes.x, nodes.a),
        "m1g":  (n.gate_1 * nodes.x, nodes.x),
        "m1gd": (n.gate_1 * nodes.x, nodes.a),
        "m2n":  (gate_n, drain_n),
        "m2p":  (gate_p, drain_p),
        "m2nc": (n.vc * nodes.x, drain_n),
        "m2ncd": (drain_n, nodes.b),
        "m2ncg": (n.vc * nodes.x, nodes.b),
        "m2pc": (n.vcp * nodes.x, drain_p),
        "m2pcd": (drain_p, nodes.b - n.vddp_swing * nodes.x),
        "m2pcg": (n.vcp * nodes.x, nodes.b - n.vddp_swing * nodes.x),
        "fp":   (n.gate_p * nodes.a, nodes.outp),
        "fn":   (n.gate_n * nodes.b, nodes.outn),
        "sink": (0.0, nodes.x),
        "sp":   (0.0, nodes.outp),
        "sn":   (0.0, nodes.outn),
    }


def terminal_swings(swings, n, nodes):
    """Swing of each charge device's terminals for one tone, P devices from VDDP."""
    return {
        "m1":   {"s": nodes.x, "d": nodes.a, "g": n.gate_1 * nodes.x},
        "m2n":  dict(zip("gd", swings["m2n"])),
        "m2p":  dict(zip("gd", swings["m2p"])),
        "m2nc": {"g": swings["m2nc"][0], "s": swings["m2ncd"][0], "d": swings["m2ncd"][1]},
        "m2pc": {"g": swings["m2pc"][0], "s": swings["m2pcd"][0], "d": swings["m2pcd"][1]},
        "fp":   dict(zip("gs", swings["fp"])),
        "fn":   dict(zip("gs", swings["fn"])),
        "sink": {"d": nodes.x},
        "sp":   {"d": nodes.outp},
        "sn":   {"d": nodes.outn},
    }


# nets of the node equations, the cascode nodes and the nodes outside them
NODE_CURRENTS = {"rfin": "i_rf", "a": "i_a", "b": "i_b", "outp": "i_outp", "outn": "i_outn"}
CASCODE_NODES = ("dn", "dp")
SIDE_NODES = ("g1", "g2n", "g2p", "gp", "gn", "vc", "vcp", "vddp", "vdd")
INJECTIONS = ("i_rf", "i_a", "i_b", "i_outp", "i_outn")


def nominal_state(parameters):
    if "nominal" not in parameters.cache:
        parameters.cache["nominal"] = state(parameters)
    return parameters.cache["nominal"]


def side_injections(parameters, node, frequency):
    """Currents into the model's nodes that stand for 1 A into a node outside them.

    The chain's test current into the node gives the nodes' response, and
    the nominal network at code 16 turns it back into the currents that
    give the same response.
    """
    key = ("side", node, frequency)
    if key in parameters.cache:
        return parameters.cache[key]
    chain = parameters.chain
    response = (chain.side_response or {}).get(node)
    if response is None:
        raise ModelError(f"no record of a test current into {node.upper()}")
    response = np.asarray(response)
    if response.shape != (chain.frequency.size, 5):
        raise ModelError(f"the record of {node.upper()} has shape {response.shape}")
    x, a, b, outp, outn = (at(chain, response[:, k], frequency) for k in range(5))
    n = network(parameters, nominal_state(parameters), frequency)
    found = {"i_rf": (n.ys + n.yx + n.g1 + n.gds1) * x - n.gds1 * a,
             "i_a": -(n.g1 + n.gds1) * x + (n.ya + n.gds1) * a,
             "i_b": n.yb * b + n.gm2 * x,
             "i_outp": (outp - n.follower_p * a) / n.z_outp,
             "i_outn": (outn - n.follower_n * b) / n.z_outn}
    parameters.cache[key] = found
    return found


def charge_parts(parameters, n, first, second, kind, frequency):
    """[(device, terminal, {injection: current})] of every recorded terminal charge.

    first and second are terminal_swings at f1 and f2, and n the network
    at the product. A terminal draws j omega Q2 from its net.
    """
    if not parameters.charges:
        raise ModelError("no charge records")
    parts = []
    for key, charge in parameters.charges.items():
        if key not in first or key not in second:
            raise ModelError(f"no terminal swings of {key}")
        missing = [axis for axis in charge.axes if axis not in first[key]]
        if missing:
            raise ModelError(f"{key} has no swing of {', '.join(missing)}")
        x1 = [first[key][axis] for axis in charge.axes]
        x2 = [second[key][axis] for axis in charge.axes]
        for row, (terminal, net) in enumerate(zip(charge.terminals, charge.nets)):
            drawn = 2j * math.pi * frequency * charge_product(
                charge_form(charge, row), x1, x2, kind)
            if net in NODE_CURRENTS:
                into = {NODE_CURRENTS[net]: -drawn}
            elif net in CASCODE_NODES:
                into = {"i_b": -drawn * (n.dn_to_b if net == "dn" else n.dp_to_b)}
            elif net in SIDE_NODES:
                into = {name: -drawn * value for name, value in
                        side_injections(parameters, net, frequency).items()}
            else:
                raise ModelError(f"{key}'s {terminal} on {net.upper()}, which the model has no node for")
            parts.append((key, terminal, into))
    return parts


def pair_current(n, main_n, main_p, cascode_n, cascode_p):
    """Current drawn from B by the second-order currents of the pair and its cascodes.

    A product of M2N or M2P enters its cascode node and reaches B as a
    current injected there does. A cascode's own product flows from B into
    that node, and only the part that the node keeps is lost at B.
    """
    return (main_n * n.dn_to_b + main_p * n.dp_to_b * n.rail
            + cascode_n * (1 - n.dn_to_b) + cascode_p * (1 - n.dp_to_b))


def product_output(parameters, s, kind, tones=(TONE_LOW, TONE_HIGH)):
    """Differential output of the second-order product for 1 V per tone."""
    n, injected = product_currents(parameters, s, kind, tones)
    return solve(n, **injected).out


def product_currents(parameters, s, kind, tones=(TONE_LOW, TONE_HIGH)):
    """Network at the product and the product currents injected at each node."""
    f1, f2 = tones
    low = network(parameters, s, f1)
    high = network(parameters, s, f2)
    frequency = f1 + f2 if kind == "sum" else f2 - f1
    n = network(parameters, s, frequency)
    first = device_swings(s, low, signal(low))
    second = device_swings(s, high, signal(high))

    def current(key, terms=None):
        return second_order(terms or getattr(s, key), first[key], second[key], kind)

    # M1's gate follows RFIN by a few percent, so its terms in the gate
    # come from the sweeps that move it
    gate = s.m1_gate
    m1 = (current("m1") + current("m1g", Terms(0, 0, gate.a20, gate.a11, 0.0))
          + current("m1gd", Terms(0, 0, 0.0, s.m1_gate_drain.a11, 0.0)))

    # each cascode's terms in its drain come from the sweeps that move it
    def cascode(key, drain, gate_drain):
        return (current(key) + current(key + "d", Terms(0, 0, 0.0, drain.a11, drain.a02))
                + current(key + "g", Terms(0, 0, 0.0, gate_drain.a11, 0.0)))

    pair = pair_current(n, current("m2n"), current("m2p"),
                        cascode("m2nc", s.m2nc_drain, s.m2nc_gate_drain),
                        cascode("m2pc", s.m2pc_drain, s.m2pc_gate_drain))

    # The sinks' products come from their drains alone. Each sink's own
    # degeneration returns part of its product.
    sink, sink_p, sink_n = (current(key) / (1.0 + sink_loop(parameters, key)[1])
                            for key in ("sink", "sp", "sn"))

    # each drain current injected where it flows
    injected = {"i_rf": m1 - sink, "i_a": -m1, "i_b": -pair,
                "i_outp": current("fp") - sink_p,
                "i_outn": current("fn") - sink_n}

    # and each terminal's nonlinear charge
    low_nodes, high_nodes = signal(low), signal(high)
    for _, _, into in charge_parts(parameters, n, terminal_swings(first, low, low_nodes),
                                   terminal_swings(second, high, high_nodes), kind, frequency):
        for name, value in into.items():
            injected[name] += value
    return n, injected


def intercept_dbm(fundamental, product):
    """IIP2 from the output phasors of a tone and its product, 1 V open circuit a tone."""
    available = 10.0 * math.log10(1.0 / (8.0 * RS) / 1e-3)
    if abs(product) == 0 or abs(fundamental) == 0:
        raise ModelError("IIP2 of a zero output")
    return available + 20.0 * math.log10(abs(fundamental) / abs(product))


def iip2_dbm(parameters, s, tones=(TONE_LOW, TONE_HIGH)):
    """Lower IIP2 of the products at f2 - f1 and f1 + f2, as the bench pairs them.

    The product at f2 - f1 is referred to the tone at f1, the one at f1 + f2
    to the tone at f2.
    """
    if not 0 < tones[0] < tones[1]:
        raise ModelError(f"tones {tones} must rise")
    values = []
    for tone, kind in zip(tones, ("difference", "sum")):
        fundamental = signal(network(parameters, s, tone)).out
        values.append(intercept_dbm(fundamental, product_output(parameters, s, kind, tones)))
    return min(values), values


# ---------------------------------------------------------------------------
# Mismatch and trim
# ---------------------------------------------------------------------------

def draw_offsets(parameters, generator):
    """One mismatch draw as offsets of M2N and M2P and errors of R1 and R2.

    A positive Vth step is an increase of |Vth|. M2N's gate comes from its
    replica, M2P's current from a copy of that replica into its own. g2n
    and g2p are the moves of the replicas' gate nodes (G2P from VDDP),
    which also feed the cascode gate strings. Each drain sits a cascode's
    Vgs from a gate set by a one-finger replica, so it moves by the
    difference of the two steps.
    """
    sigma = parameters.sigmas
    step = {key: generator.normal(0.0, sigma[key])
            for key in ("m2n", "m2r", "m2rc", "m2p", "m2pr", "m2nc", "mcr", "m2pc", "mpcr")}
    devices = parameters.devices
    density_n = devices["m2n"].gm / devices["m2n"].current
    density_p = abs(devices["m2p"].gm / devices["m2p"].current)
    g2p = -(step["m2pr"] + density_n * (step["m2r"] - step["m2rc"]) / density_p)
    return {
        "n": step["m2r"] - step["m2n"],
        "p": -g2p - step["m2p"],
        "g2n": step["m2r"],
        "g2p": g2p,
        "dn": step["mcr"] - step["m2nc"],
        "dp": step["m2pc"] - step["mpcr"],
        "r1": generator.normal(0.0, sigma["r1"]),
        "r2": generator.normal(0.0, sigma["r2"]),
    }


def trimmed(parameters, draw):
    """Code chosen by the production search on the model, and its state."""
    states = {}

    def measure(code):
        states[code] = state(parameters, code, draw)
        return imbalance_db(parameters, states[code])

    try:
        result = search(measure)
    except TrimError as error:
        raise ModelError(f"trim search failed: {error}") from None
    return result.code, states[result.code], result.imbalance_db


def meet_value(values, meet=MEET, count=DRAWS, misses=0):
    """The value that meet of count draws reach or exceed.

    misses draws have no value and count below every other.
    """
    values = np.asarray(values, dtype=float)
    if misses < 0 or values.shape != (count - misses,):
        raise ModelError(f"{values.size} values and {misses} misses, expected {count} draws")
    if not np.all(np.isfinite(values)):
        raise ModelError("a non-finite value among the draws")
    if misses > count - meet:
        raise ModelError(f"{misses} of {count} draws leave the model's range, "
                         f"more than the {count - meet} that may miss")
    return float(np.sort(values)[count - meet - misses])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def mismatch_draws(parameters, seed=SEED):
    """IIP2 after trim of each draw, with the trim code and residue.

    A draw that takes B or a cascode node beyond the records (the hold
    follower cut off, for one) has no figures and is counted as a miss.
    """
    generator = np.random.default_rng(seed)
    found = {"iip2": [], "difference": [], "sum": [], "codes": [], "residues": [], "misses": 0}
    for _ in range(DRAWS):
        draw = draw_offsets(parameters, generator)
        try:
            code, s, residue = trimmed(parameters, draw)
            lower, (at_difference, at_sum) = iip2_dbm(parameters, s)
        except RangeError:
            found["misses"] += 1
            continue
        found["iip2"].append(lower)
        found["difference"].append(at_difference)
        found["sum"].append(at_sum)
        found["codes"].append(code)
        found["residues"].append(abs(residue))
    return found


def figures(parameters, seed=SEED):
    chain = parameters.chain
    nominal = state(parameters)

    errors = {}
    for frequency in GAIN_CHECKS:
        transistors = 20.0 * math.log10(abs(at(chain, chain.gain, frequency)))
        errors[frequency] = abs(gain_db(parameters, nominal, frequency) - transistors)

    nf = [noise_figure_db(parameters, f, nominal) for f in chain.noise_frequency]
    nf_error = np.max(np.abs(np.array(nf) - chain.noise_figure))

    iip2_code16, (difference_code16, sum_code16) = iip2_dbm(parameters, nominal)

    draws = mismatch_draws(parameters, seed)
    iip2, difference, total = draws["iip2"], draws["difference"], draws["sum"]
    codes, residues, misses = draws["codes"], draws["residues"], draws["misses"]

    return {
        "gain_error_400_db": errors[400e6],
        "gain_error_915_db": errors[915e6],
        "gain_915_db": gain_db(parameters, nominal, 915e6),
        "nf_max_db": max(nf),
        "nf_error_max_db": float(nf_error),
        "iip2_code16_dbm": iip2_code16,
        "iip2_difference_code16_dbm": difference_code16,
        "iip2_sum_code16_dbm": sum_code16,
        "iip2_p95_dbm": meet_value(iip2, misses=misses),
        "iip2_difference_p95_dbm": meet_value(difference, misses=misses),
        "iip2_sum_p95_dbm": meet_value(total, misses=misses),
        "iip2_least_dbm": min(iip2),                  # of the draws in range
        "draws_out_of_range": misses,
        "imbalance_trimmed_max_db": max(residues),
        "code_min": min(codes),
        "code_max": max(codes),
    }


def iip2_against(figures, transistors):
    """Model IIP2 at code 16 against the chain's own two-tone, in dB.

    transistors holds the chain's IIP2 of each product. The error of the
    lower of the two products is a magnitude, those of the products apart
    are the model less the transistors.
    """
    values = {}
    for kind in ("difference", "sum"):
        modelled = figures.get(f"iip2_{kind}_code16_dbm")
        measured = transistors.get(kind)
        if modelled is None or measured is None:
            raise ModelError(f"no IIP2 at {kind} from the model and the transistors both")
        if not (math.isfinite(modelled) and math.isfinite(measured)):
            raise ModelError(f"IIP2 at {kind} is not finite")
        values[kind] = (float(modelled), float(measured))
    lower_model = min(modelled for modelled, _ in values.values())
    lower_transistors = min(measured for _, measured in values.values())
    return {
        "iip2_code16_transistors_dbm": lower_transistors,
        "iip2_difference_code16_transistors_dbm": values["difference"][1],
        "iip2_sum_code16_transistors_dbm": values["sum"][1],
        "iip2_error_code16_db": abs(lower_model - lower_transistors),
        "iip2_difference_error_code16_db": values["difference"][0] - values["difference"][1],
        "iip2_sum_error_code16_db": values["sum"][0] - values["sum"][1],
    }


def write_curves(parameters, path):
    """Model and transistor gain and noise figure against frequency."""
    chain = parameters.chain
    nominal = state(parameters)
    frequency = chain.noise_frequency
    rows = []
    for f, nf_transistors in zip(frequency, chain.noise_figure):
        rows.append((f, gain_db(parameters, nominal, f),
                     20.0 * math.log10(abs(at(chain, chain.gain, f))),
                     noise_figure_db(parameters, f, nominal), nf_transistors))
    names = ("frequency", "gain_model", "gain_transistors", "nf_model", "nf_transistors")
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.8e}" for value in row) + "\n")
