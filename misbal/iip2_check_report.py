# ---------------------------------------------------------------------------
# iip2_check_report.py : table of the trimmed-die IIP2 run
# ---------------------------------------------------------------------------
"""Recorded run ``make iip2-check``: ``python3 -m misbal.iip2_check_report``."""

import argparse
import math
import re
import sys
from pathlib import Path

from misbal import post
from misbal.crossed_report import opening, paragraph, table, title
from misbal.iip2_check import DRAW_TOLERANCE_DB, DRAW_TOLERANCE_DEG
from misbal.measure import MeasureError, dbm_peak
from misbal.spec_results import (netlist_digest, netlist_sources, read_condition, read_summaries,
                                 read_text)
from misbal.trim import CODE_MAX, CODE_MIN
from misbal.trim_bench import TESTER_TEMP, TESTER_VDD

BENCH = "iip2check"
FIGURES = ("code", "imbalance_tester_db", "imbalance_db", "draw_delta_db",
           "iip2_difference_dbm", "iip2_sum_dbm", "iip2_dbm")
INTERCEPTS = ("iip2_difference_dbm", "iip2_sum_dbm", "iip2_dbm")

PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
FOLDER = re.compile(r"^(?P<corner>\w+)_sample_(?P<sample>\d+)$")

# signoff prints its summary to five significant figures
SUMMARY_DIGITS = 5


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

class Sample:
    def __init__(self, number, figures):
        self.number = number
        self.figures = figures


def read_printed(path):
    """{name: value} of every 'name = number' line that a bench printed."""
    figures = {}
    for lineno, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if match is None:
            raise MeasureError(f"{path}:{lineno}: {line.strip()!r} is not 'name = number'")
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{lineno}: {match['name']} is not finite")
        if match["name"] in figures:
            raise MeasureError(f"{path}:{lineno}: {match['name']} printed twice")
        figures[match["name"]] = value
    return figures



def read_samples(folder, samples):
    """(corner, (process, vdd, temp), [Sample]) from the out folder of one run."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise MeasureError(f"{runs}: no such folder")

    found = {}
    corners = set()
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        match = FOLDER.match(run.name)
        if match is None:
            raise MeasureError(f"{run}: not a sampled run")
        corners.add(match["corner"])
        found[int(match["sample"])] = run
    if len(corners) != 1:
        raise MeasureError(f"{runs}: runs at {len(corners)} corners, expected one")
    corner = corners.pop()
    if sorted(found) != list(range(1, samples + 1)):
        raise MeasureError(f"{runs}: samples {sorted(found)}, expected 1 to {samples}")

    conditions = set()
    measured = []
    for number in range(1, samples + 1):
        run = found[number]
        header = run / "header.spice"
        first = read_text(header).splitlines()[:1]
        if first != [f"* {corner} sample {number}"]:
            raise MeasureError(f"{header}: not the header of {corner} sample {number}")
        conditions.add(read_condition(header))

        figures = read_printed(run / "command.log")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise MeasureError(f"{run}/command.log: no {', '.join(missing)}")
        lower = min(figures["iip2_difference_dbm"], figures["iip2_sum_dbm"])
        if abs(figures["iip2_dbm"] - lower) > 1e-3:
            raise MeasureError(f"{run}/command.log: iip2_dbm is not the lower product")
        measured.append(Sample(number, figures))
    if len(conditions) != 1:
        raise MeasureError(f"{runs}: samples ran at different conditions")
    return corner, conditions.pop(), measured


def check_summary(summary, corner, samples):
    """Fail unless signoff's printed spread of each figure is that of the samples.

    The summary is what this run of signoff printed, so a folder left by an
    earlier run cannot pass for this one.
    """
    figures = read_summaries(summary, BENCH).get(corner)
    if figures is None:
        raise MeasureError(f"{summary}: no mismatch summary at {corner}")
    for name in FIGURES:
        if name not in figures:
            raise MeasureError(f"{summary}: the summary at {corner} has no {name}")
        values = [sample.figures[name] for sample in samples]
        for printed, value in ((figures[name].low, min(values)), (figures[name].high, max(values))):
            if float(f"{value:.{SUMMARY_DIGITS}g}") != printed:
                raise MeasureError(
                    f"{summary}: {name} in the summary spans {figures[name].low:g} to "
                    f"{figures[name].high:g}, so it is not of this run")


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def mean_and_least(values):
    """Mean and least of the dBm figures."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no samples")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    return sum(values) / len(values), min(values)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def document(corner, condition, sources, digest, samples):
    process, vdd, temp = condition
    low, high = post.TONE_LOW / 1e6, post.TONE_HIGH / 1e6
    pin = dbm_peak(post.TONE_SOURCE_PEAK / 2)
    out = opening("iip2_check.rst : trimmed-die IIP2, generated by make iip2-check",
                  "misbal transistor IIP2 at the trimmed code")
    out += paragraph(
        "In misbal the complementary common-source pair cancels the "
        "second-order products of the common-gate device M1 only as well as "
        "the two paths are balanced, and the balance is set at production test "
        "by the 5-bit trim. The IIP2 row of the specification is judged on the "
        "error model after trim. The figures below give the transistors' IIP2 "
        "for the same case on a few mismatch draws, so that the two can be set "
        "side by side.")
    out += paragraph(
        "This file is generated by ``make iip2-check`` "
        "(misbal/iip2_check_report.py) and is rewritten by every run, so it "
        "must not be edited by hand. No row of the specification reads these "
        "figures, and nothing here is judged against a limit.")

    out += title("1. Conditions", "=")
    out += paragraph(
        "Every figure comes from one run of the command below, which runs "
        "misbal/iip2_check.py once for each sample.")
    out += ["::", "",
            f"    signoff sim signoff/iip2check/misbal_iip2check.toml {BENCH} \\",
            f"        --corner {corner} --samples {len(samples)} -j 2 --out build/iip2check/{corner}",
            ""]
    out += paragraph(
        f"The netlists simulated were: {sources}. Their copies in the run "
        f"folder hash to {digest}. The conditions are listed below.")
    out += table(
        ["Item", "Value"],
        [["Corner", f"{corner} (process {process}, {vdd:.2f} V, {temp:g} C)"],
         ["Mismatch samples", f"1 to {len(samples)}, seeds fixed by signoff"],
         ["Trim search", f"{TESTER_VDD:.1f} V and {TESTER_TEMP:g} C, on the balance at 1 GHz"],
         ["Two-tone test", f"{low:g} and {high:g} MHz at {pin:.0f} dBm each, "
                           "at the corner's supply and temperature"],
         ["Products", f"f2 - f1 at {high - low:g} MHz against {low:g} MHz, "
                      f"f1 + f2 at {high + low:g} MHz against {high:g} MHz"]])
    out.append("")
    out += paragraph(
        "Each sample is trimmed as the trim bench does it, and the code found "
        "is then held for the two-tone test. The two-tone start first repeats "
        "the trim's 1 GHz balance at the held code, and the bench fails unless "
        f"the two agree within {DRAW_TOLERANCE_DB:g} dB and {DRAW_TOLERANCE_DEG:g} "
        "degrees, which shows that both starts drew the same mismatch. The "
        "largest difference in this run was "
        f"{max(abs(sample.figures['draw_delta_db']) for sample in samples):.2g} dB.")

    out += title("2. Results", "=")
    out += paragraph(
        "The code, the imbalance left at the tester and at the corner, and "
        "the IIP2 of each product and the lower of the two are given below for "
        "every sample. The mean is that of the dBm figures.")
    lines = []
    for sample in samples:
        figures = sample.figures
        lines.append([str(sample.number), f"{figures['code']:g}",
                      f"{figures['imbalance_tester_db']:+.3f}", f"{figures['imbalance_db']:.3f}",
                      *(f"{figures[name]:+.2f}" for name in INTERCEPTS)])
    statistics = [mean_and_least(sample.figures[name] for sample in samples)
                  for name in INTERCEPTS]
    lines.append(["Mean", "", "", "", *(f"{mean:+.2f}" for mean, _ in statistics)])
    lines.append(["Least", "", "", "", *(f"{least:+.2f}" for _, least in statistics)])
    out += table(["Sample", "Code", "Tester (dB)", "Corner (dB)",
                  "f2 - f1 (dBm)", "f1 + f2 (dBm)", "IIP2 (dBm)"], lines)
    out.append("")

    sums = sum(sample.figures["iip2_sum_dbm"] <= sample.figures["iip2_difference_dbm"]
               for sample in samples)
    out += paragraph(
        f"The product at f1 + f2 is the lower in {sums} of {len(samples)} samples. "
        "The tester column is the signed imbalance at the code found, and the "
        "corner column the magnitude of the imbalance at the held code.")
    ends = [sample.number for sample in samples
            if sample.figures["code"] in (CODE_MIN, CODE_MAX)]
    if ends:
        out += paragraph(
            "The search ended at an end of the code range in sample "
            + ", ".join(str(number) for number in ends)
            + ", so the trim there may not have reached balance.")
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misbal.iip2_check_report")
    parser.add_argument("folder", help="out folder of signoff sim ... iip2check --samples N")
    parser.add_argument("--summary", required=True, help="what that signoff sim printed")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--doc", required=True)
    args = parser.parse_args(argv)

    try:
        corner, condition, samples = read_samples(args.folder, args.samples)
        check_summary(args.summary, corner, samples)
        sources = netlist_sources(args.folder)
        digest = netlist_digest(args.folder)
        text = document(corner, condition, sources, digest, samples)
    except MeasureError as error:
        print(f"iip2_check_report: {error}", file=sys.stderr)
        return 1

    Path(args.doc).write_text(text)
    for sample in samples:
        figures = sample.figures
        print(f"{corner} sample {sample.number}: code {figures['code']:g}, "
              + ", ".join(f"{name} {figures[name]:.2f}" for name in INTERCEPTS))
    print(f"written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
