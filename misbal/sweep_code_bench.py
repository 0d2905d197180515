# ---------------------------------------------------------------------------
# sweep_code_bench.py : balance against trim code on one die
# ---------------------------------------------------------------------------
"""Command bench ``sweep_code``: ``python3 -m misbal.sweep_code_bench``."""

import re
import sys
from pathlib import Path

from misbal.measure import MeasureError, balance
from misbal import spice
from misbal.spice import SimulationError
from misbal.trim import CODE_MAX, CODE_MIN, TrimError, search
from misbal.trim_bench import TESTER_TEMP, TESTER_VDD, Die

RECORD = "sweep_code.data"
COLUMNS = ("imbalance_db", "phase_error_deg",
           "tester_imbalance_db", "tester_phase_error_deg")

MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$",
                             re.IGNORECASE | re.MULTILINE)


class SweepError(RuntimeError):
    pass


def mismatch_off(header):
    """Fail unless the header sets the mismatch switch once, to 0."""
    text = Path(header).read_text(errors="replace")
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise SweepError(f"{header}: {len(found)} MC_MM_SWITCH lines, expected 1")
    if float(found[0]) != 0:
        raise SweepError(f"{header}: mismatch is on (MC_MM_SWITCH={found[0]}), "
                         "the sweep takes one die without it")


def sweep(die, vdd, temp):
    """Signed balance at every code, at the corner and at the tester."""
    rows = []
    for code in range(CODE_MIN, CODE_MAX + 1):
        corner = balance(*die.measure(code, vdd, temp))
        tester = balance(*die.measure(code, TESTER_VDD, TESTER_TEMP))
        rows.append((code, *corner, *tester))
    return rows


def write_record(path, rows):
    """wrdata layout, the code as the scale before every column."""
    lines = [" ".join(f"code {name}" for name in COLUMNS)]
    for code, *values in rows:
        lines.append(" ".join(f"{code:d} {value:.9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, header, netlist, vdd, temp = spice.signoff_environment()
    except SimulationError as error:
        print(f"sweep_code_bench: {error}", file=sys.stderr)
        return 2

    die = Die(folder, header, netlist)
    try:
        try:
            mismatch_off(header)
            rows = sweep(die, vdd, temp)
        finally:
            die.close()
        tester = {code: values[2] for code, *values in rows}
        trimmed = search(lambda code: tester[code])
    except (OSError, SweepError, SimulationError, MeasureError, TrimError) as error:
        print(f"sweep_code_bench: {error}", file=sys.stderr)
        return 1

    write_record(Path(folder) / RECORD, rows)
    _, imbalance, phase, _, _ = rows[trimmed.code - CODE_MIN]
    print(f"code = {trimmed.code}")
    print(f"imbalance_db = {abs(imbalance):.4f}")
    print(f"phase_error_deg = {abs(phase):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
