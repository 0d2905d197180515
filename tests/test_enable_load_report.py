# ---------------------------------------------------------------------------
# test_enable_load_report.py : tests of the power-down load report
# ---------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from misbal import enable_load_report
from misbal.enable_load_report import (capacitance_change, gather, greatest, read_admittance,
                                       read_operating_point)
from misbal.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CASE = "enableload"
OMEGA = 2 * math.pi * 915e6

# Each RF node of the case holds Y = G + jB without the devices, and with them
# B grows by OMEGA times the change below. OUTN's conductance also grows by
# 1 mS, which must not count as capacitance.
LOADS = {"RFIN": 0.5e-15, "S1": -0.2e-15, "A": 1.0e-15, "B": 3.0e-15,
         "G2N": -1.5e-15, "G2P": 0.25e-15, "OUTP": 0.75e-15, "OUTN": 0.0}

# The operating points differ at xdut.vc (0.912 against 0.91225 V), xdut.g1
# (1.20315 against 1.203 V) and xdut.a (1.1 against 1.10005 V). vsup#branch
# moves by 0.3 mA, which must not count as a node voltage.
SHIFT_NODE = "xdut.vc"
SHIFT = -0.25e-3


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / CASE
    shutil.copytree(CASES / CASE, folder)
    return folder


def record(folder, kind, name, corner="tt"):
    return folder / kind / "spec" / "enable_load" / corner / name


def run(folder, corners="tt", doc=None):
    doc = doc or folder.parent / "enable_load.rst"
    return enable_load_report.main([str(folder), "--corners", corners, "--doc", str(doc)])


def set_voltage(path, node, value):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = lines[1].split()
    values[names.index(node, 1)] = f"{value:.9e}"
    path.write_text(f"{lines[0]}\n{' '.join(values)}\n")


def drop_node(path, node):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = lines[1].split()
    column = names.index(node, 1)
    del names[column], values[column]
    path.write_text(f"{' '.join(names)}\n{' '.join(values)}\n")


def set_admittance(path, node, admittance):
    voltage = 1 / admittance
    path.write_text(f" frequency v({node}) v({node})\n"
                    f" 9.15e+08 {voltage.real:.12e} {voltage.imag:.12e}\n")


def add_capacitance(folder, name, node, capacitance):
    """Set the RF node's change with the devices to capacitance."""
    bare = read_admittance(record(folder, "bare", f"ac_{name.lower()}.data"), node)
    set_admittance(record(folder, "full", f"ac_{name.lower()}.data"), node,
                   bare + 1j * OMEGA * capacitance)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_answers(case, capsys):
    assert run(case) == 0
    [corner], removed, runs = gather(case, ["tt"])

    assert corner.shift_node == SHIFT_NODE
    assert corner.shift == pytest.approx(SHIFT, abs=1e-12)
    assert corner.shifts["xdut.g1"] == pytest.approx(0.15e-3, abs=1e-12)
    assert corner.shifts["xdut.a"] == pytest.approx(-0.05e-3, abs=1e-12)
    assert "vsup#branch" not in corner.shifts

    assert corner.load_node == "B"
    assert corner.load == pytest.approx(3.0e-15, rel=1e-6)
    for name, change in LOADS.items():
        assert corner.loads[name] == pytest.approx(change, abs=1e-21)
    assert corner.met()

    assert removed == ["xen1p", "xen1n", "xpdvc", "xsu"]
    assert corner.left_out == ["m.xdut.xbias.xpdvc.msky130_fd_pr__nfet_01v8#body",
                               "xdut.xbias.enb", "xdut.xbias.eni"]
    assert runs["full"][2] == runs["bare"][2] == 3

    out = capsys.readouterr().out
    assert "tt: bias -0.2500 mV at xdut.vc, load +3.0000 fF at B, met" in out
    doc = (case.parent / "enable_load.rst").read_text()
    assert doc.startswith(".. ----")
    assert "make enable-load" in doc.splitlines()[1]
    assert "-0.2500" in doc and "+3.0000" in doc


def test_capacitance_from_admittance():
    # 1 pF more at 915 MHz, and a conductance change that must not count
    without = complex(0.02, 0.01)
    with_devices = without + complex(0.005, OMEGA * 1e-12)
    assert capacitance_change(with_devices, without) == pytest.approx(1e-12, rel=1e-9)
    assert capacitance_change(without, with_devices) == pytest.approx(-1e-12, rel=1e-9)


def test_admittance_is_the_inverse_of_the_voltage(tmp_path):
    path = tmp_path / "ac.data"
    path.write_text(" frequency v(xdut.s1) v(xdut.s1)\n 9.15e+08 40 -20\n")
    assert read_admittance(path, "xdut.s1") == pytest.approx(complex(0.02, 0.01))


# ---------------------------------------------------------------------------
# Greatest in either order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"a": 1e-4, "b": -3e-4, "c": 2e-4},
                                     {"c": 2e-4, "b": -3e-4, "a": 1e-4}])
def test_greatest_by_magnitude_in_either_order(changes):
    assert greatest(changes) == ("b", -3e-4)


def test_greatest_of_nothing_fails():
    with pytest.raises(MeasureError):
        greatest({})


@pytest.mark.parametrize("first", [True, False])
def test_greatest_bias_change_first_or_last(case, first):
    node = "en" if first else "xdut.vnm"
    set_voltage(record(case, "full", "op.data"), node, 1.8 if first else 0.7696)
    set_voltage(record(case, "bare", "op.data"), node, 1.8004 if first else 0.77)
    assert run(case) == 0
    [corner], _, _ = gather(case, ["tt"])
    assert corner.shift_node == node
    assert corner.shift == pytest.approx(-0.4e-3, abs=1e-12)


@pytest.mark.parametrize("name, node", [("RFIN", "rfin"), ("OUTN", "outn")])
def test_greatest_load_first_or_last(case, name, node):
    add_capacitance(case, name, node, -4e-15)
    assert run(case) == 0
    [corner], _, _ = gather(case, ["tt"])
    assert (corner.load_node, corner.load) == (name, pytest.approx(-4e-15, rel=1e-6))


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_bias_change_over_the_limit_fails(case, capsys):
    set_voltage(record(case, "full", "op.data"), "xdut.vc", 0.91345)
    assert run(case) == 1
    captured = capsys.readouterr()
    assert "tt: bias +1.2000 mV at xdut.vc" in captured.out
    assert "exceeded" in captured.out
    assert "exceeded" in (case.parent / "enable_load.rst").read_text()


@pytest.mark.parametrize("capacitance", [5.5e-15, -5.5e-15])
def test_load_over_the_limit_fails_either_sign(case, capsys, capacitance):
    add_capacitance(case, "S1", "xdut.s1", capacitance)
    assert run(case) == 1
    assert f"load {capacitance * 1e15:+.4f} fF at S1, exceeded" in capsys.readouterr().out


def test_changes_under_the_limits_pass(case):
    set_voltage(record(case, "full", "op.data"), "xdut.vc", 0.9131)
    add_capacitance(case, "S1", "xdut.s1", 4.9e-15)
    assert run(case) == 0


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def remove(path):
    path.unlink()


def garble(path):
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text(lines[0] + "\n" + " ".join(lines[1].split()[:-1]) + "\n")


def other_frequency(path):
    path.write_text(path.read_text().replace("9.150000000000e+08", "9.000000000000e+08"))


def other_vector(path):
    path.write_text(path.read_text().replace("v(xdut.b)", "v(xdut.a)"))


def other_temperature(path):
    path.write_text(path.read_text().replace(".temp 27", ".temp 85"))


def failed_run(path):
    path.write_text("enable_load: exit 1, 3 s\n")


def keep_instance(path):
    path.write_text(path.read_text().replace(".ends", "xsu VDD D2 VC VSS sky130_fd_pr__nfet_01v8 "
                                                      "w=1 l=0.5\n.ends"))


def change_device(path):
    path.write_text(path.read_text().replace("w=4 l=2", "w=4 l=3"))


def change_resistor(path):
    path.write_text(path.read_text().replace(" 1k", " 2k"))


def no_power_down(path):
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith(("xen", "xpd", "xsu"))]
    path.write_text("\n".join(lines) + "\n")


def extracted(path):
    path.rename(path.with_name("misbal_core.spice"))
    path.with_name("misbal_core.spice").write_text("* misbal_core, extracted by Magic\n")


OP = "spec/enable_load/tt/op.data"
AC_B = "spec/enable_load/tt/ac_b.data"
BIAS = "netlists/misbal_bias.schematic.spice"
CORE = "netlists/misbal_core.schematic.spice"

FAULTS = {
    "op record missing":         ("full/" + OP, remove),
    "ac record missing":         ("bare/spec/enable_load/tt/ac_outn.data", remove),
    "deck missing":              ("bare/spec/enable_load/tt/run.sp", remove),
    "time missing":              ("bare.time", remove),
    "op record garbled":         ("bare/" + OP, garble),
    "op record short":           ("full/" + OP, truncate),
    "ac record garbled":         ("full/" + AC_B, garble),
    "ac record short":           ("bare/" + AC_B, truncate),
    "time garbled":              ("full.time", garble),
    "ac record off frequency":   ("full/" + AC_B, other_frequency),
    "ac record of another node": ("bare/" + AC_B, other_vector),
    "other temperature":         ("bare/spec/enable_load/tt/run.sp", other_temperature),
    "failed run":                ("bare.time", failed_run),
    "bare run keeps xsu":        ("bare/" + BIAS, keep_instance),
    "bare run differs":          ("bare/" + BIAS, change_device),
    "full run without devices":  ("full/" + BIAS, no_power_down),
    "core netlist differs":      ("full/" + CORE, change_resistor),
    "core extracted":            ("full/" + CORE, extracted),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_broken_input_fails(case, capsys, fault):
    path, edit = FAULTS[fault]
    edit(case / path)
    assert run(case) == 1
    captured = capsys.readouterr()
    assert "enable_load_report:" in captured.err
    assert not (case.parent / "enable_load.rst").exists()


@pytest.mark.parametrize("kind, node", [("full", "xdut.s1"), ("bare", "xdut.s1"),
                                        ("full", "xdut.vcp"), ("bare", "xdut.vc")])
def test_record_without_a_node_fails(case, capsys, kind, node):
    drop_node(record(case, kind, "op.data"), node)
    assert run(case) == 1
    assert f"no node {node}" in capsys.readouterr().err


def test_node_only_without_the_devices_fails(case, capsys):
    drop_node(record(case, "full", "op.data"), "vsup")
    assert run(case) == 1
    assert "not of one circuit" in capsys.readouterr().err


def test_other_node_left_out_fails(case, capsys):
    drop_node(record(case, "bare", "op.data"), "vsup")
    assert run(case) == 1
    assert "no node vsup" in capsys.readouterr().err


def test_operating_point_keeps_nodes_and_drops_branches():
    voltages = read_operating_point(CASES / CASE / "full" / OP)
    assert voltages["xdut.vc"] == pytest.approx(0.912)
    assert "vsup#branch" not in voltages


def test_corner_missing_fails(case, capsys):
    assert run(case, corners="tt,ss_hot") == 1
    assert "expected" in capsys.readouterr().err


def test_corner_not_listed_fails(case, capsys):
    for kind in ("full", "bare"):
        shutil.copytree(record(case, kind, ""), record(case, kind, "", corner="ss_hot"))
    assert run(case) == 1
    assert "ss_hot" in capsys.readouterr().err
