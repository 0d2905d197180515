# ---------------------------------------------------------------------------
# trim_bench.py : production trim of one die, simulated
# ---------------------------------------------------------------------------
"""Command bench ``trim``: ``python3 -m misbal.trim_bench``.

The code is searched once at the tester's condition and then held while
the die is measured at the corner's own supply and temperature, as a
trimmed part is used.
"""

import os
import sys
from pathlib import Path

from misbal.measure import MeasureError, balance, phasor, read_wrdata
from misbal.spice import SimulationError, run_ngspice
from misbal.trim import TrimError, search

ROOT = Path(__file__).resolve().parent.parent

# Tester
TESTER_VDD   = 1.8
TESTER_TEMP  = 27.0
NOMINAL_CODE = 16

# Repeat check
REPEAT_TOLERANCE_DB  = 1e-6
REPEAT_TOLERANCE_DEG = 1e-5

# Tone
FREQ        = 1e9
CYCLES      = 12
SETTLE      = 4e-9
SOURCE_PEAK = 6.325e-3

DECK = """misbal trim: {label}
.include {header}
.temp {temp}
.param vdd={vdd}
.param code={code}
.include {netlist}
.include {root}/netlist/misbal.spice
.include {root}/bench/fixture.sp
vs src 0 dc 0 sin(0 {peak} {freq})

.control
set num_threads=1
tran 5p {stop} 0 5p
linearize v(outp) v(outn)
wrdata {data} v(outp) v(outn)
.endc
.end
"""


class Die:
    """One mismatch sample of one process corner, measured at any condition."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.phasors = {}

    def measure(self, code, vdd, temp):
        key = (code, vdd, temp)
        if key not in self.phasors:
            self.phasors[key] = self.simulate(code, vdd, temp)
        return self.phasors[key]

    def simulate(self, code, vdd, temp):
        label = f"code{code}_{vdd:g}V_{temp:g}C"
        deck = f"trim_{label}.sp"
        data = f"trim_{label}.data"
        (self.folder / deck).write_text(DECK.format(
            label=label, header=self.header, netlist=self.netlist, root=ROOT,
            temp=temp, vdd=vdd, code=code, peak=SOURCE_PEAK, freq=FREQ,
            stop=SETTLE + CYCLES / FREQ, data=data))
        data = run_ngspice(self.folder, deck, data)

        t, (outp, outn) = read_wrdata(data, 2)
        return phasor(t, outp, FREQ, CYCLES), phasor(t, outn, FREQ, CYCLES)


def repeat_check(folder):
    """Run one sample's code-16 deck again and compare the two phasors."""
    folder = Path(folder)
    first = f"trim_code{NOMINAL_CODE}_{TESTER_VDD:g}V_{TESTER_TEMP:g}C"
    again = "trim_repeat"
    deck = (folder / f"{first}.sp").read_text()
    (folder / f"{again}.sp").write_text(deck.replace(f"{first}.data", f"{again}.data"))

    run_ngspice(folder, f"{again}.sp", f"{again}.data")

    measured = []
    for record in (first, again):
        t, (outp, outn) = read_wrdata(folder / f"{record}.data", 2)
        measured.append(balance(phasor(t, outp, FREQ, CYCLES), phasor(t, outn, FREQ, CYCLES)))
    return [b - a for a, b in zip(*measured)]


def main():
    if sys.argv[1:2] == ["--repeat"]:
        try:
            delta_db, delta_deg = repeat_check(sys.argv[2])
        except (IndexError, OSError, SimulationError, MeasureError) as error:
            print(f"trim_bench: repeat check failed: {error}", file=sys.stderr)
            return 1
        print(f"repeat_delta_db = {delta_db:.3g}")
        print(f"repeat_delta_deg = {delta_deg:.3g}")
        # A second draw would move the balance by tenths of a dB, solver noise by far less.
        same = abs(delta_db) < REPEAT_TOLERANCE_DB and abs(delta_deg) < REPEAT_TOLERANCE_DEG
        return 0 if same else 1

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim_bench: signoff environment incomplete: {error}", file=sys.stderr)
        return 2

    die = Die(folder, header, netlist)
    try:
        trimmed = search(lambda code: balance(*die.measure(code, TESTER_VDD, TESTER_TEMP))[0])
        imbalance, phase = balance(*die.measure(trimmed.code, corner_vdd, corner_temp))
        before, _ = balance(*die.measure(NOMINAL_CODE, corner_vdd, corner_temp))
    except (SimulationError, MeasureError, TrimError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    print(f"code = {trimmed.code}")
    print(f"imbalance_tester_db = {trimmed.imbalance_db:.4f}")
    print(f"imbalance_db = {abs(imbalance):.4f}")
    print(f"phase_error_deg = {abs(phase):.4f}")
    print(f"imbalance_pre_db = {before:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
