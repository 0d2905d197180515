# ---------------------------------------------------------------------------
# mismatch_report.py : worst and 95th percentile of the balance
# ---------------------------------------------------------------------------
"""Recorded run ``make mismatch``: ``python3 -m misbal.mismatch_report``."""

import argparse
import math
import sys
from pathlib import Path

from misbal.measure import MeasureError
from misbal.spec_results import (limit_bounds, netlist_digest, netlist_sources, read_summaries,
                                 read_table, read_values, tabled_rows)

# row of signoff/misbal.toml and the trim bench's figure behind it
ROWS = {
    "amplitude_imbalance": "imbalance_db",
    "phase_error":         "phase_error_deg",
}
SPREADS = ("imbalance_pre_db", "code")

SHARE = 0.95


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def worst_and_percentile(values, high_is_bad, share=SHARE):
    """Worst value and the value that share of the samples meet or better.

    The percentile is the nearest-rank order statistic, the same reading as
    '190 of 200 draws' in the specification, so it is always one of the
    samples and never interpolated.
    """
    if not values:
        raise MeasureError("no samples")
    ordered = sorted(values, reverse=not high_is_bad)
    rank = math.ceil(round(share * len(ordered), 9))
    return ordered[-1], ordered[rank - 1]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

class Balance:
    def __init__(self, row, figure, limit, status, worst, percentile, count):
        self.row = row
        self.figure = figure
        self.limit = limit
        self.status = status
        self.worst = worst
        self.percentile = percentile
        self.count = count


def balance_rows(folder, samples):
    """(corner, netlist, [Balance]) from the spec folder of one sampled trim run."""
    spec = Path(folder) / "spec"
    values = read_values(spec / "values.csv")
    lines = tabled_rows(values, read_table(spec / "table.md"), str(spec / "table.md"))

    corners = {value.corner for value in values}
    if len(corners) != 1:
        raise MeasureError(f"{spec}: values from {len(corners)} corners, expected one")
    corner = corners.pop()
    netlists = {value.netlist for value in values}
    if len(netlists) != 1:
        raise MeasureError(f"{spec}: values from netlists {sorted(netlists)}, expected one kind")

    rows = []
    for row, figure in ROWS.items():
        if row not in lines:
            raise MeasureError(f"{spec}/values.csv: no row {row}")
        found = [value for value in values if value.row == row]
        numbers = sorted(value.sample or 0 for value in found)
        if numbers != list(range(1, samples + 1)):
            raise MeasureError(
                f"{spec}/values.csv: row {row} holds samples {format_samples(numbers)}, "
                f"expected 1 to {samples} once each")

        least, greatest = limit_bounds(lines[row]["Limit"])
        if (least is None) == (greatest is None):
            raise MeasureError(f"{spec}/table.md: row {row} needs exactly one bound")
        # the worst is signoff's own, the 95th percentile is not in its table
        _, percentile = worst_and_percentile(
            [value.value for value in found], high_is_bad=greatest is not None)
        try:
            worst = float(lines[row]["Worst"])
        except ValueError:
            raise MeasureError(f"{spec}/table.md: row {row} has no worst figure") from None

        rows.append(Balance(row, figure, lines[row]["Limit"], lines[row]["Status"],
                            worst, percentile, len(found)))
    return corner, netlists.pop(), rows


def format_samples(numbers):
    if not numbers:
        return "none"
    if len(numbers) > 6:
        return f"{numbers[0]} to {numbers[-1]} ({len(numbers)} in all)"
    return ", ".join(str(number) for number in numbers)


def spreads(summary, corner, rows):
    """Spread of the untrimmed imbalance and of the codes, from signoff's summary.

    Neither is a row, so neither is in values.csv. The summary's range of
    each balance figure must agree with values.csv, which shows that the
    summary and the spec folder are of one run.
    """
    figures = read_summaries(summary, "trim").get(corner)
    if figures is None:
        raise MeasureError(f"{summary}: no mismatch summary at {corner}")
    for name in SPREADS:
        if name not in figures:
            raise MeasureError(f"{summary}: the summary at {corner} has no {name}")
    for row in rows:
        spread = figures.get(row.figure)
        if spread is None or abs(spread.high - row.worst) > 1e-3 * max(1.0, abs(row.worst)):
            raise MeasureError(
                f"{summary}: {row.figure} in the summary does not end at {row.worst:g}, "
                "so it is not of this run")
    return {name: figures[name] for name in SPREADS}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(corner, sources, digest, samples, rows, spread):
    lines = [f"misbal trim bench at {corner}, {samples} mismatch samples, "
             f"{sources} ({digest})",
             "",
             f"{'figure':<18}{'limit':<14}{'worst':>10}{'95th pct':>10}  status"]
    for row in rows:
        lines.append(f"{row.figure:<18}{row.limit:<14}{row.worst:>10.4f}"
                     f"{row.percentile:>10.4f}  {row.status}")
    lines += ["",
              f"{'spread':<18}{'least':>10}{'greatest':>10}{'sigma':>10}"]
    for name, figure in spread.items():
        sigma = "-" if figure.sigma is None else f"{figure.sigma:.4g}"
        lines.append(f"{name:<18}{figure.low:>10.4g}{figure.high:>10.4g}{sigma:>10}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misbal.mismatch_report")
    parser.add_argument("folder", help="out folder of signoff sim ... trim --samples N")
    parser.add_argument("--summary", required=True, help="what that signoff sim printed")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        corner, _, rows = balance_rows(args.folder, args.samples)
        spread = spreads(args.summary, corner, rows)
        sources = netlist_sources(args.folder)
        digest = netlist_digest(args.folder)
    except MeasureError as error:
        print(f"mismatch_report: {error}", file=sys.stderr)
        return 1

    print(report(corner, sources, digest, args.samples, rows, spread), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
