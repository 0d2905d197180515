# ---------------------------------------------------------------------------
# test_crossed_report.py : tests of the crossed-corner configuration and table
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from misbal import crossed_report
from misbal.crossed_report import Row, load, paragraph, table

ROOT = Path(__file__).resolve().parent.parent


def rows_by_name():
    _, specs = load(crossed_report.CONFIG, ROOT)
    return {spec["name"]: spec for spec in specs}


def test_makefile_runs_the_configured_corners():
    own, _ = load(crossed_report.CONFIG, ROOT)
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^CROSSED_CORNERS\s*:=\s*(\S+)", text, flags=re.M)
    assert listed is not None
    assert listed[1].split(",") == [corner["name"] for corner in own]


def test_crossed_corners_are_new():
    own, _ = load(crossed_report.CONFIG, ROOT)
    names = {corner["name"] for corner in own}
    assert not names & {"tt", "ss_hot", "ss_cold", "ff_cold"}


def test_rows_come_through_the_includes():
    rows = rows_by_name()
    assert rows["amplitude_imbalance"]["figure"] == "trim.imbalance_db"
    assert rows["m2n_margin_code31"]["figure"] == "tran.m2n_margin_code31_v"


def test_row_kinds():
    rows = rows_by_name()
    assert Row(rows["amplitude_imbalance"], "at most 0.5").kind() == "binding"
    assert Row(rows["power"], "at most 35").kind() == "tt only"
    assert Row(rows["noise_figure_915"], "at most 3").kind() == "stretch"


def test_table_columns_line_up():
    lines = table(["Corner", "Figure"], [["sf_room", "0.1"], ["ff_hot_low", "12.5"]])
    assert lines[0] == lines[2] == lines[-1] == "==========  ======"
    assert lines[4] == "ff_hot_low  12.5"


def test_paragraph_keeps_literals_whole():
    text = "word " * 14 + "from ``make crossed`` here"
    assert all(line.count("``") in (0, 2) for line in paragraph(text))
