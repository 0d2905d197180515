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


def tone(t, gain_db, phase=0.5):
    """Differential output of the tran bench's tone at gain_db."""
    amplitude = 10 ** (gain_db / 20) * post.TRAN_SOURCE_PEAK / 2
    return amplitude * np.cos(2 * np.pi * post.TRAN_FREQ * t + phase)


def write_pair(path, t, vout):
    write_record(path, t, COMMON_MODE + vout / 2, COMMON_MODE - vout / 2)


def write_enable(folder, gain_db=20.0, reference_db=20.0, ratio=0.1, tau=20e-9,
                 edge=100e-9, stop=300e-9, ramp=0.0, en_high=VDD):
    """Output waking from ratio times its final amplitude after EN rises."""
    t = time_axis(stop, 20e-12)
    after = np.clip(t - edge, 0.0, None)
    envelope = 1 - (1 - ratio) * np.exp(-after / tau)
    vout = envelope * tone(t, gain_db) + ramp * np.clip(after / 150e-9, 0.0, 1.0)

    # EN rises over 100 ps and crosses half its level at edge
    en = en_high * np.clip((t - edge) / 100e-12 + 0.5, 0.0, 1.0)
    write_record(folder / "enable.data", t, COMMON_MODE + vout / 2,
                 COMMON_MODE - vout / 2, en)

    reference = time_axis(43e-9, 20e-12)
    write_pair(folder / "enable_ref.data", reference, tone(reference, reference_db, 1.1))


def write_startup(folder, gain_db=20.0, reference_db=20.0, stop=43e-9):
    ramped = 5e-6 + time_axis(stop, 20e-12)
    write_pair(folder / "startup.data", ramped, tone(ramped, gain_db))
    reference = time_axis(stop, 20e-12)
    write_pair(folder / "startup_ref.data", reference, tone(reference, reference_db, 1.1))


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


# --- enable ----------------------------------------------------------------

PERIOD = 1 / post.TRAN_FREQ


# The amplitude lies within 0.5 dB of its final value x after the edge:
#   rising from 0.1:  0.9 exp(-x/tau) = 1 - 10**(-0.5/20) = 0.0559, x = tau ln 16.09
#   falling from 3:   2.0 exp(-x/tau) = 10**(0.5/20) - 1  = 0.0593, x = tau ln 33.75
# The end of the first cycle inside the tolerance falls 0.5 to 1.5 periods
# after x.
@pytest.mark.parametrize("ratio, expected", [(0.1, 55.56e-9), (3.0, 70.38e-9)],
                         ids=["rising", "falling"])
def test_enable_wake_time(folder, ratio, expected):
    write_enable(folder, ratio=ratio)
    wake = post.enable()["wake_time_us"] * 1e-6
    assert expected + 0.4 * PERIOD <= wake <= expected + 1.5 * PERIOD


def test_enable_wake_time_counts_from_the_edge(folder):
    write_enable(folder, edge=100e-9)
    early = post.enable()["wake_time_us"]
    write_enable(folder, edge=160e-9, stop=360e-9)
    assert post.enable()["wake_time_us"] == pytest.approx(early, abs=1e-6)


def test_enable_wake_time_ignores_output_ramp(folder):
    write_enable(folder)
    plain = post.enable()["wake_time_us"]
    write_enable(folder, ramp=1.0)
    assert post.enable()["wake_time_us"] == plain


@pytest.mark.parametrize("gain_db, reference_db", [(20.3, 20.0), (20.0, 20.3)],
                         ids=["above", "below"])
def test_enable_gain_error_is_a_magnitude(folder, gain_db, reference_db):
    write_enable(folder, gain_db=gain_db, reference_db=reference_db)
    assert post.enable()["enable_gain_error_db"] == pytest.approx(0.3, abs=0.005)


def test_enable_printed(folder, capsys):
    write_enable(folder, gain_db=18.0, reference_db=18.1)
    assert post.main(["post", "enable"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["enable_gain_error_db", "wake_time_us"]
    assert float(printed["wake_time_us"]) == pytest.approx(0.0562, abs=0.0012)
    assert float(printed["enable_gain_error_db"]) == pytest.approx(0.1, abs=0.005)


# --- startup ---------------------------------------------------------------

@pytest.mark.parametrize("gain_db, reference_db", [(17.9, 17.8), (17.8, 17.9)],
                         ids=["above", "below"])
def test_startup_gain_change_is_a_magnitude(folder, gain_db, reference_db):
    write_startup(folder, gain_db=gain_db, reference_db=reference_db)
    figures = post.startup()
    assert figures["startup_gain_db"] == pytest.approx(gain_db, abs=0.02)
    assert figures["reference_gain_db"] == pytest.approx(reference_db, abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(0.1, abs=0.002)


def test_startup_printed(folder, capsys):
    write_startup(folder, gain_db=6.0, reference_db=17.8)
    assert post.main(["post", "startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_change_db"]) == pytest.approx(11.8, abs=0.002)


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


def spoil(path, word):
    lines = path.read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = word
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


ENABLE_FAULTS = {
    "missing":           lambda folder: (folder / "enable.data").unlink(),
    "missing reference": lambda folder: (folder / "enable_ref.data").unlink(),
    "garbled":           lambda folder: garble(folder / "enable.data"),
    "garbled reference": lambda folder: garble(folder / "enable_ref.data"),
    "truncated":         lambda folder: truncate(folder / "enable.data"),
    "nan":               lambda folder: spoil(folder / "enable.data", "nan"),
    "short":             lambda folder: write_enable(folder, stop=130e-9),
    "short reference":   lambda folder: write_pair(folder / "enable_ref.data",
                                                   time_axis(30e-9, 20e-12),
                                                   tone(time_axis(30e-9, 20e-12), 20.0)),
    "never settles":     lambda folder: write_enable(folder, tau=200e-9),
    "no edge":           lambda folder: write_enable(folder, en_high=0.0),
    "edge before record": lambda folder: write_enable(folder, edge=-1e-9),
}


@pytest.mark.parametrize("fault", ENABLE_FAULTS)
def test_bad_enable_record_raises(folder, capsys, fault):
    write_enable(folder)
    ENABLE_FAULTS[fault](folder)
    with pytest.raises(MeasureError):
        post.enable()
    assert post.main(["post", "enable"]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["startup.data", "startup_ref.data"])
@pytest.mark.parametrize("fault", ["missing", "garbled", "truncated", "nan", "short"])
def test_bad_startup_record_raises(folder, capsys, name, fault):
    write_startup(folder)
    path = folder / name
    if fault == "missing":
        path.unlink()
    elif fault == "short":
        t = time_axis(30e-9, 20e-12)
        write_pair(path, t, tone(t, 20.0))
    elif fault == "nan":
        spoil(path, "nan")
    else:
        {"garbled": garble, "truncated": truncate}[fault](path)

    with pytest.raises(MeasureError):
        post.startup()
    assert post.main(["post", "startup"]) != 0
    assert capsys.readouterr().out == ""
