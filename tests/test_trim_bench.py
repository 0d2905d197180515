# ---------------------------------------------------------------------------
# test_trim_bench.py : tests of the trim bench on a stub die
# ---------------------------------------------------------------------------
import cmath
import math

import pytest

from misbal import trim_bench
from misbal.trim_bench import Die, SimulationError

TESTER = (1.8, 27.0)
CORNER = (1.6, 125.0)

ENVIRONMENT = {
    "SIGNOFF_HEADER":  "models.spice",
    "SIGNOFF_NETLIST": "corner.spice",
    "SIGNOFF_VDD":     "1.6",
    "SIGNOFF_TEMP":    "125",
}


def plant(code, vdd, temp):
    """Signed (imbalance_db, phase_error_deg) of the stub die."""
    if (vdd, temp) == TESTER:
        return 0.3 * (20 - code), 0.7
    return 0.25 * (12 - code), -(1.5 + 0.05 * code)


def phasors(imbalance_db, phase_error_deg):
    vn = -0.4 * cmath.exp(0.2j)
    gain = 10 ** (imbalance_db / 20)
    rotation = cmath.exp(1j * math.radians(phase_error_deg))
    return -vn * gain * rotation, vn


@pytest.fixture
def simulated(tmp_path, monkeypatch):
    """Stub die on the plant above, returning the list of simulated keys."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)

    calls = []

    def simulate(die, code, vdd, temp):
        calls.append((code, vdd, temp))
        return phasors(*plant(code, vdd, temp))

    monkeypatch.setattr(Die, "simulate", simulate)
    return calls


def run(capsys):
    assert trim_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines)}


# --- trim at the tester, measure at the corner -----------------------------

def test_code_held_from_tester(simulated, capsys):
    figures = run(capsys)

    # Search at the tester only
    search = simulated[:-2]
    assert len(search) >= 5
    assert all((vdd, temp) == TESTER for _, vdd, temp in search)
    assert figures["code"] == 20
    assert figures["imbalance_tester_db"] == pytest.approx(0.0, abs=1e-9)

    # Held code and code 16 at the corner
    assert sorted(simulated[-2:]) == [(16, *CORNER), (20, *CORNER)]
    assert figures["imbalance_db"] == pytest.approx(2.0, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(2.5, abs=1e-3)
    assert figures["imbalance_pre_db"] == pytest.approx(-1.0, abs=1e-3)

    assert len(set(simulated)) == len(simulated)


def test_corner_at_tester_condition(simulated, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures = run(capsys)

    assert len(set(simulated)) == len(simulated)
    assert all((vdd, temp) == TESTER for _, vdd, temp in simulated)
    assert figures["code"] == 20
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(0.7, abs=1e-3)
    assert figures["imbalance_pre_db"] == pytest.approx(1.2, abs=1e-3)


# --- failures --------------------------------------------------------------

def failing(condition, fault):
    def simulate(die, code, vdd, temp):
        if (vdd, temp) != condition:
            return phasors(*plant(code, vdd, temp))
        if fault == "error":
            raise SimulationError("ngspice failed")
        return 0j, -0.4 + 0j
    return simulate


@pytest.mark.parametrize("condition", [TESTER, CORNER])
@pytest.mark.parametrize("fault", ["error", "zero"])
def test_failed_simulation(simulated, monkeypatch, capsys, condition, fault):
    monkeypatch.setattr(Die, "simulate", failing(condition, fault))
    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", *ENVIRONMENT])
def test_missing_environment(simulated, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""
    assert simulated == []
