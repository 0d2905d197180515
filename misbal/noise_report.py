# ---------------------------------------------------------------------------
# noise_report.py : noise factor of misbal by device group
# ---------------------------------------------------------------------------
"""Recorded run ``make noise-breakdown``: ``python3 -m misbal.noise_report``."""

import math
import re
import shutil
import subprocess
import sys
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from misbal import spice
from misbal.measure import MeasureError, read_vectors
from misbal.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "noise_report"
CONFIG = "signoff/misbal.toml"
CORNER = "tt"

NOISE_DATA = "noise_all.data"
NOISE_LINES = ["set wr_vecnames", "set wr_singlescale", f"wrdata {NOISE_DATA} all"]

FREQUENCIES = (300e6, 915e6)
TOLERANCE = 0.01

README = ROOT / "README.md"
FALLBACK = ROOT / "doc" / "noise_breakdown.md"
BEGIN = "<!-- noise-breakdown begin -->"
END = "<!-- noise-breakdown end -->"

# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
# excess noise factor allowed to each group, None where there is no budget
BUDGETS = {
    "M2 channel":               0.45,
    "M2 flicker":               0.15,
    "M2 cascodes":              None,
    "R1":                       0.20,
    "R2":                       0.05,
    "CG sink and degeneration": 0.33,
    "input inductor":           None,
    "followers and sinks":      0.28,
    "bias network":             0.02,
    "hold and VDDP":            None,
    "M1 residue":               0.07,
    "straps between cells":     None,
    "other on-chip":            None,
}

# lumped strap estimates, resistors of the top cell itself
STRAPS = ("rsvddp", "rsvssh", "rsm", "rss1")

# BSIM4 parts of M2N and M2P other than channel and flicker noise
M2_PARASITICS = {"rd", "rs", "rg", "igs", "igd", "igb",
                 "rbpb", "rbpd", "rbps", "rbdb", "rbsb"}

# trim DAC units (dummies too), switches and pin inverters
DAC_DEVICES = ("xu*", "xs[0-9]", "xip[0-9]", "xin[0-9]")

SOURCE = "onoise_rsrc"
TOTAL = "onoise_spectrum"


# ---------------------------------------------------------------------------
# Noise sources
# ---------------------------------------------------------------------------

def noise_sources(names):
    """Names of the device noise vectors that no other vector subdivides.

    A device total (onoise.m.X beside onoise.m.X.id, or onoise_r.X beside
    onoise_r.X_thermal) is left out, so that no noise is counted twice.
    """
    names = [name for name in names
             if name.startswith(("onoise.", "onoise_")) and name != TOTAL]
    present = set(names)
    totals = {name[:cut] for name in names
              for cut, char in enumerate(name) if char in "._"
              and name[:cut] in present}
    return [name for name in names if name not in totals], totals


def instance_path(name):
    """Hierarchical fields of a noise vector name, without onoise and the
    device letter that ngspice puts in front of a flattened instance."""
    fields = name[len("onoise."):].split(".")
    if len(fields) > 1 and len(fields[0]) == 1:
        fields = fields[1:]
    return fields


def group_of(fields):
    """Group of an on-chip noise source, or None when no group claims it."""
    if len(fields) == 2 and fields[0] == "xdut" and fields[1].rsplit("_", 1)[0] in STRAPS:
        return "straps between cells"
    if len(fields) < 3 or fields[0] != "xdut":
        return None
    block, device, part = fields[1], fields[2], fields[-1]

    if block == "xcore":
        if device in ("xm2n", "xm2p"):
            if part == "id":
                return "M2 channel"
            if part == "1overf":
                return "M2 flicker"
            if part in M2_PARASITICS:
                return "other on-chip"
            return None
        if device in ("xm2nc", "xm2pc"):
            return "M2 cascodes"
        if device == "xcpa":
            return "other on-chip"
        if device == "xm1":
            return "M1 residue"
        if fnmatchcase(device, "xr1*"):
            return "R1"
        if fnmatchcase(device, "xr2*"):
            return "R2"
        if any(fnmatchcase(device, pattern) for pattern in DAC_DEVICES):
            return "other on-chip"
        return None

    if block == "xind":
        return "input inductor"
    if block == "xinput":
        if device == "xsink" or fnmatchcase(device, "xrs*"):
            return "CG sink and degeneration"
        return "bias network"
    if block == "xbias":
        return "bias network"
    if block == "xbuf":
        return "followers and sinks"
    if block == "xhold":
        return "hold and VDDP"

    # decoupling and its damping resistor, placed in the top cell itself
    if "sky130_fd_pr__" in device:
        return "other on-chip"
    return None


def breakdown(vectors):
    """Return ({group: excess noise factor}, F), each an array over frequency."""
    for name in (TOTAL, SOURCE):
        if name not in vectors:
            raise MeasureError(f"no vector {name}")
    source = vectors[SOURCE] ** 2
    if not np.all(source > 0):
        raise MeasureError(f"{SOURCE} is zero")
    factor = vectors[TOTAL] ** 2 / source

    sources, totals = noise_sources(vectors)

    # Device totals against their parts
    for total in totals:
        parts = sum(vectors[name] ** 2 for name in sources
                    if name.startswith((total + ".", total + "_")))
        if np.any(np.abs(parts - vectors[total] ** 2) > TOLERANCE * vectors[total] ** 2):
            raise MeasureError(f"{total} differs from the sum of its parts")

    # Grouping
    excess = {group: np.zeros_like(factor) for group in BUDGETS}
    unassigned = []
    for name in sources:
        fields = instance_path(name)
        if fields[0] != "xdut":
            continue
        group = group_of(fields)
        if group is None:
            unassigned.append(name)
            continue
        excess[group] += vectors[name] ** 2 / source
    if unassigned:
        listed = "\n  ".join(unassigned)
        raise MeasureError(
            f"{len(unassigned)} on-chip noise vector(s) in no group:\n  {listed}")

    # Closure
    closure = 1.0 + sum(excess.values())
    error = np.abs(closure / factor - 1.0)
    worst = int(np.argmax(error))
    if error[worst] > TOLERANCE:
        raise MeasureError(
            f"1 + the groups give F = {closure[worst]:.4f} but "
            f"{TOTAL}^2/{SOURCE}^2 = {factor[worst]:.4f} "
            f"(point {worst + 1}, {100 * error[worst]:.2f} % apart)")
    return excess, factor


def nearest(frequency, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(
            f"{target:.6g} Hz lies outside the sweep "
            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return int(np.argmin(np.abs(frequency - target)))


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def markdown_table(frequency, excess, factor, code):
    points = [nearest(frequency, target) for target in FREQUENCIES]
    heads = ["group", "budget"] + [f"{frequency[k] / 1e9:g} GHz" for k in points]

    rows = []
    for group, budget in BUDGETS.items():
        limit = "-" if budget is None else f"{budget:.2f}"
        rows.append([group, limit] + [f"{excess[group][k]:.4f}" for k in points])
    rows.append(["F (NF)", "-"] + [
        f"{factor[k]:.3f} ({10 * math.log10(factor[k]):.2f} dB)" for k in points])

    widths = [max(len(cells[column]) for cells in [heads] + rows)
              for column in range(len(heads))]

    def line(cells):
        padded = [cells[0].ljust(widths[0])]
        padded += [cell.rjust(width) for cell, width in zip(cells[1:], widths[1:])]
        return "| " + " | ".join(padded) + " |"

    rule = "| " + " | ".join(
        ["-" * widths[0]] + ["-" * (width - 1) + ":" for width in widths[1:]]) + " |"
    lead = (
        "The table was generated by `make noise-breakdown` "
        "(misbal/noise_report.py) from .noise on the schematic at "
        f"{CORNER}, code {code}. Each entry is the group's excess noise "
        "factor, its output noise power divided by that of the 50 ohm source "
        "at 290 K, and F is one plus the sum of a column.")
    return "\n".join([lead, "", line(heads), rule] + [line(row) for row in rows]) + "\n"


def replace_between_markers(text, block):
    """Text with block between the markers, or None when they are missing."""
    begin = text.find(BEGIN)
    end = text.find(END, begin + len(BEGIN)) if begin >= 0 else -1
    if begin < 0 or end < 0:
        return None
    head = text[:begin + len(BEGIN)]
    return head + "\n" + block + text[end:]


def publish(block):
    if README.exists():
        text = replace_between_markers(README.read_text(), block)
        if text is not None:
            README.write_text(text)
            return README
    FALLBACK.parent.mkdir(parents=True, exist_ok=True)
    FALLBACK.write_text("# misbal noise breakdown\n\n" + block)
    return FALLBACK


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def signoff_deck(bench, folder):
    """Run one bench at the corner, copy its deck into folder and return it.

    The bench runs into a signoff folder of its own, because signoff empties
    its output folder first and a concurrent run of the same bench would
    otherwise clear the default folder before the deck is copied.
    """
    folder = Path(folder)
    out = folder / "signoff"
    shutil.rmtree(out, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # signoff resolves the configuration's paths from the repository root.
    # The schematic is asked for by name so that a drawn core, once there
    # is one, does not change what the table describes.
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER,
               "--schematic", "--out", str(out.relative_to(ROOT))]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"signoff_{bench}.log").write_text(run.stdout + run.stderr)
    spec = out / "spec" / bench / CORNER
    if run.returncode != 0 or "SIGNOFF ERROR" in run.stdout + run.stderr \
            or not (spec / "run.sp").exists():
        raise SimulationError(
            f"signoff sim {bench} left no deck, see {folder / f'signoff_{bench}.log'}")

    for name in ("run.sp", "cells.spice"):
        shutil.copyfile(spec / name, folder / name)
    return (folder / "run.sp").read_text()


def run_ngspice(folder, deck, data):
    """Write deck as folder/run.sp, run it and return the path of its data file."""
    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    return spice.run_ngspice(folder, "run.sp", data)


def insert_after(deck, anchor, lines):
    text = deck.splitlines()
    places = [k for k, line in enumerate(text) if line.strip() == anchor]
    if len(places) != 1:
        raise SimulationError(f"the deck holds {len(places)} lines '{anchor}', expected 1")
    place = places[0] + 1
    return "\n".join(text[:place] + lines + text[place:]) + "\n"


def trim_code(deck):
    codes = re.findall(r"^\.param\s+code\s*=\s*(\S+)", deck, flags=re.M | re.I)
    if len(codes) != 1:
        raise SimulationError(f"the deck sets the trim code {len(codes)} times")
    return codes[0]


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        deck = signoff_deck("noise", WORK)
        code = trim_code(deck)
        data = run_ngspice(WORK, insert_after(deck, "setplot noise1", NOISE_LINES),
                           NOISE_DATA)
        frequency, vectors = read_vectors(data)
        excess, factor = breakdown(vectors)
        block = markdown_table(frequency, excess, factor, code)
    except (SimulationError, MeasureError) as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1

    print(block, end="")
    target = publish(block)
    print(f"written to {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
