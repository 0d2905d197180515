# ---------------------------------------------------------------------------
# test_mismatch_report.py : tests of the mismatch statistics and readers
# ---------------------------------------------------------------------------
import random
from pathlib import Path

import pytest

from misbal import mismatch_report
from misbal.measure import MeasureError
from misbal.mismatch_report import worst_and_percentile
from misbal.spec_results import (limit_bounds, netlist_digest, netlist_sources, read_summaries,
                                 read_table,
                                 read_values)

CASES = Path(__file__).parent / "cases"


def run(case, summary=None, samples=20):
    folder = CASES / case
    summary = CASES / (summary or f"{case}.txt")
    return mismatch_report.main([str(folder), "--summary", str(summary),
                                 "--samples", str(samples)])


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def test_hundred_samples_high_is_bad():
    values = [float(k) for k in range(1, 101)]
    random.Random(3).shuffle(values)
    assert worst_and_percentile(values, high_is_bad=True) == (100.0, 95.0)


def test_hundred_samples_low_is_bad():
    values = [float(k) for k in range(1, 101)]
    random.Random(5).shuffle(values)
    assert worst_and_percentile(values, high_is_bad=False) == (1.0, 6.0)


def test_twenty_samples_either_order():
    values = [0.01 * k for k in range(1, 21)]
    for order in (values, values[::-1]):
        worst, percentile = worst_and_percentile(order, high_is_bad=True)
        assert worst == pytest.approx(0.20)
        assert percentile == pytest.approx(0.19)


def test_one_sample_is_its_own_percentile():
    assert worst_and_percentile([0.3], high_is_bad=True) == (0.3, 0.3)


def test_no_samples_fail():
    with pytest.raises(MeasureError):
        worst_and_percentile([], high_is_bad=True)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def test_limit_wording():
    assert limit_bounds("at most 0.5") == (None, 0.5)
    assert limit_bounds("at least -12") == (-12.0, None)
    assert limit_bounds("at least 0.5, at most 0.9") == (0.5, 0.9)
    with pytest.raises(MeasureError):
        limit_bounds("below 0.5")


def test_table_keeps_escaped_bars():
    table = read_table(CASES / "mismatch_ascending" / "spec" / "table.md")
    assert table[0]["Row"].startswith("magnitude of 20 log(|vp|/|vn|)")
    assert [line["Limit"] for line in table] == ["at most 0.5", "at most 5"]


def test_values_name_corner_and_sample():
    values = read_values(CASES / "mismatch_descending" / "spec" / "values.csv")
    assert values[0].corner == "ss_hot"
    assert values[0].sample == 1
    assert values[0].value == pytest.approx(0.20)


def test_summary_spreads():
    figures = read_summaries(CASES / "mismatch_ascending.txt", "trim")["ss_hot"]
    assert (figures["code"].low, figures["code"].high) == (13.0, 19.0)
    assert figures["imbalance_pre_db"].low == pytest.approx(-0.7)
    assert figures["imbalance_pre_db"].sigma == pytest.approx(0.305)


def test_summary_without_range(tmp_path):
    summary = tmp_path / "one.txt"
    summary.write_text("trim tt mismatch: code=16, imbalance_db=0.02\n")
    figures = read_summaries(summary, "trim")["tt"]
    assert figures["code"].low == figures["code"].high == 16.0
    assert figures["code"].sigma is None


def test_netlist_digest_follows_content(tmp_path):
    for case in ("mismatch_ascending", "mismatch_descending"):
        assert netlist_digest(CASES / case) == netlist_digest(CASES / "mismatch_ascending")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "misbal_core.schematic.spice").write_text("* misbal_core\n")
    assert netlist_digest(tmp_path) != netlist_digest(CASES / "mismatch_ascending")


def test_run_without_netlists_fails(tmp_path):
    with pytest.raises(MeasureError):
        netlist_digest(tmp_path)


# ---------------------------------------------------------------------------
# Whole report
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["mismatch_ascending", "mismatch_descending"])
def test_report_in_either_order(case, capsys):
    assert run(case) == 0
    lines = capsys.readouterr().out.splitlines()
    imbalance = next(line for line in lines if line.startswith("imbalance_db "))
    phase = next(line for line in lines if line.startswith("phase_error_deg "))
    assert imbalance.split()[4:6] == ["0.2000", "0.1900"]
    assert phase.split()[4:6] == ["4.0000", "3.8000"]
    spread = next(line for line in lines if line.startswith("code "))
    assert spread.split()[1:3] == ["13", "19"]


@pytest.mark.parametrize("case", ["mismatch_garbled", "mismatch_missing",
                                  "mismatch_short", "mismatch_badtable"])
def test_unreadable_run_fails(case, capsys):
    assert run(case, summary="mismatch_ascending.txt") == 1
    assert "mismatch_report:" in capsys.readouterr().err


def test_missing_summary_fails(capsys):
    assert run("mismatch_ascending", summary="no_such_summary.txt") == 1
    assert "no such file" in capsys.readouterr().err


def test_summary_of_another_run_fails(capsys):
    assert run("mismatch_ascending", summary="mismatch_other_run.txt") == 1
    assert "not of this run" in capsys.readouterr().err


def test_more_samples_than_ran_fail():
    assert run("mismatch_ascending", samples=100) == 1



# --- netlist sources -------------------------------------------------------

def test_netlist_sources_names_drawn_and_schematic_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "misbal_core.spice").write_text("* misbal_core, extracted by Magic\n")
    (tmp_path / "netlists" / "misbal_buf.schematic.spice").write_text("* misbal_buf\n")
    assert netlist_sources(tmp_path) == "misbal_core extracted, misbal_buf from schematics"


def test_netlist_sources_refuses_an_unknown_netlist(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "misbal_core.spice").write_text("* misbal_core\n")
    with pytest.raises(MeasureError):
        netlist_sources(tmp_path)


def test_netlist_sources_without_netlists_fails(tmp_path):
    with pytest.raises(MeasureError):
        netlist_sources(tmp_path)
