# ---------------------------------------------------------------------------
# spec_results.py : signoff's spec folder and sample summaries
# ---------------------------------------------------------------------------
"""Readers of spec/values.csv, spec/table.md and signoff's mismatch summary."""

import csv
import hashlib
import math
import re
from pathlib import Path

from misbal.measure import MeasureError

VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
TABLE_FIELDS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\S+) mismatch: (?P<figures>.+)$")
SUMMARY_FIGURE = re.compile(
    rf"(?P<name>\w+)=(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?"
    rf"(?:\(sigma (?P<sigma>{NUMBER})\))?$")
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")
RUN_TEMP = re.compile(r"(?m)^\.temp\s+(\S+)\s*$")
RUN_VDD = re.compile(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$")
RUN_PROCESS = re.compile(r"parameters_fet_(\w+)\.spice")
RUN_TIME = re.compile(r"(?P<bench>\w+): exit (?P<status>\d+), (?P<seconds>\d+) s")


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------

class Value:
    """One figure of one row at one corner, or at one sample of a corner."""

    def __init__(self, row, where, value, unit, netlist):
        self.row = row
        self.where = where
        self.value = value
        self.unit = unit
        self.netlist = netlist
        match = SAMPLE.match(where)
        self.corner = match["corner"] if match else where
        self.sample = int(match["sample"]) if match else None


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

def read_condition(path):
    """(process, vdd, temp) that signoff's deck or header for one run sets."""
    text = read_text(path)
    found = [pattern.findall(text) for pattern in (RUN_PROCESS, RUN_VDD, RUN_TEMP)]
    if any(len(set(values)) != 1 for values in found):
        raise MeasureError(f"{path}: no single process, vdd and temperature")
    process, vdd, temp = (values[0] for values in found)
    try:
        return process, float(vdd), float(temp)
    except ValueError:
        raise MeasureError(f"{path}: vdd {vdd!r} or temperature {temp!r} is not a number") from None

def read_time(path, bench):
    """Seconds of a run from the line that its make target wrote, which must show exit 0."""
    text = read_text(path).strip()
    match = RUN_TIME.fullmatch(text)
    if match is None or match["bench"] != bench:
        raise MeasureError(f"{path}: {text!r} is not the time of a {bench} run")
    if match["status"] != "0":
        raise MeasureError(f"{path}: {bench} exited {match['status']}")
    return int(match["seconds"])


def read_values(path):
    """Every line of a values.csv, in file order."""
    path = Path(path)
    text = read_text(path)

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUE_FIELDS:
        raise MeasureError(f"{path}: first line is not {','.join(VALUE_FIELDS)}")

    values = []
    for lineno, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_FIELDS):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, expected 5")
        row, where, number, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: value {number!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{lineno}: value {number!r} is not finite")
        if not row or not where:
            raise MeasureError(f"{path}:{lineno}: row or place is empty")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def row_names(values):
    """Row names in the order of their first value."""
    return list(dict.fromkeys(value.row for value in values))


# ---------------------------------------------------------------------------
# table.md
# ---------------------------------------------------------------------------

def split_cells(line):
    # The about text may hold an escaped bar, as in 20 log(\|vp\|/\|vn\|).
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Data lines of a table.md, each a dict keyed by the heading."""
    path = Path(path)
    text = read_text(path)

    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_FIELDS:
        raise MeasureError(f"{path}: no table headed {' | '.join(TABLE_FIELDS)}")
    rule = split_cells(lines[1])
    if rule is None or not all(cell and set(cell) <= set("-:") for cell in rule):
        raise MeasureError(f"{path}:2: not a rule line")

    table = []
    for lineno, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_FIELDS):
            raise MeasureError(f"{path}:{lineno}: not a table line of {len(TABLE_FIELDS)} cells")
        table.append(dict(zip(TABLE_FIELDS, cells)))
    return table


def limit_bounds(text):
    """(least, greatest) from signoff's wording, e.g. 'at least 0.5, at most 0.9'."""
    least = greatest = None
    for part in text.split(","):
        match = re.fullmatch(rf"\s*at (least|most) ({NUMBER})\s*", part)
        if match is None:
            raise MeasureError(f"limit {text!r} is not understood")
        if match[1] == "least":
            least = float(match[2])
        else:
            greatest = float(match[2])
    return least, greatest


def tabled_rows(values, table, origin="table.md"):
    """Pair each row of values.csv with its line of table.md.

    table.md names a row by its description, which two rows may share, so
    the lines are paired in order. signoff writes both files in row order.
    """
    names = row_names(values)
    if len(names) != len(table):
        raise MeasureError(
            f"{origin}: {len(table)} rows, but values.csv holds {len(names)}")
    return dict(zip(names, table))


# ---------------------------------------------------------------------------
# Netlists as simulated
# ---------------------------------------------------------------------------

def netlist_cells(folder):
    """Cells that an out folder simulated extracted, and those from schematics."""
    files = sorted(path for path in (Path(folder) / "netlists").glob("*.spice") if path.is_file())
    if not files:
        raise MeasureError(f"{folder}: no netlists")
    drawn, schematic = [], []
    for path in files:
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[:-len(".schematic.spice")])
            continue
        head = read_text(path).lstrip().splitlines()[:1]
        if not head or "extracted" not in head[0]:
            raise MeasureError(f"{path}: neither a schematic copy nor an extracted netlist")
        drawn.append(path.name[:-len(".spice")])
    return drawn, schematic


def netlist_sources(folder):
    """Which cells an out folder simulated extracted and which from schematics."""
    drawn, schematic = netlist_cells(folder)
    parts = []
    if drawn:
        parts.append(f"{', '.join(drawn)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} from schematics")
    return ", ".join(parts)


def netlist_digest(folder):
    """Short digest of the cell netlists that signoff copied into an out folder."""
    files = sorted(path for path in (Path(folder) / "netlists").glob("*") if path.is_file())
    if not files:
        raise MeasureError(f"{folder}: no netlists")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12]


# ---------------------------------------------------------------------------
# Mismatch summary
# ---------------------------------------------------------------------------

class Spread:
    def __init__(self, low, high, sigma):
        self.low = low
        self.high = high
        self.sigma = sigma


def read_summaries(path, bench):
    """{corner: {figure: Spread}} from the mismatch lines that signoff printed."""
    path = Path(path)
    text = read_text(path)

    summaries = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        match = SUMMARY.match(line.strip())
        if match is None or match["bench"] != bench:
            continue
        figures = {}
        for item in match["figures"].split(", "):
            figure = SUMMARY_FIGURE.match(item)
            if figure is None:
                raise MeasureError(f"{path}:{lineno}: {item!r} is not a figure and its spread")
            low = float(figure["low"])
            high = float(figure["high"]) if figure["high"] else low
            sigma = float(figure["sigma"]) if figure["sigma"] else None
            figures[figure["name"]] = Spread(low, high, sigma)
        summaries[match["corner"]] = figures
    if not summaries:
        raise MeasureError(f"{path}: no mismatch summary of bench {bench}")
    return summaries
