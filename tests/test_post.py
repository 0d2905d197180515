# ---------------------------------------------------------------------------
# test_post.py : tests of the transient bench figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from misbal import post
from misbal.measure import MeasureError

VDD = 1.8
COMMON_MODE = 0.9


def write_record(path, t, *vectors):
    """Write vectors as ngspice wrdata does, the scale before each one."""
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def time_axis(stop, step):
    return np.arange(round(stop / step) + 1) * step


def write_tran(folder, gain_db=20.0, current=5e-3, stop=43e-9):
    t = time_axis(stop, 5e-12)
    amplitude = 10 ** (gain_db / 20) * post.TRAN_SOURCE_PEAK / 2
    vout = amplitude * np.cos(2 * np.pi * post.TRAN_FREQ * t + 0.5)

    # Supply current into vsup, doubled during settling
    isup = np.where(t < 5e-9, -2 * current, -current)
    vsup = np.full_like(t, VDD)

    write_record(folder / "tran.data", t, COMMON_MODE + vout / 2,
                 COMMON_MODE - vout / 2, isup, vsup)


def write_iip3(folder, im3_low=1e-4, im3_high=1e-4, difference=1e-5, total=1e-5,
               stop=40e-9):
    t = time_axis(stop, 4e-12)
    tones = [(900e6, 0.1), (1000e6, 0.1), (800e6, im3_low), (1100e6, im3_high),
             (100e6, difference), (1900e6, total)]
    vout = sum(amplitude * np.cos(2 * np.pi * freq * t + 0.3 * k)
               for k, (freq, amplitude) in enumerate(tones))
    write_record(folder / "iip3.data", t, COMMON_MODE + vout / 2,
                 COMMON_MODE - vout / 2)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# --- tran ------------------------------------------------------------------

def test_tran_gain_and_power(folder):
    write_tran(folder, gain_db=20.0, current=5e-3)
    figures = post.tran()
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1e3 * VDD * 5e-3, rel=1e-3)


def test_tran_from_working_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    write_tran(tmp_path, gain_db=12.0, current=2e-3)
    assert post.main(["post", "tran"]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["gain_db"]) == pytest.approx(12.0, abs=0.01)
    assert float(printed["power_mw"]) == pytest.approx(3.6, rel=1e-3)


# --- iip3 ------------------------------------------------------------------

@pytest.mark.parametrize("im3_low, im3_high, expected", [
    (1e-4, 1e-4, 0.0),                         # 60 dBc
    (1e-4, 2e-4, -30.0 + 20 * math.log10(500) / 2),
    (2e-4, 1e-4, -30.0 + 20 * math.log10(500) / 2),
])
def test_iip3_lower_product(folder, im3_low, im3_high, expected):
    write_iip3(folder, im3_low, im3_high)
    assert post.iip3()["iip3_dbm"] == pytest.approx(expected, abs=0.02)


# IIP2 = pin + (P1 - P2): -30 dBm in, 0.1 V against 10 uV is 80 dB, +50 dBm
@pytest.mark.parametrize("difference, total", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_iip2_products_apart(folder, difference, total):
    write_iip3(folder, difference=difference, total=total)
    figures = post.iip3()
    lower = 50.0 - 20 * math.log10(2)
    expected = {1e-5: 50.0, 2e-5: lower}
    assert figures["iip2_difference_code16_dbm"] == pytest.approx(expected[difference], abs=0.02)
    assert figures["iip2_sum_code16_dbm"] == pytest.approx(expected[total], abs=0.02)
    assert figures["iip2_code16_dbm"] == pytest.approx(lower, abs=0.02)


# --- bad records -----------------------------------------------------------

WRITERS = {"tran": write_tran, "iip3": write_iip3}


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    text = path.read_text()
    path.write_text(text[:-20])


@pytest.mark.parametrize("bench", ["tran", "iip3"])
@pytest.mark.parametrize("fault", ["missing", "garbled", "truncated", "short"])
def test_bad_record_raises(folder, capsys, bench, fault):
    path = folder / f"{bench}.data"
    if fault == "short":
        WRITERS[bench](folder, stop=20e-9)
    elif fault != "missing":
        WRITERS[bench](folder)
        {"garbled": garble, "truncated": truncate}[fault](path)

    with pytest.raises(MeasureError):
        getattr(post, bench)()
    assert post.main(["post", bench]) != 0
    assert capsys.readouterr().out == ""
