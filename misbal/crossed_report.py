# ---------------------------------------------------------------------------
# crossed_report.py : table of the crossed-corner runs
# ---------------------------------------------------------------------------
"""Recorded run ``make crossed``: ``python3 -m misbal.crossed_report``."""

import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

from misbal.measure import MeasureError
from misbal.spec_results import (netlist_digest, read_summaries, read_table, read_values,
                                 tabled_rows)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossed/misbal_crossed.toml"
RUN = "build/crossed"
DOC = "doc/crossed.rst"

BENCHES = ("tran", "ac", "noise", "iip3", "trim", "enable", "startup")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load(path, root):
    """The file's own corners, and every row with those of its includes."""
    path = Path(path)
    try:
        data = tomllib.loads((root / path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += load(include, root)[1]
    return data.get("corner", []), rows + data.get("spec", [])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

class Row:
    """One row's figure and signoff's own verdict at every crossed corner."""

    def __init__(self, spec, limit):
        self.name = spec["name"]
        self.bench, self.figure = spec["figure"].split(".", 1)
        self.unit = spec.get("unit", "")
        self.sampled = "samples" in spec
        self.stretch = spec.get("stretch", False)
        # A row with a reason binds at its listed corners only. The balance
        # rows list the locked corners without one, to run their samples there.
        self.only = spec.get("corners") if "reason" in spec else None
        self.limit = limit
        self.values = {}
        self.statuses = {}

    def missed(self, corner):
        return self.statuses[corner].startswith("missed")

    def kind(self):
        if self.stretch:
            return "stretch"
        if self.only:
            return f"{', '.join(self.only)} only"
        return "binding"


def gather(config, run, samples, root):
    """Rows with signoff's figure and verdict per corner, the corners, the
    netlist kind and digest.

    Each bench ran once a corner, so the worst figure and the status that
    signoff's table gives are those of that corner alone.
    """
    own, specs = load(config, root)
    corners = [corner["name"] for corner in own]
    if not corners:
        raise MeasureError(f"{config}: no corners of its own")

    rows, netlists, digests = {}, set(), {}
    for bench in BENCHES:
        for corner in corners:
            folder = Path(run) / bench / corner
            spec = folder / "spec"
            digests[(bench, corner)] = netlist_digest(folder)
            values = read_values(spec / "values.csv")
            lines = tabled_rows(values, read_table(spec / "table.md"), str(spec / "table.md"))
            netlists |= {value.netlist for value in values}
            if {value.corner for value in values} != {corner}:
                raise MeasureError(f"{spec}/values.csv: values from other corners than {corner}")

            for entry in specs:
                if not entry["figure"].startswith(bench + "."):
                    continue
                if entry["name"] not in lines:
                    raise MeasureError(f"{spec}/values.csv: no row {entry['name']}")
                line = lines[entry["name"]]
                row = rows.setdefault(entry["name"], Row(entry, line["Limit"]))

                found = [value for value in values if value.row == row.name]
                expected = list(range(1, samples + 1)) if row.sampled else [0]
                if sorted(value.sample or 0 for value in found) != expected:
                    raise MeasureError(
                        f"{spec}/values.csv: row {row.name} holds {len(found)} values, "
                        f"expected {len(expected)}")
                try:
                    row.values[corner] = float(line["Worst"])
                except ValueError:
                    raise MeasureError(
                        f"{spec}/table.md: row {row.name} has no worst figure") from None
                if not line["Status"].startswith(("met", "missed")):
                    raise MeasureError(
                        f"{spec}/table.md: row {row.name} has status '{line['Status']}'")
                row.statuses[corner] = line["Status"]

    if len(netlists) != 1:
        raise MeasureError(f"{run}: figures from netlists {sorted(netlists)}, expected one kind")
    # The circuit may be edited while the benches run one after another.
    if len(set(digests.values())) != 1:
        listed = ", ".join(f"{bench} at {corner} {digest}"
                           for (bench, corner), digest in digests.items())
        raise MeasureError(f"{run}: the benches simulated different netlists ({listed})")
    return list(rows.values()), own, netlists.pop(), next(iter(digests.values()))


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def table(heads, lines):
    widths = [max(len(str(cells[column])) for cells in [heads] + lines)
              for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, text(heads), rule] + [text(cells) for cells in lines] + [rule]


def figure(value):
    return f"{value:.4g}"


def title(text, mark):
    return [text, mark * len(text), ""]


def opening(banner, heading):
    """A generated document's ruled banner and its overlined title."""
    rule = ".. " + "-" * 75
    return [rule, ".. " + banner, rule, "", "=" * len(heading), heading, "=" * len(heading), ""]


def paragraph(text):
    # Literals are kept whole across the wrap.
    parts = text.split("``")
    parts[1::2] = [part.replace(" ", "\0") for part in parts[1::2]]
    lines = textwrap.wrap("``".join(parts), 76)
    return [line.replace("\0", " ") for line in lines] + [""]


def document(rows, corners, netlist, digest, trims, samples):
    names = [corner["name"] for corner in corners]
    source = f"from the {netlist} netlists in ``make crossed``"
    out = opening("crossed.rst : misbal at crossed corners, generated", "misbal at crossed corners")
    out += paragraph(
        "This file is generated by ``make crossed`` (misbal/crossed_report.py) "
        "and is rewritten by every run, so it must not be edited by hand. The "
        "benches and rows are those of signoff/misbal.toml, run at corners "
        "that cross the specification's ranges in ways that the four locked "
        "corners do not. These corners are not part of the sign-off, and a "
        "row missed here gates nothing. Every bench simulated the same "
        f"{netlist} netlists, whose copies in build/crossed hash to {digest}.")

    out += title("1. Corners", "=")
    out += paragraph("The crossed corners are defined in "
                     "signoff/crossed/misbal_crossed.toml and listed below.")
    out += table(
        ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
          corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners])
    out.append("")

    out += title("2. Results", "=")
    out += paragraph(
        f"Every figure below comes {source}, which ran each bench once a "
        "corner. A figure that signoff judged missed at that corner is marked "
        f"so. The balance rows give signoff's worst of {samples} mismatch "
        "samples, each trimmed at 1.8 V and 27 C and then measured at the corner.")
    lines = []
    for row in rows:
        cells = [row.name, row.bench, row.limit, row.unit]
        for name in names:
            value = row.values[name]
            cells.append(f"{figure(value)} missed" if row.missed(name) else figure(value))
        lines.append(cells)
    out += table(["Row", "Bench", "Limit", "Unit"] + names, lines)
    out.append("")

    limited = [row for row in rows if row.kind() != "binding"]
    if limited:
        out += paragraph(
            "Rows that the specification holds at the typical corner only, and "
            "stretch rows, are given for information: "
            + ", ".join(f"{row.name} ({row.kind()})" for row in limited) + ".")

    out += title("3. Rows missed", "=")
    misses = [[name, row.name, row.bench, figure(row.values[name]), row.unit, row.limit,
               row.kind()]
              for name in names for row in rows if row.missed(name)]
    if misses:
        out += paragraph(f"Every figure that signoff judged missed is listed below by "
                         f"corner, {source}.")
        out += table(["Corner", "Row", "Bench", "Figure", "Unit", "Limit", "Kind"], misses)
    else:
        out += paragraph("Every row is met at every crossed corner.")
    out.append("")

    out += title("4. Trim", "=")
    out += paragraph(
        f"The codes found and the imbalance at code 16 before trim, over the "
        f"{samples} samples of each corner, are given below {source}. They are "
        "taken from signoff's summary of the trim bench, because neither is a row.")
    trim_lines = []
    for name in names:
        if name not in trims:
            raise MeasureError(f"no trim summary at {name}")
        code, before = trims[name]["code"], trims[name]["imbalance_pre_db"]
        trim_lines.append([name, f"{code.low:g} to {code.high:g}",
                           f"{before.low:+.2f} to {before.high:+.2f}"])
    out += table(["Corner", "Code", "Imbalance before trim (dB)"], trim_lines)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misbal.crossed_report")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)
    root = args.root

    try:
        rows, corners, netlist, digest = gather(CONFIG, root / RUN, args.samples, root)
        trims = read_summaries(root / RUN / "trim.txt", "trim")
        for name, figures in trims.items():
            for wanted in ("code", "imbalance_pre_db"):
                if wanted not in figures:
                    raise MeasureError(f"trim summary at {name} has no {wanted}")
        text = document(rows, corners, netlist, digest, trims, args.samples)
    except (MeasureError, KeyError) as error:
        print(f"crossed_report: {error}", file=sys.stderr)
        return 1

    (root / args.doc).write_text(text)
    for row in rows:
        for name, value in row.values.items():
            if row.missed(name):
                print(f"missed {name:<11} {row.name:<20} {value:.4g} {row.unit} "
                      f"({row.limit}, {row.kind()})")
    print(f"written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
