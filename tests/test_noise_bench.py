# ---------------------------------------------------------------------------
# test_noise_bench.py : noise figure reduction of bench/noise.sp
# ---------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "bench" / "noise.sp"


def control_block():
    text = NOISE_DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, temp, circuit):
    deck = tmp_path / "toy.sp"
    deck.write_text(f"noise reduction on a known network\n.temp {temp}\n"
                    f"{circuit}\n{control_block()}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(nf_\w+_db) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items() if value}


# 50 ohm source into a 50 ohm shunt at the circuit temperature T: the shunt
# adds T/290 of the source's own noise, so F = 1 + T/290.
MATCHED = """vs src 0 dc 0 ac 1
rsrc src port 50
rload port 0 50
vp port outp 0
vn outn 0 0
"""


@pytest.mark.parametrize("temp", [85.0, 27.0, -40.0])
def test_shunt_load_gives_known_noise_figure(tmp_path, temp):
    figures = run(tmp_path, temp, MATCHED)
    expected = 10 * math.log10(1 + (temp + 273.15) / 290.0)
    for name in ("nf_max_db", "nf_300_db", "nf_915_db"):
        assert figures[name] == pytest.approx(expected, abs=0.01)


def test_source_is_held_at_290_kelvin_hot_and_cold(tmp_path):
    hot = run(tmp_path, 85.0, MATCHED)["nf_300_db"]
    cold = run(tmp_path, -40.0, MATCHED)["nf_300_db"]
    # only the load's temperature may move the figure
    assert hot - cold == pytest.approx(
        10 * math.log10((1 + 358.15 / 290) / (1 + 233.15 / 290)), abs=0.01)


def test_missing_source_resistor_gives_no_figure(tmp_path):
    figures = run(tmp_path, 27.0, MATCHED.replace("rsrc src port 50", "rother src port 50"))
    assert figures == {}
