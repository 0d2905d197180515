# ---------------------------------------------------------------------------
# test_reduce.py : merging of parallel MOS fingers
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from misbal import reduce as reducer

CASES = Path(__file__).parent / "cases"
HOLD = CASES / "reduce_hold.spice"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def total_width(text, gate):
    total = 0.0
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line and line.split()[2] == gate:
            values = dict(token.split("=") for token in line.split() if "=" in token)
            total += float(values["w"]) * int(values.get("m", 1))
    return total


def test_fingers_merge_by_nets_and_size():
    text, removed = reducer.reduce(HOLD.read_text())
    lines = instances(text)
    assert removed == 4
    assert lines["X0"].endswith("w=10 l=4 m=3 mult=3")
    assert lines["X3"].endswith("w=10 l=2 m=2 mult=2")
    assert lines["X5"].endswith("w=5 l=4 m=1 mult=1")
    assert not {"X2", "X4", "X6", "X8"} & set(lines)


def parameters(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_drain_and_source_in_either_order():
    text, _ = reducer.reduce(HOLD.read_text())
    lines = instances(text)
    assert lines["X1"].split()[1:6] == ["OUT", "M", "VDD", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert parameters(lines["X1"]) == {"ad": "0.8", "pd": "5.6", "as": "0.75", "ps": "5.3", "w": "5", "l": "0.15",
                                       "m": "2", "mult": "2"}
    assert lines["X9"].split()[1:5] == ["OUT", "M", "VDD", "VSS"]
    assert parameters(lines["X9"]) == {"ad": "0.75", "pd": "5.3", "as": "0.8", "ps": "5.6", "w": "5", "l": "0.15",
                                       "m": "1", "mult": "1"}


def test_other_lines_stay():
    text, _ = reducer.reduce(HOLD.read_text())
    lines = instances(text)
    assert lines["X7"] == "X7 VDD VDDP VSS sky130_fd_pr__res_generic_po w=16 l=1"
    assert "Cw0 M VSS 1.5e-15" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_gate_width_kept():
    before = "\n".join(reducer.logical_lines(HOLD.read_text()))
    text, _ = reducer.reduce(before)
    assert total_width(before, "M") == pytest.approx(3 * 10 + 5 + 3 * 5)
    assert total_width(text, "M") == pytest.approx(3 * 10 + 5 + 3 * 5)
    assert total_width(text, "VDDP") == pytest.approx(2 * 10)


def test_order_of_fingers_does_not_matter():
    lines = HOLD.read_text().splitlines()
    swapped = lines[:2] + [lines[5], lines[3], lines[4], lines[2]] + lines[6:]
    text, removed = reducer.reduce("\n".join(swapped))
    assert removed == 4
    assert total_width(text, "M") == pytest.approx(50)


@pytest.mark.parametrize("broken", [
    "X0 VSS M VSS VSS nfet w=10 l=4\n",
    "X0 VSS M VSS VSS sky130_fd_pr__nfet_01v8 w=10 l\n",
    "X0 VSS M VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 m=2\n",
])
def test_garbled_instances_fail(broken):
    text = ".subckt cell M VSS\n" + broken + ".ends cell\n"
    with pytest.raises(reducer.ReduceError):
        reducer.reduce(text)


@pytest.mark.parametrize("text", [
    "X0 VSS M VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4\n.ends cell\n",
    ".subckt cell M VSS\nX0 VSS M VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4\n",
    "+ w=10\n.subckt cell M VSS\n.ends cell\n",
    "",
])
def test_incomplete_netlists_fail(text):
    with pytest.raises(reducer.ReduceError):
        reducer.reduce(text)


def test_command_writes_and_fails(tmp_path):
    out = tmp_path / "out.spice"
    assert reducer.main([str(HOLD), str(out)]) == 0
    assert instances(out.read_text())["X0"].endswith("m=3 mult=3")
    assert reducer.main([str(tmp_path / "missing.spice"), str(out)]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell M\nX0 M M sky130_fd_pr__nfet_01v8\n")
    assert reducer.main([str(garbled), str(tmp_path / "other.spice")]) == 1
    assert not (tmp_path / "other.spice").exists()
    assert reducer.main([str(HOLD)]) == 2
