# ---------------------------------------------------------------------------
# test_noise_report.py : tests of misbal.noise_report
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from misbal.measure import MeasureError, read_vectors
from misbal.noise_report import (BEGIN, END, NOISE_LINES, SimulationError,
                                 breakdown, group_of, insert_after,
                                 instance_path, markdown_table, nearest,
                                 noise_sources,
                                 replace_between_markers)

FREQUENCY = (300e6, 600e6, 915e6)
SOURCE = 3e-9       # source share at the output, V/sqrt(Hz)

M2 = "onoise.m.xdut.xcore.xm2n.msky130_fd_pr__nfet_01v8_lvt"
M2C = "onoise.m.xdut.xcore.xm2nc.msky130_fd_pr__nfet_01v8_lvt"
M1 = "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"
SINK = "onoise.m.xdut.xinput.xsink.msky130_fd_pr__nfet_01v8"
FOLLOWER = "onoise.m.xdut.xbuf.xfp.msky130_fd_pr__nfet_01v8_lvt"
MIRROR = "onoise.m.xdut.xbias.xn0.msky130_fd_pr__nfet_01v8"
DECOUPLING = "onoise.m.xdut.xcdec0.msky130_fd_pr__nfet_01v8"
HOLD = "onoise.m.xdut.xhold.xfm.msky130_fd_pr__nfet_01v8_lvt"
R1A = "onoise_r.xdut.xcore.xr1a.rbody"
R1B = "onoise_r.xdut.xcore.xr1b.rhead"
R2A = "onoise_r.xdut.xcore.xr2a.rbody"
RS = "onoise_r.xdut.xinput.xrsa.rbody"
RB = "onoise_r.xdut.xinput.xrb.rbody"
INDUCTOR = "onoise_r.xdut.xind.xlin.r9"
STRAP = "onoise_r.xdut.rsvddp"

# excess noise factor of each part at 300, 600 and 915 MHz
PARTS = {
    M2 + ".id":          (0.36, 0.40, 0.49),
    M2 + ".1overf":      (0.04, 0.02, 0.01),
    M2 + ".rs":          (0.0025, 0.0025, 0.0025),
    M2C + ".id":         (0.01, 0.02, 0.03),
    M1 + ".id":          (0.04, 0.05, 0.06),
    M1 + ".1overf":      (0.01, 0.005, 0.0),
    R1A + "_thermal":    (0.09, 0.09, 0.09),
    R1A + "_1overf":     (0.0, 0.0, 0.0),
    R1B + "_thermal":    (0.16, 0.16, 0.16),
    R2A + "_thermal":    (0.05, 0.05, 0.05),
    SINK + ".id":        (0.25, 0.27, 0.30),
    RS + "_thermal":     (0.04, 0.04, 0.04),
    INDUCTOR + "_thermal": (0.03, 0.025, 0.02),
    FOLLOWER + ".id":    (0.20, 0.22, 0.26),
    MIRROR + ".id":      (0.01, 0.005, 0.002),
    RB + "_thermal":     (0.01, 0.01, 0.01),
    DECOUPLING + ".id":  (0.0004, 0.0004, 0.0004),
    HOLD + ".id":        (0.003, 0.0025, 0.002),
    STRAP + "_thermal":  (0.001, 0.001, 0.001),
    "onoise_rbond_thermal": (1e-8, 1e-8, 1e-8),
}

# expected groups at 300 and 915 MHz
EXPECTED = {
    "M2 channel":               (0.36, 0.49),
    "M2 flicker":               (0.04, 0.01),
    "M2 cascodes":              (0.01, 0.03),
    "R1":                       (0.25, 0.25),
    "R2":                       (0.05, 0.05),
    "CG sink and degeneration": (0.29, 0.34),
    "input inductor":           (0.03, 0.02),
    "followers and sinks":      (0.20, 0.26),
    "bias network":             (0.02, 0.012),
    "hold and VDDP":            (0.003, 0.002),
    "M1 residue":               (0.05, 0.06),
    "straps between cells":     (0.001, 0.001),
    "other on-chip":            (0.0029, 0.0029),
}


def density(excess):
    return SOURCE * np.sqrt(np.asarray(excess, dtype=float))


def vectors(parts=PARTS, totals=True):
    """Noise vectors as ngspice names them, device totals included."""
    result = {name: density(excess) for name, excess in parts.items()}
    result["onoise_rsrc_thermal"] = density((1.0, 1.0, 1.0))
    result["onoise_rsrc_1overf"] = density((0.0, 0.0, 0.0))
    result["onoise_rsrc"] = density((1.0, 1.0, 1.0))
    leaves = [name for name in result if name != "onoise_rsrc"]

    if totals:
        for device in (M2, M2C, M1, SINK, FOLLOWER, MIRROR, DECOUPLING,
                       R1A, R1B, R2A, RS, RB, "onoise_rbond"):
            power = sum(result[name] ** 2 for name in leaves
                        if name.startswith((device + ".", device + "_")))
            result[device] = np.sqrt(power)

    result["onoise_spectrum"] = np.sqrt(sum(result[name] ** 2 for name in leaves))
    result["inoise_spectrum"] = result["onoise_spectrum"] / 8.0
    return result


def record_text(vectors, frequency=FREQUENCY):
    """wrdata text with wr_vecnames and wr_singlescale, scale repeated as a vector."""
    names = list(vectors)
    lines = [" ".join(["frequency", "frequency"] + names)]
    for k, point in enumerate(frequency):
        values = [point, point] + [vectors[name][k] for name in names]
        lines.append(" ".join(f"{value: .8e}" for value in values))
    return "\n".join(lines) + "\n"


# --- sources and groups ----------------------------------------------------

def test_noise_sources_leave_device_totals_out():
    names = list(vectors())
    sources, totals = noise_sources(names)
    assert M2 in totals and R1A in totals and "onoise_rsrc" in totals
    assert M2 not in sources and R1A not in sources
    assert M2 + ".id" in sources and R1A + "_thermal" in sources
    assert "onoise_spectrum" not in sources and "inoise_spectrum" not in sources
    assert not set(sources) & totals


@pytest.mark.parametrize("name, group", [
    (M2 + ".id", "M2 channel"),
    (M2 + ".1overf", "M2 flicker"),
    (M2 + ".rbpb", "other on-chip"),
    (M2C + ".1overf", "M2 cascodes"),
    ("onoise.m.xdut.xcore.xm2p.msky130_fd_pr__pfet_01v8.id", "M2 channel"),
    ("onoise.m.xdut.xcore.xm2pc.msky130_fd_pr__pfet_01v8.id", "M2 cascodes"),
    ("onoise.m.xdut.xhold.xfm.msky130_fd_pr__nfet_01v8_lvt.id", "hold and VDDP"),
    ("onoise_r.xdut.xhold.xrvp.rsky130_fd_pr__res_generic_po_thermal", "hold and VDDP"),
    (M1 + ".rs", "M1 residue"),
    ("onoise_r.xdut.xcore.xr1d.rhead_thermal", "R1"),
    ("onoise_r.xdut.xcore.xr2u.rbody_1overf", "R2"),
    ("onoise.m.xdut.xinput.xsink.msky130_fd_pr__nfet_01v8.igs",
     "CG sink and degeneration"),
    ("onoise_r.xdut.xinput.xrsf.rbody_thermal", "CG sink and degeneration"),
    ("onoise_r.xdut.xind.xlin.r13_thermal", "input inductor"),
    ("onoise_r.xdut.xinput.xrbf.rbody_thermal", "bias network"),
    ("onoise_r.xdut.xinput.xrb.rhead_thermal", "bias network"),
    ("onoise_r.xdut.xbias.xrsr10.rbody_thermal", "bias network"),
    ("onoise.m.xdut.xbias.xpbase.msky130_fd_pr__pfet_01v8.id", "bias network"),
    ("onoise_r.xdut.xbuf.xrgn.rbody_thermal", "followers and sinks"),
    ("onoise.m.xdut.xbuf.xsn.msky130_fd_pr__nfet_01v8.1overf", "followers and sinks"),
    ("onoise.m.xdut.xcore.xu4p.msky130_fd_pr__pfet_01v8.id", "other on-chip"),
    ("onoise.m.xdut.xcore.xud.msky130_fd_pr__pfet_01v8.id", "other on-chip"),
    ("onoise.m.xdut.xcore.xs3.msky130_fd_pr__pfet_01v8.id", "other on-chip"),
    ("onoise.m.xdut.xcore.xip0.msky130_fd_pr__pfet_01v8.id", "other on-chip"),
    ("onoise.m.xdut.xcdec9.msky130_fd_pr__nfet_01v8.1overf", "other on-chip"),
    ("onoise_r.xdut.xrdamp.rsky130_fd_pr__res_generic_po_thermal", "other on-chip"),
    ("onoise_r.xdut.rsvddp_thermal", "straps between cells"),
    ("onoise_r.xdut.rsm_1overf", "straps between cells"),
    ("onoise_r.xdut.rss1_thermal", "straps between cells"),
])
def test_group_of_netlist_names(name, group):
    assert group_of(instance_path(name)) == group


@pytest.mark.parametrize("name", [
    "onoise.m.xdut.xcore.xm9.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xdut.xcore.xm2n.msky130_fd_pr__nfet_01v8_lvt.noise2",
    "onoise.m.xdut.xnew.xm5.msky130_fd_pr__nfet_01v8.id",
])
def test_group_of_unknown_devices(name):
    assert group_of(instance_path(name)) is None


def test_bench_elements_are_off_chip():
    assert instance_path("onoise_rtrim4_thermal") == ["rtrim4_thermal"]
    assert instance_path("onoise_rbond") == ["rbond"]
    assert group_of(instance_path("onoise_rsrc_thermal")) is None


# --- records ---------------------------------------------------------------

def test_record_round_trip_through_a_file(tmp_path):
    path = tmp_path / "noise_all.data"
    path.write_text(record_text(vectors()))
    frequency, columns = read_vectors(path)
    assert frequency.tolist() == list(FREQUENCY)
    excess, factor = breakdown(columns)
    assert excess["R1"][0] == pytest.approx(0.25, rel=1e-6)


def test_truncated_record_raises(tmp_path):
    text = record_text(vectors())
    path = tmp_path / "noise_all.data"
    path.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(MeasureError):
        read_vectors(path)


# --- breakdown -------------------------------------------------------------

def test_breakdown_known_answer():
    excess, factor = breakdown(vectors())
    assert set(excess) == set(EXPECTED)
    for group, (low, high) in EXPECTED.items():
        assert excess[group][0] == pytest.approx(low, rel=1e-6, abs=1e-12), group
        assert excess[group][2] == pytest.approx(high, rel=1e-6, abs=1e-12), group

    low = 1.0 + sum(value[0] for value in EXPECTED.values()) + 1e-8
    high = 1.0 + sum(value[1] for value in EXPECTED.values()) + 1e-8
    assert factor[0] == pytest.approx(low, rel=1e-6)
    assert factor[2] == pytest.approx(high, rel=1e-6)
    assert factor[0] == pytest.approx(2.3069, rel=1e-6)


def test_breakdown_counts_no_device_total_twice():
    with_totals, factor = breakdown(vectors(totals=True))
    without_totals, _ = breakdown(vectors(totals=False))
    for group in EXPECTED:
        np.testing.assert_allclose(with_totals[group], without_totals[group],
                                   rtol=1e-12)
    closure = 1.0 + sum(with_totals.values())
    np.testing.assert_allclose(closure, factor, rtol=1e-6)


def test_unassigned_on_chip_vector_raises():
    parts = dict(PARTS)
    parts["onoise.m.xdut.xcore.xm9.msky130_fd_pr__nfet_01v8.id"] = (0.1, 0.1, 0.1)
    with pytest.raises(MeasureError, match="xm9"):
        breakdown(vectors(parts))


def test_tiny_unassigned_vector_raises_all_the_same():
    parts = dict(PARTS)
    parts["onoise.m.xdut.xnew.xm5.msky130_fd_pr__nfet_01v8.id"] = (0.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="in no group"):
        breakdown(vectors(parts))


def test_closure_mismatch_raises():
    data = vectors()
    data["onoise_spectrum"] = data["onoise_spectrum"] * 1.01
    with pytest.raises(MeasureError, match="apart"):
        breakdown(data)


def test_total_that_differs_from_its_parts_raises():
    data = vectors()
    data[M2] = data[M2] * 1.5
    with pytest.raises(MeasureError, match="parts"):
        breakdown(data)


@pytest.mark.parametrize("name", ["onoise_spectrum", "onoise_rsrc"])
def test_missing_summary_vector_raises(name):
    data = vectors()
    del data[name]
    with pytest.raises(MeasureError, match=name):
        breakdown(data)


# --- table -----------------------------------------------------------------

def test_nearest_points_and_sweep_edges():
    frequency = np.array(FREQUENCY)
    assert nearest(frequency, 300e6) == 0
    assert nearest(frequency, 900e6) == 2
    with pytest.raises(MeasureError):
        nearest(frequency, 1.2e9)


def test_markdown_table_rows():
    excess, factor = breakdown(vectors())
    table = markdown_table(np.array(FREQUENCY), excess, factor, "16")
    lines = table.splitlines()
    assert "`make noise-breakdown`" in lines[0] and "code 16" in lines[0]

    rows = {}
    for line in lines:
        if line.startswith("| ") and not line.startswith("| -"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    assert rows["group"] == ["budget", "0.3 GHz", "0.915 GHz"]
    assert rows["M2 channel"] == ["0.45", "0.3600", "0.4900"]
    assert rows["M2 cascodes"] == ["-", "0.0100", "0.0300"]
    assert rows["hold and VDDP"] == ["-", "0.0030", "0.0020"]
    assert rows["bias network"] == ["0.02", "0.0200", "0.0120"]
    assert list(rows)[1:-1] == list(EXPECTED)

    f_low = 1.0 + sum(value[0] for value in EXPECTED.values())
    f_high = 1.0 + sum(value[1] for value in EXPECTED.values())
    assert rows["F (NF)"] == [
        "-", f"{f_low:.3f} ({10 * math.log10(f_low):.2f} dB)",
        f"{f_high:.3f} ({10 * math.log10(f_high):.2f} dB)"]


def test_markers_replace_only_the_block():
    text = f"# misbal\n\nintro\n{BEGIN}\nold table\n{END}\nrest\n"
    result = replace_between_markers(text, "new table\n")
    assert result == f"# misbal\n\nintro\n{BEGIN}\nnew table\n{END}\nrest\n"
    assert replace_between_markers(result, "new table\n") == result


@pytest.mark.parametrize("text", ["# misbal\n", f"{BEGIN}\nonly the start\n",
                                  f"{END}\n{BEGIN}\n"])
def test_missing_markers_give_none(text):
    assert replace_between_markers(text, "table\n") is None


def test_deck_lines_follow_setplot():
    deck = "t\n.control\nnoise v(outp, outn) vs lin 3 300meg 1g 1\nsetplot noise1\ndisplay\n.endc\n"
    lines = insert_after(deck, "setplot noise1", NOISE_LINES).splitlines()
    place = lines.index("setplot noise1")
    assert lines[place + 1:place + 4] == NOISE_LINES
    assert lines[place + 4] == "display"
    with pytest.raises(SimulationError):
        insert_after(deck.replace("setplot noise1\n", ""), "setplot noise1", NOISE_LINES)
