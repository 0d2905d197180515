# ---------------------------------------------------------------------------
# test_iip2_check.py : tests of the trimmed-die IIP2 bench and its report
# ---------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from misbal import iip2_check, iip2_check_report, post
from misbal.iip2_check_report import Sample, document, mean_and_least
from misbal.measure import MeasureError
from misbal.spice import SimulationError
from misbal.trim_bench import CYCLES, FREQ, SETTLE, STEP, Die
from test_trim_bench import CORNER, ENVIRONMENT, TESTER, phasors, plant

CASES = Path(__file__).parent / "cases"

COMMON_MODE = 0.9
FUNDAMENTAL = 0.1

# ---------------------------------------------------------------------------
# Stub die and ngspice
# ---------------------------------------------------------------------------



def write_record(path, t, outp, outn):
    np.savetxt(path, np.column_stack([t, outp, t, outn]), fmt="%.12e")


def write_balance(path, imbalance_db, phase_error_deg):
    t = np.arange(round((SETTLE + CYCLES / FREQ) / STEP) + 1) * STEP
    vp, vn = phasors(imbalance_db, phase_error_deg)
    rotation = np.exp(2j * np.pi * FREQ * t)
    write_record(path, t, COMMON_MODE + np.real(vp * rotation),
                 COMMON_MODE + np.real(vn * rotation))


def write_two_tone(path, difference, total, stop=iip2_check.TONE_STOP):
    t = np.arange(round(stop / iip2_check.TONE_STEP) + 1) * iip2_check.TONE_STEP
    tones = [(post.TONE_LOW, FUNDAMENTAL), (post.TONE_HIGH, FUNDAMENTAL),
             (post.TONE_HIGH - post.TONE_LOW, difference),
             (post.TONE_HIGH + post.TONE_LOW, total)]
    vout = sum(amplitude * np.cos(2 * np.pi * freq * t + 0.4 * k)
               for k, (freq, amplitude) in enumerate(tones))
    write_record(path, t, COMMON_MODE + vout / 2, COMMON_MODE - vout / 2)


def expected_iip2(amplitude):
    return -30.0 + 20 * math.log10(FUNDAMENTAL / amplitude)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Stub die and two-tone start, with the decks written and every die key simulated."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)

    state = {"calls": [], "decks": [], "offset": (0.0, 0.0),
             "products": (1e-3, 2e-3), "fault": None}

    def simulate(die, code, vdd, temp):
        state["calls"].append((code, vdd, temp))
        return phasors(*plant(code, vdd, temp))

    def run_ngspice(folder, deck, data):
        folder = Path(folder)
        text = (folder / deck).read_text()
        state["decks"].append(text)
        if state["fault"] == "error":
            raise SimulationError("ngspice failed")
        code = int(next(line for line in text.splitlines()
                        if line.startswith(".param code=")).split("=")[1])
        imbalance, phase = plant(code, *CORNER)
        write_balance(folder / iip2_check.BALANCE_DATA,
                      imbalance + state["offset"][0], phase + state["offset"][1])
        two_tone = folder / iip2_check.TWO_TONE_DATA
        if state["fault"] != "no record":
            write_two_tone(two_tone, *state["products"],
                           stop=20e-9 if state["fault"] == "short" else iip2_check.TONE_STOP)
        if state["fault"] == "garbled":
            lines = two_tone.read_text().splitlines()
            lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
            two_tone.write_text("\n".join(lines) + "\n")
        return folder / data

    monkeypatch.setattr(Die, "simulate", simulate)
    monkeypatch.setattr(iip2_check.spice, "run_ngspice", run_ngspice)
    return state


def run(capsys):
    assert iip2_check.main() == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def test_trim_at_tester_and_two_tones_at_corner(bench, capsys):
    figures = run(capsys)

    # Search at the tester, then the held code at the corner
    assert figures["code"] == 20
    assert all((vdd, temp) == TESTER for _, vdd, temp in bench["calls"][:-1])
    assert bench["calls"][-1] == (20, *CORNER)
    assert figures["imbalance_tester_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["imbalance_db"] == pytest.approx(2.0, abs=1e-3)

    # One two-tone deck at the held code and the corner's condition
    assert len(bench["decks"]) == 1
    deck = bench["decks"][0].splitlines()
    for line in (".param code=20", ".temp 125.0", ".param vdd=1.6", ".include models.spice",
                 ".include corner.spice", "alter @vs[sin] = [ 0 0.02 9e+08 ]",
                 "alter @vs2[sin] = [ 0 0.02 1e+09 ]", "set num_threads=1"):
        assert line in deck
    assert figures["draw_delta_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("difference, total", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_lower_product_in_either_order(bench, capsys, difference, total):
    bench["products"] = (difference, total)
    figures = run(capsys)
    assert figures["iip2_difference_dbm"] == pytest.approx(expected_iip2(difference), abs=0.02)
    assert figures["iip2_sum_dbm"] == pytest.approx(expected_iip2(total), abs=0.02)
    assert figures["iip2_dbm"] == pytest.approx(expected_iip2(2e-3), abs=0.02)


def test_intercepts_known_answer():
    t = np.arange(round(40e-9 / 4e-12) + 1) * 4e-12
    vout = (FUNDAMENTAL * np.cos(2 * np.pi * 900e6 * t)
            + FUNDAMENTAL * np.cos(2 * np.pi * 1000e6 * t)
            + 1e-3 * np.sin(2 * np.pi * 100e6 * t)
            + 5e-4 * np.cos(2 * np.pi * 1900e6 * t + 1.0))
    figures = iip2_check.intercepts(t, vout)
    # -30 dBm in, 40 and 46 dB below the fundamental
    assert figures["iip2_difference_dbm"] == pytest.approx(10.0, abs=0.02)
    assert figures["iip2_sum_dbm"] == pytest.approx(16.02, abs=0.02)
    assert figures["iip2_dbm"] == pytest.approx(10.0, abs=0.02)


@pytest.mark.parametrize("offset", [(0.05, 0.0), (-0.05, 0.0), (0.0, 0.5), (0.0, -0.5)])
def test_another_draw_fails(bench, capsys, offset):
    bench["offset"] = offset
    assert iip2_check.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not the same die" in captured.err


def test_draw_within_tolerance_passes(bench, capsys):
    bench["offset"] = (2e-4, -2e-3)
    figures = run(capsys)
    assert figures["draw_delta_db"] == pytest.approx(2e-4, abs=2e-5)


def test_same_draw_is_signed():
    assert iip2_check.same_draw((0.1, 2.0), (0.1005, 2.001)) == pytest.approx(5e-4)
    assert iip2_check.same_draw((0.1005, 2.0), (0.1, 2.0)) == pytest.approx(-5e-4)
    for pair in [((0.1, 2.0), (0.2, 2.0)), ((0.2, 2.0), (0.1, 2.0))]:
        with pytest.raises(MeasureError):
            iip2_check.same_draw(*pair)


@pytest.mark.parametrize("fault", ["error", "no record", "garbled", "short"])
def test_failed_two_tone(bench, capsys, fault):
    bench["fault"] = fault
    assert iip2_check.main() == 1
    assert capsys.readouterr().out == ""


def test_failed_trim_simulation(bench, monkeypatch, capsys):
    def simulate(die, code, vdd, temp):
        raise SimulationError("ngspice failed")

    monkeypatch.setattr(Die, "simulate", simulate)
    assert iip2_check.main() == 1
    assert capsys.readouterr().out == ""
    assert bench["decks"] == []


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", *ENVIRONMENT])
def test_missing_environment(bench, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert iip2_check.main() == 2
    assert capsys.readouterr().out == ""
    assert bench["calls"] == [] and bench["decks"] == []


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(tmp_path, case="iip2check_run", summary="iip2check_run.txt", samples=5):
    doc = tmp_path / "iip2_check.rst"
    folder = case if isinstance(case, Path) else CASES / case
    status = iip2_check_report.main([str(folder), "--summary", str(CASES / summary),
                                     "--samples", str(samples), "--doc", str(doc)])
    return status, doc


def table_line(text, label):
    return next(line.split() for line in text.splitlines() if line.startswith(label + " "))


def test_report_of_five_samples(tmp_path):
    status, doc = report(tmp_path)
    assert status == 0
    text = doc.read_text()
    assert "generated by make iip2-check" in text.splitlines()[1]
    assert "misbal_core extracted" in text
    assert "ss_hot (process ss, 1.62 V, 85 C)" in text
    assert "900 and 1000 MHz at -30 dBm each" in text
    assert "f1 + f2 at 1900 MHz against 1000 MHz" in text

    assert table_line(text, "1") == ["1", "13", "-0.004", "0.053", "+12.00", "+14.50", "+12.00"]
    assert table_line(text, "3") == ["3", "10", "+0.089", "0.172", "+17.00", "+12.60", "+12.60"]
    assert table_line(text, "Mean") == ["Mean", "+15.48", "+13.48", "+12.98"]
    assert table_line(text, "Least") == ["Least", "+12.00", "+12.60", "+12.00"]
    assert "lower in 4 of 5 samples" in text
    assert "end of the code range" not in text


def test_mean_and_least_in_either_order():
    assert mean_and_least([12.0, 16.0]) == (14.0, 12.0)
    assert mean_and_least([16.0, 12.0]) == (14.0, 12.0)
    assert mean_and_least(value for value in [-3.0, 5.0, 1.0]) == (1.0, -3.0)
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            mean_and_least(values)


def test_code_at_end_of_range_is_named():
    figures = {"code": 31, "imbalance_tester_db": 0.4, "imbalance_db": 0.5,
               "draw_delta_db": 0.0, "iip2_difference_dbm": 20.0, "iip2_sum_dbm": 15.0,
               "iip2_dbm": 15.0}
    samples = [Sample(1, dict(figures, code=14)), Sample(2, figures)]
    text = document("ss_hot", ("ss", 1.62, 85.0), "misbal_core extracted", "0" * 12, samples)
    assert "end of the code range in sample 2," in text


@pytest.mark.parametrize("case", ["iip2check_garbled", "iip2check_missing", "no_such_case"])
def test_unreadable_run_fails(tmp_path, capsys, case):
    status, doc = report(tmp_path, case)
    assert status == 1
    assert "iip2_check_report:" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("summary, words", [
    ("iip2check_other_run.txt", "not of this run"),
    ("iip2check_failed_run.txt", "is not a figure"),
    ("no_such_summary.txt", "no such file"),
])
def test_bad_summary_fails(tmp_path, capsys, summary, words):
    status, doc = report(tmp_path, summary=summary)
    assert status == 1
    assert words in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("samples", [4, 6])
def test_other_sample_count_fails(tmp_path, samples):
    assert report(tmp_path, samples=samples)[0] == 1


def edited(tmp_path, sample, name, old, new):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "iip2check_run", folder)
    path = folder / "spec" / "iip2check" / f"ss_hot_sample_{sample}" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("sample, name, old, new", [
    (2, "header.spice", "* ss_hot sample 2", "* ss_hot sample 3"),
    (4, "header.spice", ".temp 85", ".temp 27"),
    (5, "command.log", "iip2_dbm = 13.9000", "iip2_dbm = 16.4000"),
    (1, "command.log", "code = 13", "code = 13\ncode = 14"),
    (3, "command.log", "iip2_sum_dbm = 12.6000", "iip2_sum_dbm = nan"),
])
def test_inconsistent_run_fails(tmp_path, sample, name, old, new):
    folder = edited(tmp_path, sample, name, old, new)
    assert report(tmp_path, folder)[0] == 1
