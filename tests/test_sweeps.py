# ---------------------------------------------------------------------------
# test_sweeps.py : tests of the sweep measurements, records and code bench
# ---------------------------------------------------------------------------
import cmath
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from misbal import sweep_code_bench, sweeps
from misbal.measure import MeasureError, phasor
from misbal.sweep_code_bench import Die, SweepError, mismatch_off
from misbal.sweeps import (Code, Frequency, Results, Tones, band_worst, document,
                           extracted, fit_slope, in_band, limits, load, misses_in_band,
                           outside, powers_argument, read_time, read_tone_runs,
                           slope_near)
from misbal.measure import windowed_phasor

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
WINDOW = 30e-9


def uneven_grid(stop, mean_step=4e-12, seed=1):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.3, 1.7, size=int(stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_record(path, t, columns):
    lines = [" ".join(f"{x:.12e} {column[k]:.12e}" for column in columns)
             for k, x in enumerate(t)]
    Path(path).write_text("\n".join(lines) + "\n")


def level_db(tone):
    return 20 * math.log10(abs(tone))


# --- windowed phasor -------------------------------------------------------

def test_phasor_amplitude_and_phase():
    t = uneven_grid(40e-9)
    v = 0.37 * np.cos(2 * np.pi * 1e9 * t + math.radians(40.0))
    tone = windowed_phasor(t, v, 1e9, WINDOW)
    assert abs(tone) == pytest.approx(0.37, rel=0.002)
    assert math.degrees(cmath.phase(tone)) == pytest.approx(40.0, abs=0.2)

    sine = windowed_phasor(t, np.sin(2 * np.pi * 0.9e9 * t), 0.9e9, WINDOW)
    assert abs(sine) == pytest.approx(1.0, rel=0.002)
    assert math.degrees(cmath.phase(sine)) == pytest.approx(-90.0, abs=0.2)


def test_phasor_finds_weak_product_beside_tones_and_settling():
    t = uneven_grid(40e-9, seed=2)
    settling = 2e-3 * np.exp(-t / 100e-9)
    v = (0.05 * np.sin(2 * np.pi * 0.9e9 * t) + 0.05 * np.sin(2 * np.pi * 1.0e9 * t)
         + 5e-6 * np.cos(2 * np.pi * 0.8e9 * t) + settling + 0.7)
    product = windowed_phasor(t, v, 0.8e9, WINDOW)
    assert level_db(product) == pytest.approx(level_db(5e-6), abs=0.1)

    # The plain window reads the same product several dB high.
    plain = phasor(t, v, 0.8e9, 24)
    assert level_db(plain) > level_db(5e-6) + 3.0


@pytest.mark.parametrize("freq, stop", [(0.95e9, 40e-9), (1e9, 20e-9)])
def test_phasor_rejects_broken_cycles_and_short_record(freq, stop):
    t = uneven_grid(stop, seed=3)
    with pytest.raises(MeasureError):
        windowed_phasor(t, np.cos(2 * np.pi * 1e9 * t), freq, WINDOW)


def test_phasor_rejects_bad_samples():
    t = uneven_grid(40e-9, seed=4)
    v = np.cos(2 * np.pi * 1e9 * t)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        windowed_phasor(t, bad, 1e9, WINDOW)
    with pytest.raises(MeasureError):
        windowed_phasor(t[::-1], v, 1e9, WINDOW)
    with pytest.raises(MeasureError):
        windowed_phasor(t, v[:-1], 1e9, WINDOW)


# --- band picks ------------------------------------------------------------

GRID = np.round(np.arange(0.1e9, 3.0e9 + 1, 0.01e9))


@pytest.mark.parametrize("direction", [1, -1])
def test_band_worst_in_both_orders(direction):
    values = direction * (GRID / 1e9)
    least, at = band_worst(GRID, values, "min")
    greatest, greatest_at = band_worst(GRID, values, "max")
    if direction > 0:
        assert (least, at) == pytest.approx((0.3, 0.3e9))
        assert (greatest, greatest_at) == pytest.approx((1.0, 1.0e9))
    else:
        assert (least, at) == pytest.approx((-1.0, 1.0e9))
        assert (greatest, greatest_at) == pytest.approx((-0.3, 0.3e9))


def test_band_worst_ignores_points_outside_band():
    values = np.full(GRID.shape, 12.0)
    values[GRID < 0.3e9 - 1] = 2.0
    values[GRID > 1.0e9 + 1] = 2.0
    values[np.argmin(np.abs(GRID - 0.65e9))] = 11.0
    assert band_worst(GRID, values, "min") == pytest.approx((11.0, 0.65e9))


def test_band_edges_must_be_on_the_grid():
    frequency, _ = sweeps.read_wrdata(CASES / "sweep_ac_offgrid.data", 2)
    with pytest.raises(MeasureError):
        in_band(frequency)
    with pytest.raises(MeasureError):
        band_worst(GRID, GRID[:-1], "min")
    with pytest.raises(MeasureError):
        band_worst(GRID, GRID, "worst")


def test_misses_grouped_by_run_of_points():
    values = np.full(GRID.shape, -12.0)
    bad = (GRID >= 0.95e9 - 1) & (GRID <= 1.0e9 + 1)
    values[bad] = np.linspace(-9.9, -9.5, int(bad.sum()))
    values[np.argmin(np.abs(GRID - 0.5e9))] = -10.0          # at the limit, met
    values[np.argmin(np.abs(GRID - 2.0e9))] = -3.0           # outside the band
    found = misses_in_band(GRID, values, (-10.0, "max", "dB"))
    assert len(found) == 1
    start, stop, count, worst, at = found[0]
    assert (start, stop, count) == pytest.approx((0.95e9, 1.0e9, 6))
    assert (worst, at) == pytest.approx((-9.5, 1.0e9))

    gain = np.full(GRID.shape, 17.0)
    gain[np.argmin(np.abs(GRID - 0.4e9))] = 9.0
    gain[np.argmin(np.abs(GRID - 0.8e9))] = 8.0
    found = misses_in_band(GRID, gain, (10.0, "min", "dB"))
    assert [entry[0] for entry in found] == pytest.approx([0.4e9, 0.8e9])
    assert [entry[3] for entry in found] == pytest.approx([9.0, 8.0])

    gain[np.argmin(np.abs(GRID - 0.5e9))] = np.nan
    with pytest.raises(MeasureError):
        misses_in_band(GRID, gain, (10.0, "min", "dB"))


def test_outside_by_side():
    assert outside(9.99, (10.0, "min", "dB")) and not outside(10.0, (10.0, "min", "dB"))
    assert outside(5.01, (5.0, "max", "dB")) and not outside(5.0, (5.0, "max", "dB"))


# --- slopes ----------------------------------------------------------------

def test_fit_slope_known_lines():
    pins = np.array([-45.0, -42.5, -40.0, -37.5, -35.0])
    assert fit_slope(pins, 3 * pins - 30) == pytest.approx((3.0, -30.0))
    assert fit_slope(pins[::-1], (pins + 18)[::-1]) == pytest.approx((1.0, 18.0))
    assert fit_slope(pins, -2 * pins) == pytest.approx((-2.0, 0.0))


def test_fit_slope_rejects_bad_input():
    with pytest.raises(MeasureError):
        fit_slope([-45.0, -40.0], [-120.0, -105.0])
    with pytest.raises(MeasureError):
        fit_slope([-45.0, -40.0, -35.0], [-120.0, float("nan"), -90.0])
    with pytest.raises(MeasureError):
        fit_slope([-40.0, -40.0, -40.0], [-1.0, -2.0, -3.0])
    with pytest.raises(MeasureError):
        fit_slope([-45.0, -40.0, -35.0], [-1.0, -2.0])


def test_slope_near_its_order():
    assert slope_near(2.95, 3) and slope_near(1.04, 1)
    assert not slope_near(2.0, 3) and not slope_near(-3.0, 3) and not slope_near(2.0, 1)


# --- two-tone records -------------------------------------------------------

def two_tone(path, source_peak, levels, high_source_peak=None):
    """Record with the source tones and output products of given peak volts."""
    t = uneven_grid(40e-9, seed=5)
    high_source_peak = source_peak if high_source_peak is None else high_source_peak
    source = (source_peak * np.sin(2 * np.pi * 0.9e9 * t)
              + high_source_peak * np.sin(2 * np.pi * 1.0e9 * t))
    output = sum(peak * np.cos(2 * np.pi * freq * t) for freq, peak in levels.items())
    write_record(path, t, [0.8 + output / 2, 0.8 - output / 2, source])


PRODUCT_PEAKS = {0.9e9: 0.1, 1.0e9: 0.1, 0.8e9: 1e-4, 1.1e9: 2e-4, 0.1e9: 1e-3, 1.9e9: 3e-4}


def test_tones_known_intercepts(tmp_path):
    two_tone(tmp_path / "a.data", 20e-3, PRODUCT_PEAKS)
    tones = Tones(tmp_path / "a.data")
    assert tones.pin == pytest.approx(-30.0, abs=0.02)
    assert tones.levels["f1"] == pytest.approx(-10.0, abs=0.02)
    assert tones.levels["2f2-f1"] == pytest.approx(-63.98, abs=0.05)
    # lower of 0.0 and -3.0 dBm
    assert tones.iip3() == pytest.approx(-3.01, abs=0.05)
    # lower of +10.0 and +19.5 dBm
    assert tones.iip2() == pytest.approx(10.0, abs=0.05)


def test_tones_worst_in_both_orders(tmp_path):
    swapped = dict(PRODUCT_PEAKS)
    swapped[0.8e9], swapped[1.1e9] = PRODUCT_PEAKS[1.1e9], PRODUCT_PEAKS[0.8e9]
    swapped[0.1e9], swapped[1.9e9] = PRODUCT_PEAKS[1.9e9], PRODUCT_PEAKS[0.1e9]
    two_tone(tmp_path / "b.data", 20e-3, swapped)
    tones = Tones(tmp_path / "b.data")
    assert tones.iip3() == pytest.approx(-3.01, abs=0.05)
    assert tones.iip2() == pytest.approx(10.0, abs=0.05)


def test_tones_unequal_source_and_missing_record(tmp_path):
    two_tone(tmp_path / "c.data", 20e-3, PRODUCT_PEAKS, high_source_peak=25e-3)
    with pytest.raises(MeasureError):
        Tones(tmp_path / "c.data")
    with pytest.raises(MeasureError):
        Tones(tmp_path / "absent.data")


def tone_runs(tmp_path, peaks):
    folder = tmp_path / "spec" / "sweep_iip3"
    for k, peak in enumerate(peaks):
        run = folder / f"tt_tone_dbm_{k}"
        run.mkdir(parents=True)
        two_tone(run / sweeps.TONE_RECORD, peak, PRODUCT_PEAKS)
    return tmp_path


def test_tone_runs_match_the_listed_powers(tmp_path):
    # -30 and -40 dBm available, listed in the other order
    run = tone_runs(tmp_path, [20e-3, 6.325e-3])
    tones = read_tone_runs(run, "tt", [-30.0, -40.0])
    assert [tone.pin for tone in tones] == pytest.approx([-40.0, -30.0], abs=0.02)
    with pytest.raises(MeasureError):
        read_tone_runs(run, "tt", [-40.0, -30.0, -20.0])
    with pytest.raises(MeasureError):
        read_tone_runs(run, "tt", [-40.0, -35.0])
    with pytest.raises(MeasureError):
        read_tone_runs(run, "ss_hot", [-40.0, -30.0])


def test_tone_run_without_record_fails(tmp_path):
    run = tone_runs(tmp_path, [20e-3, 6.325e-3])
    (tmp_path / "spec" / "sweep_iip3" / "tt_tone_dbm_9").mkdir()
    with pytest.raises(MeasureError):
        read_tone_runs(run, "tt", [-30.0, -40.0, -50.0])


# --- frequency and code records --------------------------------------------

def test_frequency_record_checks(tmp_path):
    shutil.copy(CASES / "sweep_ac_offgrid.data", tmp_path / sweeps.AC_RECORD)
    with pytest.raises(MeasureError):
        Frequency(tmp_path)
    write_record(tmp_path / sweeps.AC_RECORD, GRID, [17 - GRID / 1e9, -20 + GRID / 1e9])
    shutil.copy(CASES / "sweep_noise_garbled.data", tmp_path / sweeps.NOISE_RECORD)
    with pytest.raises(MeasureError):
        Frequency(tmp_path)
    (tmp_path / sweeps.NOISE_RECORD).unlink()
    with pytest.raises(MeasureError):
        Frequency(tmp_path)
    write_record(tmp_path / sweeps.NOISE_RECORD, GRID, [3 + GRID / 1e9])
    record = Frequency(tmp_path)
    assert band_worst(record.noise_frequency, record.nf, "max") == pytest.approx((4.0, 1e9))


def test_code_record_held_from_tester(tmp_path):
    shutil.copy(CASES / "sweep_code_plant.data", tmp_path / sweeps.CODE_RECORD)
    code = Code(tmp_path)
    assert code.trimmed.code == 20
    assert code.held() == pytest.approx((-2.0, -2.5))


def test_code_record_missing_code_fails(tmp_path):
    shutil.copy(CASES / "sweep_code_missing.data", tmp_path / sweeps.CODE_RECORD)
    with pytest.raises(MeasureError):
        Code(tmp_path)
    with pytest.raises(MeasureError):
        Code(tmp_path / "absent")


# --- code bench on a stub die ----------------------------------------------

def plant(code, vdd, temp):
    if (vdd, temp) == (1.8, 27.0):
        return 0.3 * (20 - code), 0.7
    return 0.25 * (12 - code), -(1.5 + 0.05 * code)


def phasors(imbalance_db, phase_error_deg):
    vn = -0.4 * cmath.exp(0.2j)
    gain = 10 ** (imbalance_db / 20)
    return -vn * gain * cmath.exp(1j * math.radians(phase_error_deg)), vn


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "sweep_header_off.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setattr(Die, "simulate",
                        lambda die, code, vdd, temp: phasors(*plant(code, vdd, temp)))
    return tmp_path


def test_code_bench_sweeps_every_code(bench, capsys):
    assert sweep_code_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["code"]) == 20
    assert float(printed["imbalance_db"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["phase_error_deg"]) == pytest.approx(2.5, abs=1e-3)

    code = Code(bench)
    assert code.trimmed.code == 20
    assert code.imbalance[0] == pytest.approx(3.0, abs=1e-6)
    assert code.tester_imbalance[31] == pytest.approx(-3.3, abs=1e-6)


def test_code_bench_fails_with_mismatch_on(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "sweep_header_on.spice"))
    assert sweep_code_bench.main() == 1
    assert not (bench / sweeps.CODE_RECORD).exists()


def test_mismatch_switch_read_from_header():
    mismatch_off(CASES / "sweep_header_off.spice")
    for name in ("sweep_header_on.spice", "sweep_header_none.spice"):
        with pytest.raises(SweepError):
            mismatch_off(CASES / name)


# --- configuration and Makefile --------------------------------------------

def test_limits_come_from_the_specification():
    _, rows = load(sweeps.CONFIG, ROOT)
    found = limits(rows)
    assert found["gain"][:2] == (10.0, "min")
    assert found["noise_figure"][:2] == (5.0, "max")
    assert found["s11"][:2] == (-10.0, "max")
    assert found["imbalance"][:2] == (0.5, "max")
    assert found["phase"][:2] == (5.0, "max")
    assert found["iip3"][:2] == (-12.0, "min")
    with pytest.raises(MeasureError):
        limits([row for row in rows if row["name"] != "s11"])


def test_makefile_runs_the_configured_corners_and_powers():
    corners, _ = load(sweeps.CONFIG, ROOT)
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^SWEEP_CORNERS\s*:=\s*(\S+)", text, flags=re.M)
    assert listed[1].split(",") == [corner["name"] for corner in corners]
    powers = powers_argument(re.search(r"^SWEEP_POWERS\s*:=\s*(\S+)", text, flags=re.M)[1])
    assert min(powers) <= -45 and max(powers) >= -25
    assert sum(power <= sweeps.FIT_HIGHEST_DBM for power in powers) >= 3


def test_powers_argument_rejects_garbled_lists():
    assert powers_argument("-45,-42.5") == [-45.0, -42.5]
    for text in ("-45,,-40", "-45;-40", "-45,-45", "-45,nan"):
        with pytest.raises(Exception):
            powers_argument(text)


# --- run records ------------------------------------------------------------

def test_run_time_needs_exit_zero():
    assert read_time(CASES / "sweep_time_ok.time", "sweep_code") == 325
    for name in ("sweep_time_failed.time", "sweep_time_garbled.time", "absent.time"):
        with pytest.raises(MeasureError):
            read_time(CASES / name, "sweep_code")
    with pytest.raises(MeasureError):
        read_time(CASES / "sweep_time_ok.time", "sweep_iip3")


def test_runs_must_hold_the_extracted_core():
    assert "misbal_core extracted" in extracted(CASES / "sweep_netlists_extracted")
    assert extracted(CASES / "sweep_netlists_drawn") == (
        "misbal_bias, misbal_core extracted, misbal_ind from schematics")
    with pytest.raises(MeasureError):
        extracted(CASES / "sweep_netlists_schematic")
    with pytest.raises(MeasureError):
        extracted(CASES / "absent")


# --- misses and document ----------------------------------------------------

class StubTone:
    def __init__(self, pin, intercept):
        self.pin = pin
        self.intercept = intercept
        self.levels = {name: pin for name, _, _, _ in sweeps.PRODUCTS}
        self.plain = dict(self.levels)

    def iip3(self):
        return self.intercept

    def iip2(self):
        return 20.0


def stub_results(tmp_path, s11_edge, intercept, slope_2f1_f2):
    _, rows = load(sweeps.CONFIG, ROOT)
    shutil.copy(CASES / "sweep_code_plant.data", tmp_path / sweeps.CODE_RECORD)
    results = object.__new__(Results)
    results.corners = ["tt", "ss_hot"]
    results.limits = limits(rows)
    results.powers = [-45.0, -40.0, -35.0]
    results.sources = {sweeps.FREQUENCY_RUN: "misbal_core extracted"}
    results.digest = "0123456789ab"
    results.seconds = {sweeps.FREQUENCY_RUN: 1, sweeps.CODE_RUN: 2, sweeps.IIP3_RUN: 3}

    s11 = -20 + 10 * (GRID / 1e9)
    edge = s11.copy()
    edge[(GRID >= 0.98e9 - 1) & (GRID <= 1.0e9 + 1)] = s11_edge
    results.frequency = {}
    for corner, curve in (("tt", s11), ("ss_hot", edge)):
        record = object.__new__(Frequency)
        record.frequency = record.noise_frequency = GRID
        record.gain, record.nf, record.s11 = 17 - GRID / 1e9, 3 + GRID / 1e9, curve
        results.frequency[corner] = record
    results.code = {corner: Code(tmp_path) for corner in results.corners}
    results.tones = [StubTone(-45.0, 3.0), StubTone(-40.0, intercept), StubTone(-35.0, 2.0)]
    results.slopes = {name: float(order) for name, _, order, _ in sweeps.PRODUCTS}
    results.slopes["2f1-f2"] = slope_2f1_f2
    results.fit_points = 3
    return results


def test_every_miss_is_listed(tmp_path):
    results = stub_results(tmp_path, s11_edge=-9.0, intercept=-13.0, slope_2f1_f2=2.0)
    misses = results.misses()
    kinds = sorted((sweep, corner) for sweep, corner, *_ in misses)
    # The plant holds code 20 at -2.0 dB at both corners.
    assert kinds == [("IIP3", "tt"), ("Imbalance", "ss_hot"), ("Imbalance", "tt"),
                     ("S11", "ss_hot")]
    s11 = next(miss for miss in misses if miss[0] == "S11")
    assert "0.98 to 1.00 GHz (3 points)" in s11[2]

    text = document(results)
    assert "No point of the sweeps is outside a limit." not in text
    assert "The slope of 2f1-f2 is off its order" in text
    assert text.startswith(".. ----")
    assert "Generated by make sweeps" in text.splitlines()[3]


def test_document_without_misses(tmp_path):
    results = stub_results(tmp_path, s11_edge=-12.0, intercept=2.5, slope_2f1_f2=2.95)
    results.code = {}
    for corner in results.corners:
        code = Code(tmp_path)
        code.imbalance = np.zeros(32)
        results.code[corner] = code
    assert results.misses() == []
    text = document(results)
    assert "No point of the sweeps is outside a limit." in text
    assert "Every slope is near its order." in text


def test_report_fails_without_runs(tmp_path, capsys):
    before = (ROOT / sweeps.DOC).stat().st_mtime_ns if (ROOT / sweeps.DOC).exists() else None
    assert sweeps.main(["--powers=-45,-40,-35", "--run", str(tmp_path)]) == 1
    assert "sweeps:" in capsys.readouterr().err
    after = (ROOT / sweeps.DOC).stat().st_mtime_ns if (ROOT / sweeps.DOC).exists() else None
    assert before == after
