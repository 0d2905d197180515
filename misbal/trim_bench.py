# ---------------------------------------------------------------------------
# trim_bench.py : production trim of one die, simulated
# ---------------------------------------------------------------------------
"""Command bench ``trim``: ``python3 -m misbal.trim_bench``.

The code is searched once at the tester's condition and then held while
the die is measured at the corner's own supply and temperature, as a
trimmed part is used.
"""

import sys
from pathlib import Path

from misbal.measure import MeasureError, balance, phasor, read_wrdata
from misbal import spice
from misbal.spice import SimulationError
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
CYCLES      = 4
SETTLE      = 4e-9
STEP        = 20e-12
SOURCE_PEAK = 6.325e-3

# Trim pins, TRIM0 first, driven through the fixture's sources
PINS = [f"vtrim{bit}" for bit in range(5)]

# The chain in its fixture at one supply, temperature and code
CHAIN = """.include {header}
.temp {temp}
.param vdd={vdd}
.param code={code}
.param supply_ramp=0 enable_at=0
.include {netlist}
.include {root}/netlist/misbal.spice
.include {root}/bench/fixture.sp
"""

DECK = """misbal trim: {label}
""" + CHAIN + """vs src 0 dc 0 sin(0 {peak} {freq})

.option klu
.control
set num_threads=1
.endc
.end
"""

STEP_COMMANDS = """{pins}
tran {step} {stop} 0 {step}
linearize v(outp) v(outn)
wrdata {data} v(outp) v(outn)
destroy all
shell touch {marker}
"""


class Session:
    """One ngspice start in pipe mode at one supply and temperature.

    Every code is set by altering the trim pin sources, so the circuit is
    expanded once and every code sees the one mismatch draw of the start.
    Loading the drawn core's flat netlist costs several seconds, which a
    start for every code would repeat.
    """

    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder = Path(folder)
        self.vdd = vdd
        self.label = f"{vdd:g}V_{temp:g}C"
        self.steps = 0
        deck = self.folder / f"trim_{self.label}.sp"
        deck.write_text(DECK.format(
            label=self.label, header=header, netlist=netlist, root=ROOT,
            temp=temp, vdd=vdd, code=NOMINAL_CODE, peak=SOURCE_PEAK,
            freq=FREQ))
        self.log = self.folder / f"trim_{self.label}.log"
        self.process = spice.start_pipe(self.folder, deck.name, self.log)

    def run(self, code):
        """Transient at code, returning the path of its record."""
        self.steps += 1
        name = f"trim_{self.label}_code{code}_{self.steps}"
        data = self.folder / f"{name}.data"
        marker = self.folder / f"{name}.done"
        for path in (data, marker):
            if path.exists():
                path.unlink()
        pins = "\n".join(f"alter {pin} dc = {self.vdd * ((code >> bit) & 1):g}"
                          for bit, pin in enumerate(PINS))
        spice.send(self.process, STEP_COMMANDS.format(
            pins=pins, step=f"{STEP:g}", stop=f"{SETTLE + CYCLES / FREQ:g}",
            data=data.name, marker=marker.name))
        spice.wait_for(self.process, marker, self.log)
        if not data.exists():
            raise SimulationError(f"ngspice wrote no {data.name}, see {self.log.name}")
        return data

    def close(self):
        spice.finish(self.process, self.log)


class Die:
    """One mismatch sample of one process corner, measured at any condition."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.phasors = {}
        self.sessions = {}

    def measure(self, code, vdd, temp):
        key = (code, vdd, temp)
        if key not in self.phasors:
            self.phasors[key] = self.simulate(code, vdd, temp)
        return self.phasors[key]

    def simulate(self, code, vdd, temp):
        if (vdd, temp) not in self.sessions:
            self.sessions[(vdd, temp)] = Session(
                self.folder, self.header, self.netlist, vdd, temp)
        t, (outp, outn) = read_wrdata(self.sessions[(vdd, temp)].run(code), 2)
        return phasor(t, outp, FREQ, CYCLES), phasor(t, outn, FREQ, CYCLES)

    def close(self):
        """End every session, failing if any logged an error."""
        sessions, self.sessions = list(self.sessions.values()), {}
        for session in sessions:
            session.close()


def repeat_check(folder):
    """Measure code 16 at the tester in two new sessions and compare them.

    The sessions use the header and netlist of the sample in folder, so the
    check shows that the seed, not the start, fixes the mismatch draw.
    """
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.exists():
            raise SimulationError(f"no {path}")
    measured = []
    for attempt in ("first", "second"):
        work = folder / f"repeat_{attempt}"
        work.mkdir(exist_ok=True)
        die = Die(work, header, netlist)
        try:
            measured.append(balance(*die.measure(NOMINAL_CODE, TESTER_VDD, TESTER_TEMP)))
        finally:
            die.close()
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
        folder, header, netlist, corner_vdd, corner_temp = spice.signoff_environment()
    except SimulationError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 2

    die = Die(folder, header, netlist)
    try:
        try:
            trimmed = search(lambda code: balance(*die.measure(code, TESTER_VDD, TESTER_TEMP))[0])
            imbalance, phase = balance(*die.measure(trimmed.code, corner_vdd, corner_temp))
            before, _ = balance(*die.measure(NOMINAL_CODE, corner_vdd, corner_temp))
        finally:
            die.close()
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
