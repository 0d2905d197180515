# ---------------------------------------------------------------------------
# test_model.py : tests of misbal.model and its block records
# ---------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from misbal import model, model_bench
from misbal.measure import MeasureError, phasor

CASES = Path(__file__).parent / "cases"

RS = model.RS
R1 = 275.0
GM2 = 0.07
GAMMA = 2.0
KT0 = model.BOLTZMANN * model.T0


def ideal(gm1=1.0 / RS, gm2=GM2, r1=R1, r2=None):
    """Noise-cancelling LNA with no capacitance, matched and balanced."""
    r2 = r1 / (gm2 * RS) if r2 is None else r2
    return model.Network(
        ys=1.0 / RS, drive=1.0 / RS, yx=0.0, ya=1.0 / r1, yb=1.0 / r2, g1=gm1, gds1=0.0, gm2=gm2,
        k_n=1.0, k_p=1.0, h_n=1.0, h_p=1.0, dn_to_b=1.0, dp_to_b=1.0, gate_1=0.0, vddp_swing=0.0,
        vc=0.0, vcp=0.0, dn=0.0, dp=0.0, drain_n=0.0, drain_p=0.0, rail=1.0,
        follower_p=1.0, follower_n=1.0, gate_p=1.0, gate_n=1.0,
        z_outp=0.0, z_outn=0.0, z_vddp=0.0)


# ---------------------------------------------------------------------------
# Node equations and noise
# ---------------------------------------------------------------------------

def test_matched_balanced_gain():
    n = ideal()
    nodes = model.signal(n)
    assert nodes.x == pytest.approx(0.5)
    assert nodes.a == pytest.approx(R1 / (2 * RS))
    assert nodes.b == pytest.approx(-R1 / (2 * RS))
    assert nodes.out == pytest.approx(R1 / RS)


def test_noise_factor_reduces_to_the_textbook_form():
    n = ideal()
    r2 = R1 / (GM2 * RS)
    m2 = model.excess(n, 4 * KT0 * GAMMA * GM2, model.solve(n, i_b=-1.0))
    r1 = model.excess(n, 4 * KT0 / R1, model.solve(n, i_a=1.0))
    r2_share = model.excess(n, 4 * KT0 / r2, model.solve(n, i_b=1.0))
    assert m2 == pytest.approx(GAMMA / (GM2 * RS), rel=1e-9)
    assert r1 == pytest.approx(RS / R1, rel=1e-9)
    assert r2_share == pytest.approx(1.0 / (GM2 * R1), rel=1e-9)


def test_cg_noise_cancels_only_when_balanced():
    # gm2 R2 = R1 / RS cancels M1's current whatever gm1 is
    for gm1 in (1.0 / RS, 2.0 / RS):
        assert abs(model.solve(ideal(gm1=gm1), i_rf=1.0, i_a=-1.0).out) < 1e-9
    # R2 twice the balance leaves the CS share of M1's current, R1 / 2
    residue = model.solve(ideal(r2=2 * R1 / (GM2 * RS)), i_rf=1.0, i_a=-1.0).out
    assert abs(residue) == pytest.approx(R1 / 2, rel=1e-9)


def test_sink_noise_is_gamma_gm_rs():
    n = ideal()
    gm_sink = 0.01
    share = model.excess(n, 4 * KT0 * GAMMA * gm_sink, model.solve(n, i_rf=1.0))
    assert share == pytest.approx(GAMMA * gm_sink * RS, rel=1e-9)


# ---------------------------------------------------------------------------
# Second-order products
# ---------------------------------------------------------------------------

F1, F2 = 900e6, 1000e6


def waveform(phasor_value, frequency, t):
    return np.real(phasor_value * np.exp(2j * np.pi * frequency * t))


@pytest.mark.parametrize("terms", [
    model.Terms(gx=0, gy=0, a20=0.08, a11=0.0, a02=0.0),
    model.Terms(gx=0, gy=0, a20=0.0, a11=-0.03, a02=0.0),
    model.Terms(gx=0, gy=0, a20=0.05, a11=0.02, a02=-0.01),
])
def test_second_order_matches_a_time_domain_product(terms):
    # unequal, complex swings so that a conjugate or a factor 2 shows
    x1, x2 = 0.01 * np.exp(0.3j), 0.02 * np.exp(-1.1j)
    y1, y2 = 0.03 * np.exp(2.0j), 0.015 * np.exp(0.7j)
    t = np.arange(0, 100.5e-9, 1e-12)
    x = waveform(x1, F1, t) + waveform(x2, F2, t)
    y = waveform(y1, F1, t) + waveform(y2, F2, t)
    current = terms.a20 * x ** 2 + terms.a11 * x * y + terms.a02 * y ** 2
    for kind, frequency in (("sum", F1 + F2), ("difference", F2 - F1)):
        expected = phasor(t, current, frequency, round(frequency * 100e-9))
        got = model.second_order(terms, (x1, y1), (x2, y2), kind)
        assert abs(got - expected) < 1e-3 * abs(expected)


def test_pair_current_through_the_cascode_nodes():
    n = ideal()
    n.dn_to_b, n.dp_to_b, n.rail = 0.9, 0.8, 0.5
    # M2N passes 0.9, its cascode the 0.1 that DN keeps
    assert model.pair_current(n, 1.0, 0.0, 0.0, 0.0) == pytest.approx(0.9)
    assert model.pair_current(n, 0.0, 0.0, 2.0, 0.0) == pytest.approx(0.2)
    # M2P through its rail as well, its cascode without it
    assert model.pair_current(n, 0.0, 1.0, 0.0, 0.0) == pytest.approx(0.4)
    assert model.pair_current(n, 0.0, 0.0, 0.0, -3.0) == pytest.approx(-0.6)
    assert model.pair_current(n, 1.0, 1.0, 2.0, -3.0) == pytest.approx(0.9)


def test_second_order_rejects_an_unknown_product():
    terms = model.Terms(gx=0, gy=0, a20=1, a11=0, a02=0)
    with pytest.raises(model.ModelError):
        model.second_order(terms, (1, 0), (1, 0), "third")


def test_intercept_known_answer():
    # 1 V open circuit a tone is +3.98 dBm available from 50 ohm
    available = 10 * math.log10(1 / (8 * RS) / 1e-3)
    assert model.intercept_dbm(1.0, 1e-3) == pytest.approx(available + 60.0)
    # a product twice as large lowers the intercept by 6 dB
    assert model.intercept_dbm(1.0, 2e-3) == pytest.approx(available + 60.0 - 6.0206, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.intercept_dbm(1.0, 0.0)


# ---------------------------------------------------------------------------
# Pick of the 190th of 200
# ---------------------------------------------------------------------------

def test_meet_value_in_both_orders():
    values = np.arange(200, dtype=float) * 0.5 + 10.0
    assert model.meet_value(values) == pytest.approx(15.0)
    assert model.meet_value(values[::-1]) == pytest.approx(15.0)
    shuffled = np.random.default_rng(3).permutation(values)
    assert model.meet_value(shuffled) == pytest.approx(15.0)
    # exactly 190 values reach the pick
    assert np.count_nonzero(values >= model.meet_value(values)) == 190


@pytest.mark.parametrize("values", [np.zeros(199), np.append(np.zeros(199), np.nan)])
def test_meet_value_rejects_short_or_bad_draws(values):
    with pytest.raises(model.ModelError):
        model.meet_value(values)


def test_meet_value_counts_misses_lowest():
    values = np.arange(197, dtype=float) * 0.5 + 10.0
    # three misses below every value move the pick down three places
    assert model.meet_value(values, misses=3) == pytest.approx(13.5)
    assert model.meet_value(values[::-1], misses=3) == pytest.approx(13.5)


@pytest.mark.parametrize("size, misses", [(189, 11), (198, 3), (200, -1)])
def test_meet_value_with_too_many_or_miscounted_misses_fails(size, misses):
    with pytest.raises(model.ModelError):
        model.meet_value(np.ones(size), misses=misses)


# ---------------------------------------------------------------------------
# Device fits
# ---------------------------------------------------------------------------

def test_local_terms_recover_a_polynomial():
    x, y = np.meshgrid(np.arange(-0.25, 0.2501, 0.0025), np.arange(-0.1, 0.1001, 0.0025))
    x, y = x.ravel(), y.ravel()
    # fourth-order terms, which a cubic fit would fold into the second-order ones
    current = (1e-4 + 2e-3 * x + 1e-4 * y + 5e-3 * x ** 2 - 2e-3 * x * y + 3e-4 * y ** 2
               + 40.0 * x ** 4 + 30.0 * x ** 2 * y ** 2 - 25.0 * y ** 4 + 0.3 * x ** 3)
    terms = model.local_terms(model.Sweep(x=x, y=y, current=current), 10)
    assert terms.gx == pytest.approx(2e-2, rel=1e-6)
    assert terms.gy == pytest.approx(1e-3, rel=1e-6)
    assert terms.a20 == pytest.approx(5e-2, rel=1e-6)
    assert terms.a11 == pytest.approx(-2e-2, rel=1e-6)
    assert terms.a02 == pytest.approx(3e-3, rel=1e-6)
    # away from the origin the slope follows the square and cube terms
    shifted = model.local_terms(model.Sweep(x=x, y=y, current=current), 10, x0=0.1)
    assert shifted.gx == pytest.approx(
        10 * (2e-3 + 2 * 5e-3 * 0.1 + 4 * 40.0 * 0.1 ** 3 + 3 * 0.3 * 0.1 ** 2), rel=1e-6)


def test_local_terms_outside_the_sweep_fail():
    x, y = np.meshgrid(np.arange(-0.1, 0.101, 0.01), np.arange(-0.1, 0.101, 0.025))
    sweep = model.Sweep(x=x.ravel(), y=y.ravel(), current=np.zeros(x.size))
    with pytest.raises(model.ModelError):
        model.local_terms(sweep, 1, x0=0.5)


# ---------------------------------------------------------------------------
# Block records and kit constants
# ---------------------------------------------------------------------------

def test_matching_constants_read_from_a_model_file():
    constants = model_bench.matching_constants(CASES / "model_kit")
    assert constants["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert constants["sw_mm_sky130_fd_pr__res_high_po"] == pytest.approx(2.06e-2)


def test_matching_constants_missing_file_fails(tmp_path):
    with pytest.raises(model_bench.SimulationError):
        model_bench.matching_constants(tmp_path)


def test_chain_records_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.chain_records(tmp_path)


def test_operating_point_without_a_node_fails(tmp_path):
    path = tmp_path / "op_code16.data"
    path.write_text(" v(vdd) v(vdd) v(rfin)\n 1.8 1.8 0.55\n")
    with pytest.raises(MeasureError, match="no v"):
        model_bench.operating_point(path)


def test_garbled_ac_record_fails(tmp_path):
    path = tmp_path / "ac_a.data"
    path.write_text(" frequency v(xdut.a) v(xdut.a)\n 1e8 1.0 0.0\n 1.05e8 one 0.0\n")
    with pytest.raises(MeasureError):
        model_bench.ac_record(path, ["v(xdut.a)"])


def test_ac_record_without_its_vector_fails(tmp_path):
    path = tmp_path / "ac_a.data"
    path.write_text(" frequency v(xdut.a) v(xdut.a)\n 1e8 1.0 0.0\n 1.05e8 1.0 0.0\n")
    with pytest.raises(MeasureError, match="no v"):
        model_bench.ac_record(path, ["v(outp)"])


def test_resistor_units_of_the_core():
    r1 = model_bench.resistor_units(*model_bench.R1_UNITS)
    r2 = model_bench.resistor_units(*model_bench.R2_UNITS)
    assert len(r1) == 4 and len(r2) == 13
    assert r1[0] == pytest.approx((2.85, 8.39))


def test_resistor_unit_in_series_fails(monkeypatch):
    found = model_bench.instances("misbal_core")
    nets, device, values = found["xr2m"]
    found["xr2m"] = (["R2M", "M", "VSS"], device, values)
    monkeypatch.setattr(model_bench, "instances", lambda cell: found)
    with pytest.raises(model_bench.SimulationError, match="parallel"):
        model_bench.resistor_units(*model_bench.R2_UNITS)


# ---------------------------------------------------------------------------
# Source network seen from S1
# ---------------------------------------------------------------------------

SOURCE_CASES = CASES / "model_source"
TOY_END = "xdut.s1"


@pytest.fixture
def toy(monkeypatch):
    monkeypatch.setattr(model_bench, "FIXTURE", SOURCE_CASES / "fixture.sp")
    monkeypatch.setattr(model_bench, "NETLISTS", SOURCE_CASES)


def test_source_elements_stop_at_s1_and_ground(toy):
    kept = {path: nets for path, _, nets, _ in model_bench.source_elements(TOY_END)}
    assert kept == {"rsrc": ["src", "port"], "rshnt": ["port", "0"],
                    "xdut.xin.rser": ["port", "xdut.xin.mid"],
                    "xdut.xin.rser2": ["xdut.xin.mid", "xdut.s1"]}


def test_source_not_reaching_s1_fails(toy):
    with pytest.raises(model_bench.SimulationError, match="does not reach"):
        model_bench.source_elements("xdut.elsewhere")


def test_transistor_in_the_source_network_fails(toy, tmp_path, monkeypatch):
    for name in ("fixture.sp", "toy.spice"):
        (tmp_path / name).write_text((SOURCE_CASES / name).read_text())
    (tmp_path / "toy_input.spice").write_text(
        ".subckt toy_input VSS RFIN S1\n"
        "xm RFIN G S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        ".ends toy_input\n")
    monkeypatch.setattr(model_bench, "FIXTURE", tmp_path / "fixture.sp")
    monkeypatch.setattr(model_bench, "NETLISTS", tmp_path)
    with pytest.raises(model_bench.SimulationError, match="biased"):
        model_bench.source_elements(TOY_END)


def run_source_copy(folder):
    """Drive and short-circuit currents of the toy's source copy, as the chain deck runs them."""
    deck = folder / "source.sp"
    deck.write_text(
        "toy source network\n"
        "vs src 0 dc 0 ac 1\n"
        f"{model_bench.source_block(TOY_END)}\n"
        f"vnorton {model_bench.SOURCE_END} 0 dc 0 ac 0\n"
        ".control\nset wr_vecnames\nset wr_singlescale\n"
        f"ac lin 3 100meg 1g\nwrdata drive.data {model_bench.SOURCE_PROBE}\ndestroy all\n"
        "alter @vs[acmag] = 0\nalter @vnorton[acmag] = 1\n"
        f"ac lin 3 100meg 1g\nwrdata driven.data {model_bench.SOURCE_PROBE}\n"
        ".endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                   text=True, timeout=120, check=True)
    _, (short,) = model_bench.ac_record(folder / "drive.data", [model_bench.SOURCE_PROBE])
    _, (driven,) = model_bench.ac_record(folder / "driven.data", [model_bench.SOURCE_PROBE])
    return model_bench.norton(short, driven)


def test_norton_of_the_toy_source(toy, tmp_path):
    # 50 ohm into a 200 ohm shunt, then 10 ohm to S1: 0.8 V behind 50 ohm
    drive, admittance = run_source_copy(tmp_path)
    assert np.allclose(drive, 0.8 / 50, rtol=1e-6)
    assert np.allclose(admittance, 1 / 50, rtol=1e-6)

    # the shunt and the series resistor, not RS, make the loss noise
    network = ideal()
    network.ys, network.drive = complex(admittance[0]), complex(drive[0])
    kt = model.BOLTZMANN * (27 + 273.15)
    series = 4 * kt * 10 / 50 ** 2
    shunt = 4 * kt / 200 * (0.1 / (0.1 + 1 / 50 + 1 / 200)) ** 2
    assert model.source_loss_density(network, 27) == pytest.approx(series + shunt, rel=1e-6)


def test_source_giving_more_than_rs_fails():
    network = ideal()
    network.drive = 2.0 / RS
    with pytest.raises(model.ModelError, match="more power"):
        model.source_loss_density(network, 27)


def test_drive_scales_the_signal():
    network = ideal()
    network.drive = 0.5 / RS
    assert model.signal(network).out == pytest.approx(R1 / RS / 2)


# ---------------------------------------------------------------------------
# Chain two-tone against the model
# ---------------------------------------------------------------------------

def write_two_tone(path, difference=1e-5, total=1e-5, stop=40e-9):
    """Two tones of 0.1 V and their products at the output, as wrdata writes them."""
    t = np.arange(round(stop / 4e-12) + 1) * 4e-12
    tones = [(900e6, 0.1), (1000e6, 0.1), (100e6, difference), (1900e6, total)]
    vout = sum(amplitude * np.cos(2 * np.pi * freq * t + 0.4 * k)
               for k, (freq, amplitude) in enumerate(tones))
    np.savetxt(path, np.column_stack([t, 0.9 + vout / 2, t, 0.9 - vout / 2]), fmt="%.12e")


# -30 dBm a tone, 0.1 V against 10 uV: +50 dBm, and 20 uV 6 dB lower
@pytest.mark.parametrize("difference, total", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_two_tone_intercepts_in_both_orders(tmp_path, difference, total):
    path = tmp_path / "iip3.data"
    write_two_tone(path, difference, total)
    found = model_bench.two_tone_intercepts(path)
    expected = {1e-5: 50.0, 2e-5: 50.0 - 20 * math.log10(2)}
    assert found["difference"] == pytest.approx(expected[difference], abs=0.02)
    assert found["sum"] == pytest.approx(expected[total], abs=0.02)


@pytest.mark.parametrize("fault", ["missing", "garbled", "short"])
def test_bad_two_tone_record_fails(tmp_path, fault):
    path = tmp_path / "iip3.data"
    if fault == "short":
        write_two_tone(path, stop=20e-9)
    elif fault == "garbled":
        write_two_tone(path)
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_bench.two_tone_intercepts(path)


@pytest.mark.parametrize("modelled, measured, lower, difference, total", [
    # model's lower is the sum, the transistors' the difference
    ((30.0, 28.0), (26.0, 27.0), 2.0, 4.0, 1.0),
    ((28.0, 30.0), (27.0, 26.0), 2.0, 1.0, 4.0),
    # model below the transistors
    ((20.0, 24.0), (23.0, 25.0), 3.0, -3.0, -1.0),
    ((24.0, 20.0), (25.0, 23.0), 3.0, -1.0, -3.0),
])
def test_iip2_against_the_transistors(modelled, measured, lower, difference, total):
    figures = {"iip2_difference_code16_dbm": modelled[0], "iip2_sum_code16_dbm": modelled[1]}
    found = model.iip2_against(figures, dict(zip(("difference", "sum"), measured)))
    assert found["iip2_error_code16_db"] == pytest.approx(lower)
    assert found["iip2_difference_error_code16_db"] == pytest.approx(difference)
    assert found["iip2_sum_error_code16_db"] == pytest.approx(total)
    assert found["iip2_code16_transistors_dbm"] == pytest.approx(min(measured))


@pytest.mark.parametrize("figures, transistors", [
    ({"iip2_difference_code16_dbm": 30.0}, {"difference": 26.0, "sum": 27.0}),
    ({"iip2_difference_code16_dbm": 30.0, "iip2_sum_code16_dbm": 28.0}, {"sum": 27.0}),
    ({"iip2_difference_code16_dbm": 30.0, "iip2_sum_code16_dbm": math.nan},
     {"difference": 26.0, "sum": 27.0}),
])
def test_iip2_against_incomplete_input_fails(figures, transistors):
    with pytest.raises(model.ModelError):
        model.iip2_against(figures, transistors)


def test_two_tone_deck_is_the_iip3_bench():
    deck, record = model_bench.two_tone_deck("/kit/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    bench = model_bench.TWO_TONE.read_text().splitlines()
    assert lines[0] == bench[0]
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in deck
    assert record == "iip3.data"
    assert [line for line in lines if line.startswith(("vs", "tran", ".param"))] == \
        [line for line in bench if line.startswith(("vs", "tran", ".param"))]


def test_two_tone_deck_with_two_records_fails(tmp_path, monkeypatch):
    deck = tmp_path / "iip3.sp"
    deck.write_text("title\n.control\nwrdata a.data v(outp)\nwrdata b.data v(outn)\n.endc\n")
    monkeypatch.setattr(model_bench, "TWO_TONE", deck)
    with pytest.raises(model_bench.SimulationError, match="2 records"):
        model_bench.two_tone_deck("h", "n")


# ---------------------------------------------------------------------------
# Cascode grids
# ---------------------------------------------------------------------------

def polynomial_grid(function, x=(-0.1, 0.1, 0.005), y=(-0.1, 0.1, 0.005), z=(-0.1, 0.1, 0.0125)):
    axes = [np.arange(round((stop - start) / step) + 1) * step + start for start, stop, step in (x, y, z)]
    zz, yy, xx = np.meshgrid(axes[2], axes[1], axes[0], indexing="ij")
    return model.Grid(x=axes[0], y=axes[1], z=axes[2], current=function(xx, yy, zz))


def cubic(x, y, z):
    # every second-order term different, so that a swap or a factor 2 shows
    return (2e-4 + 1e-3 * x - 2e-3 * y + 3e-4 * z + 5e-3 * x ** 2 - 7e-3 * x * y
            + 4e-3 * y ** 2 + 1.1e-3 * x * z - 1.3e-3 * y * z + 6e-4 * z ** 2
            + 0.2 * x ** 3 - 0.1 * x * y * z + 0.05 * z ** 3)


def test_grid_terms_recover_a_polynomial():
    grid = polynomial_grid(cubic)
    gs, sd, gd = model.grid_terms(grid, 4, 0.0, 0.0, 0.0)
    assert (gs.gx, gs.gy, gs.a20, gs.a11, gs.a02) == pytest.approx(
        (4e-3, -8e-3, 2e-2, -2.8e-2, 1.6e-2), rel=1e-6)
    assert (sd.gx, sd.gy, sd.a20, sd.a11, sd.a02) == pytest.approx(
        (-8e-3, 1.2e-3, 1.6e-2, -5.2e-3, 2.4e-3), rel=1e-6)
    assert (gd.gx, gd.gy, gd.a20, gd.a11, gd.a02) == pytest.approx(
        (4e-3, 1.2e-3, 2e-2, 4.4e-3, 2.4e-3), rel=1e-6)
    assert gs.current == pytest.approx(8e-4, rel=1e-6)


@pytest.mark.parametrize("z0", [-0.05, 0.05])
def test_grid_terms_away_from_the_origin(z0):
    # the third offset moves the cross terms of the other two
    grid = polynomial_grid(cubic)
    gs, sd, gd = model.grid_terms(grid, 1, 0.02, 0.0, z0)
    assert gs.a11 == pytest.approx(-7e-3 - 0.1 * z0, rel=1e-6)
    assert gd.a02 == pytest.approx(6e-4 + 3 * 0.05 * z0, rel=1e-6)
    assert gs.current == pytest.approx(float(cubic(0.02, 0.0, z0)), rel=1e-6)


@pytest.mark.parametrize("point", [(0.09, 0.0, 0.0), (0.0, -0.09, 0.0), (0.0, 0.0, 0.08)])
def test_grid_terms_outside_the_grid_fail(point):
    with pytest.raises(model.RangeError, match="outside"):
        model.grid_terms(polynomial_grid(cubic), 1, *point)


def test_grid_too_coarse_fails():
    grid = polynomial_grid(cubic, z=(-0.1, 0.1, 0.05))
    with pytest.raises(model.ModelError, match="coarse"):
        model.grid_terms(grid, 1, 0.0, 0.0, 0.0)


def write_grid(folder, function):
    levels = model_bench.grid_levels()
    x = np.arange(round((model_bench.GRID_X[1] - model_bench.GRID_X[0]) / model_bench.GRID_X[2]) + 1) \
        * model_bench.GRID_X[2] + model_bench.GRID_X[0]
    y = np.arange(round((model_bench.GRID_Y[1] - model_bench.GRID_Y[0]) / model_bench.GRID_Y[2]) + 1) \
        * model_bench.GRID_Y[2] + model_bench.GRID_Y[0]
    yy, xx = np.meshgrid(y, x, indexing="ij")
    for index, level in enumerate(levels):
        rows = np.column_stack([xx.ravel(), xx.ravel(), yy.ravel(), np.full(xx.size, level),
                                function(xx, yy, level).ravel()])
        np.savetxt(folder / f"grid_{index}.data", rows, fmt="%.10e",
                   header=" v-sweep v(x) v(y) v(z) i(vam_m2nc)", comments="")


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(model_bench, "GRID_X", (-0.04, 0.04, 0.005))
    monkeypatch.setattr(model_bench, "GRID_Y", (-0.03, 0.03, 0.005))
    monkeypatch.setattr(model_bench, "GRID_Z", (-0.05, 0.05, 0.0125))


def test_grid_records_read_back(tmp_path, small_grid):
    write_grid(tmp_path, cubic)
    grid = model_bench.grid_records(tmp_path, "m2nc")
    assert grid.current.shape == (9, 13, 17)
    assert grid.current[2, 4, 10] == pytest.approx(cubic(grid.x[10], grid.y[4], grid.z[2]))
    gs, _, _ = model.grid_terms(grid, 1, 0.0, 0.0, 0.0)
    assert gs.a11 == pytest.approx(-7e-3, rel=1e-5)


@pytest.mark.parametrize("fault", ["missing", "garbled", "short", "level", "probe"])
def test_bad_grid_records_fail(tmp_path, small_grid, fault):
    write_grid(tmp_path, cubic)
    path = tmp_path / "grid_3.data"
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines[7] = lines[7].replace("e", "x", 1)
    elif fault == "short":
        del lines[20]
    elif fault == "level":
        lines[1:] = [" ".join(line.split()[:3] + ["9.9e-01"] + line.split()[4:]) for line in lines[1:]]
    elif fault == "probe":
        lines[0] = lines[0].replace("m2nc", "m2pc")
    if fault != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_bench.grid_records(tmp_path, "m2nc")


# ---------------------------------------------------------------------------
# B's DC level
# ---------------------------------------------------------------------------

B_CASES = CASES / "model_b"


def b_chain():
    test, (b, m) = model_bench.b_records(B_CASES / "good.data")
    return model.Chain(**{name: None for name in model.Chain.__dataclass_fields__}
                       | {"b_test": test, "b_level": b, "m_level": m})


def test_b_records_of_a_known_record():
    test, (b, m) = model_bench.b_records(B_CASES / "good.data")
    assert np.gradient(b, test) == pytest.approx(np.full(test.size, 150.0))
    assert np.gradient(m, test) == pytest.approx(np.full(test.size, 60.0))


@pytest.mark.parametrize("name, message", [
    ("missing.data", "no such file"), ("no_m.data", "no v"), ("garbled.data", None),
    ("one_side.data", "span zero"), ("falling.data", "does not rise")])
def test_bad_b_records_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.b_records(B_CASES / name)


@pytest.mark.parametrize("injected", [-3e-4, 2e-4])
def test_b_shift_of_a_current_in_both_signs(injected):
    assert model.b_shift(b_chain(), injected) == pytest.approx(150.0 * injected)


def test_b_shift_with_an_error_of_r2():
    # 10 mV across R2 at first, and the draw's 90 mV across it besides
    shift = model.b_shift(b_chain(), 1e-3, r2_error=0.02, r2_level=0.01)
    assert shift == pytest.approx(0.15 + 0.02 * (0.01 + 0.09))


@pytest.mark.parametrize("injected", [-2.1e-3, 2.1e-3])
def test_b_shift_outside_the_test_currents_fails(injected):
    with pytest.raises(model.RangeError, match="outside"):
        model.b_shift(b_chain(), injected)


# ---------------------------------------------------------------------------
# State under a draw
# ---------------------------------------------------------------------------
# Square-law fingers, drain offsets through lambda, and a body term in the
# cascodes' source. P currents flow out of the drain.
K, OVERDRIVE, LAMBDA, BODY, COUNT = 5e-3, 0.2, 0.3, 0.2, 10
TRACK_N, TRACK_P = -1.5, -1.2


def pair_n(x, y):
    return K * (OVERDRIVE + x) ** 2 * (1 + LAMBDA * (0.4 + y))


def pair_p(x, y):
    return -K * (OVERDRIVE - x) ** 2 * (1 + LAMBDA * (0.4 - y))


def cascode_n(g, s, d):
    return K * (OVERDRIVE + g - (1 + BODY) * s) ** 2 * (1 + LAMBDA * (0.3 + d - s))


def cascode_p(g, s, d):
    return -K * (OVERDRIVE - g + (1 + BODY) * s) ** 2 * (1 + LAMBDA * (0.3 + s - d))


def sweep_of(function):
    x, y = np.meshgrid(np.arange(-0.25, 0.2501, 0.005), np.arange(-0.15, 0.1501, 0.005))
    x, y = x.ravel(), y.ravel()
    return model.Sweep(x=x, y=y, current=function(x, y))


def toy_parameters(feeds=None):
    grid = dict(x=(-0.2, 0.2, 0.005), y=(-0.15, 0.15, 0.005), z=(-0.25, 0.25, 0.0125))
    devices = {key: model.Device(count=COUNT, current=2e-4, gm=2e-3, gmbs=0.0, gds=1e-5,
                                 sweep=sweep_of(lambda x, y: 2e-4 + 2e-3 * x + x ** 2 + y ** 2))
               for key in ("m1", "m1g", "m1gd", "fp", "fn", "sink", "sp", "sn")}
    devices["m2n"] = model.Device(COUNT, 2e-4, 2e-3, 0.0, 1e-5, sweep=sweep_of(pair_n))
    devices["m2p"] = model.Device(COUNT, -2e-4, 2e-3, 0.0, 1e-5, sweep=sweep_of(pair_p))
    devices["m2nc"] = model.Device(COUNT, 2e-4, 2e-3, 0.0, 1e-5, grid=polynomial_grid(cascode_n, **grid))
    devices["m2pc"] = model.Device(COUNT, -2e-4, 2e-3, 0.0, 1e-5, grid=polynomial_grid(cascode_p, **grid))
    # G2P and G2N move with the code, and VC and VCP after them
    points = {}
    for code in (0, 16, 31):
        step = (code - 16) * 1e-3
        points[code] = {"vdd": 1.8, "a": 1.25, "g2n": 0.8 + step, "g2p": 0.7 - step,
                        "dn": 0.4, "dp": 1.2, "vc": 1.25 + TRACK_N * (-step),
                        "vcp": 0.2 + TRACK_P * step, "b": 0.75, "m": 0.76, "vddp": 1.6}
    chain = b_chain()
    chain.points = points
    return model.Parameters(chain=chain, devices=devices, temp=27.0, r2_over_r1=0.3,
                            feeds={"vc": "g2p", "vcp": "g2n"} if feeds is None else feeds)


def settle(function, low=-0.1, high=0.1):
    for _ in range(80):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_state_without_a_draw_keeps_the_levels():
    s = model.state(toy_parameters())
    assert (s.b, s.dn, s.dp) == pytest.approx((0.0, 0.0, 0.0), abs=1e-7)


@pytest.mark.parametrize("offset", [-0.004, 0.003])
def test_m2p_offset_moves_b_by_its_current(offset):
    s = model.state(toy_parameters(), draw={"p": offset})
    # the P fingers' extra current flows into B
    extra = COUNT * K * ((OVERDRIVE + offset) ** 2 - OVERDRIVE ** 2) * (1 + LAMBDA * 0.4)
    assert s.b == pytest.approx(150.0 * extra, rel=1e-4)
    assert np.sign(s.b) == np.sign(offset)


@pytest.mark.parametrize("offset", [-0.004, 0.003])
def test_m2n_offset_moves_b_against_its_current(offset):
    s = model.state(toy_parameters(), draw={"n": offset})
    extra = COUNT * K * ((OVERDRIVE + offset) ** 2 - OVERDRIVE ** 2) * (1 + LAMBDA * 0.4)
    assert s.b == pytest.approx(-150.0 * extra, rel=1e-4)
    # and M2N's node settles where its cascode carries that current
    base = cascode_n(0, 0, 0) - pair_n(0, 0)
    expected = settle(lambda node: cascode_n(0, node, s.b) - pair_n(offset, node) - base)
    assert s.dn == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("move", [-0.01, 0.008])
def test_replica_nodes_move_the_cascode_gates(move):
    s = model.state(toy_parameters(), draw={"g2p": move, "g2n": move})
    assert s.b == pytest.approx(0.0, abs=1e-9)
    base_n = cascode_n(0, 0, 0) - pair_n(0, 0)
    expected_n = settle(lambda node: cascode_n(TRACK_N * move, node, 0) - pair_n(0, node) - base_n)
    base_p = cascode_p(0, 0, 0) - pair_p(0, 0)
    expected_p = settle(lambda node: cascode_p(TRACK_P * move, node, 0) - pair_p(0, node) - base_p)
    assert s.dn == pytest.approx(expected_n, abs=2e-6)
    assert s.dp == pytest.approx(expected_p, abs=2e-6)
    assert np.sign(s.dn) == -np.sign(move) and np.sign(s.dp) == -np.sign(move)


def test_tracking_of_a_known_pair_of_levels():
    points = toy_parameters().chain.points
    assert model.tracking(points, "vc", "g2p", 16) == pytest.approx(TRACK_N)
    assert model.tracking(points, "vcp", "g2n", 16) == pytest.approx(TRACK_P)


def test_tracking_of_a_still_node_fails():
    points = toy_parameters().chain.points
    with pytest.raises(model.ModelError, match="does not move"):
        model.tracking(points, "vc", "dn", 16)


def test_state_without_the_feeds_fails():
    with pytest.raises(model.ModelError, match="feeds"):
        model.state(toy_parameters(feeds={"vc": "g2p"}))


def test_state_beyond_the_test_currents_fails():
    with pytest.raises(model.RangeError, match="outside"):
        model.state(toy_parameters(), draw={"p": 0.1})


def test_cascode_node_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(model, "SOLVE_STEPS", 1)
    with pytest.raises(model.ModelError, match="settle"):
        model.state(toy_parameters(), draw={"n": 0.004})


def test_draw_offsets_of_one_replica():
    parameters = toy_parameters()
    parameters.devices["m2n"].gm, parameters.devices["m2p"].gm = 2e-3, 1e-3
    parameters.sigmas = {key: 0.0 for key in ("m2n", "m2r", "m2p", "m2pr", "m2nc", "mcr",
                                              "m2pc", "mpcr", "r1", "r2")}
    parameters.sigmas["m2rc"] = 0.005
    step = np.random.default_rng(7).normal(0.0, 0.005, 3)[2]
    draw = model.draw_offsets(parameters, np.random.default_rng(7))
    # a slower copy starves M2P's replica, whose node rises by twice the step
    # (M2N's gm/I is twice M2P's), and M2P loses as much
    assert draw["g2p"] == pytest.approx(2 * step)
    assert draw["p"] == pytest.approx(-2 * step)
    assert draw["n"] == draw["g2n"] == 0.0


# ---------------------------------------------------------------------------
# Cascode gate feeds in the schematic
# ---------------------------------------------------------------------------

def test_feeds_of_the_schematic():
    assert model_bench.feeds() == {"vc": "g2p", "vcp": "g2n"}


def test_renamed_feed_fails(monkeypatch):
    found = dict(model_bench.instances("misbal_bias"))
    found["xpvc2"] = found.pop("xpvc")
    monkeypatch.setattr(model_bench, "instances", lambda cell: found)
    with pytest.raises(model_bench.SimulationError, match="xpvc"):
        model_bench.feeds()


def test_feed_from_another_net_fails(monkeypatch):
    found = dict(model_bench.instances("misbal_bias"))
    nets, device, values = found["xnvcp"]
    found["xnvcp"] = (["VCP", "D2P", "VSS", "VSS"], device, values)
    monkeypatch.setattr(model_bench, "instances", lambda cell: found)
    with pytest.raises(model_bench.SimulationError, match="D2P"):
        model_bench.feeds()


# ---------------------------------------------------------------------------
# Draws beyond the records
# ---------------------------------------------------------------------------

@pytest.fixture
def numbered_draws(monkeypatch):
    counter = iter(range(model.DRAWS))
    monkeypatch.setattr(model, "draw_offsets", lambda parameters, generator: next(counter))
    monkeypatch.setattr(model, "iip2_dbm", lambda parameters, s: (s, (s, s + 1.0)))
    return monkeypatch


def test_draws_beyond_the_records_are_misses(numbered_draws):
    def trimmed(parameters, draw):
        if draw in (3, 7):
            raise model.RangeError("outside")
        return 16, float(draw), -0.1
    numbered_draws.setattr(model, "trimmed", trimmed)
    found = model.mismatch_draws(None)
    assert found["misses"] == 2
    assert len(found["iip2"]) == model.DRAWS - 2
    assert 3.0 not in found["iip2"] and 8.0 in found["iip2"]
    # the two misses take the two places below draw 0
    assert model.meet_value(found["iip2"], misses=found["misses"]) == pytest.approx(10.0)


def test_other_model_errors_in_a_draw_fail(numbered_draws):
    def trimmed(parameters, draw):
        if draw == 5:
            raise model.ModelError("the cascode node does not settle")
        return 16, float(draw), 0.0
    numbered_draws.setattr(model, "trimmed", trimmed)
    with pytest.raises(model.ModelError, match="settle"):
        model.mismatch_draws(None)


# ---------------------------------------------------------------------------
# Nonlinear charge
# ---------------------------------------------------------------------------

def charge_of(slope, count=1, nets=("rfin",)):
    slope = np.asarray(slope, dtype=float)
    size = slope.shape[-1]
    return model.Charge(count=count, axes=("g", "d", "s")[:size], terminals=("d",) * len(nets),
                        nets=nets, capacitance=np.zeros((len(nets), size)),
                        slope=slope.reshape(len(nets), size, size))


@pytest.mark.parametrize("c20, c11, c02", [(2e-15, 0.0, 0.0), (0.0, -3e-15, 0.0),
                                           (1e-15, 4e-15, -2e-15), (-1e-15, -4e-15, 2e-15)])
def test_charge_product_matches_a_time_domain_charge(c20, c11, c02):
    # Q = c20 x^2 + c11 x y + c02 y^2, so dQ/dx = 2 c20 x + c11 y and so on
    charge = charge_of([[2 * c20, c11], [c11, 2 * c02]], count=3)
    x1, x2 = 0.01 * np.exp(0.3j), 0.02 * np.exp(-1.1j)
    y1, y2 = 0.03 * np.exp(2.0j), 0.015 * np.exp(0.7j)
    t = np.arange(0, 100.5e-9, 1e-12)
    x = waveform(x1, F1, t) + waveform(x2, F2, t)
    y = waveform(y1, F1, t) + waveform(y2, F2, t)
    q = 3 * (c20 * x ** 2 + c11 * x * y + c02 * y ** 2)
    form = model.charge_form(charge, 0)
    for kind, frequency in (("sum", F1 + F2), ("difference", F2 - F1)):
        expected = phasor(t, q, frequency, round(frequency * 100e-9))
        got = model.charge_product(form, (x1, y1), (x2, y2), kind)
        assert abs(got - expected) < 1e-3 * abs(expected)


def test_charge_form_of_unequal_cross_slopes_is_their_mean():
    form = model.charge_form(charge_of([[0.0, 1.0], [3.0, 0.0]], count=2), 0)
    assert form == pytest.approx(np.array([[0.0, 2.0], [2.0, 0.0]]))


def test_charge_product_rejects_bad_input():
    form = model.charge_form(charge_of([[1.0, 0.0], [0.0, 1.0]]), 0)
    with pytest.raises(model.ModelError):
        model.charge_product(form, (1.0, 0.0), (1.0, 0.0), "third")
    with pytest.raises(model.ModelError):
        model.charge_product(form, (1.0, 0.0, 0.0), (1.0, 0.0, 0.0), "sum")
    with pytest.raises(model.ModelError):
        model.charge_form(model.Charge(count=1, axes=("g", "d"), terminals=("d",), nets=("rfin",),
                                       capacitance=np.zeros((1, 2)), slope=np.zeros((1, 3, 3))), 0)


def side_network():
    """Node equations with every entry set apart, for the side injections."""
    n = ideal()
    n.yx, n.ya, n.yb, n.gds1 = 0.004 + 0.002j, 0.003 - 0.001j, 0.01 + 0.005j, 0.002
    n.follower_p, n.follower_n = 0.8 + 0.1j, 0.7 - 0.2j
    n.z_outp, n.z_outn = 30 - 10j, 25 + 5j
    return n


def side_parameters(monkeypatch, response):
    chain = model.Chain(**{name: None for name in model.Chain.__dataclass_fields__})
    chain.frequency = np.array([1e8, 2e9, 3e9])
    chain.side_response = response
    parameters = model.Parameters(chain=chain, devices={}, temp=27.0, r2_over_r1=0.3)
    parameters.cache["nominal"] = None
    monkeypatch.setattr(model, "network", lambda parameters, s, frequency: side_network())
    return parameters


@pytest.mark.parametrize("sign", [1, -1])
def test_side_injections_give_back_the_recorded_nodes(monkeypatch, sign):
    nodes = sign * np.array([1.0 + 2.0j, -3.0 + 0.5j, 0.7 - 1.1j, 2.0 + 0.0j, -0.4 + 0.9j])
    parameters = side_parameters(monkeypatch, {"g2n": np.tile(nodes, (3, 1))})
    injected = model.side_injections(parameters, "g2n", 1.9e9)
    solved = model.solve(side_network(), **injected)
    assert [solved.x, solved.a, solved.b, solved.outp, solved.outn] == pytest.approx(list(nodes))


def test_side_injections_without_the_record_fail(monkeypatch):
    parameters = side_parameters(monkeypatch, {"g2n": np.ones((3, 5))})
    with pytest.raises(model.ModelError, match="G2P"):
        model.side_injections(parameters, "g2p", 1.9e9)
    parameters = side_parameters(monkeypatch, {"g2n": np.ones((3, 4))})
    with pytest.raises(model.ModelError, match="shape"):
        model.side_injections(parameters, "g2n", 1.9e9)


def charge_swings(value=0.01):
    return {"m1": {"g": value, "d": 2 * value}}


@pytest.mark.parametrize("net, injection, factor", [
    ("rfin", "i_rf", 1.0), ("outn", "i_outn", 1.0), ("dn", "i_b", 0.9), ("dp", "i_b", 0.8)])
def test_charge_parts_draw_from_the_terminal_net(net, injection, factor):
    n = ideal()
    n.dn_to_b, n.dp_to_b = 0.9, 0.8
    charge = charge_of([[2e-15, 1e-15], [1e-15, -4e-15]], nets=(net,))
    parameters = model.Parameters(chain=None, devices={}, temp=27.0, r2_over_r1=0.3,
                                  charges={"m1": charge})
    first, second = charge_swings(0.01), charge_swings(-0.02j)
    [(key, terminal, into)] = model.charge_parts(parameters, n, first, second, "sum", 1.9e9)
    q = model.charge_product(model.charge_form(charge, 0), (0.01, 0.02), (-0.02j, -0.04j), "sum")
    assert (key, terminal, list(into)) == ("m1", "d", [injection])
    assert into[injection] == pytest.approx(-2j * math.pi * 1.9e9 * q * factor)


def test_charge_parts_fail_without_records_swings_or_a_node():
    n = ideal()
    charge = charge_of([[1e-15, 0.0], [0.0, 1e-15]])
    bare = model.Parameters(chain=None, devices={}, temp=27.0, r2_over_r1=0.3)
    with pytest.raises(model.ModelError, match="no charge"):
        model.charge_parts(bare, n, charge_swings(), charge_swings(), "sum", 1.9e9)
    parameters = model.Parameters(chain=None, devices={}, temp=27.0, r2_over_r1=0.3,
                                  charges={"m1": charge})
    with pytest.raises(model.ModelError, match="no swing"):
        model.charge_parts(parameters, n, {"m1": {"g": 0.01}}, charge_swings(), "sum", 1.9e9)
    with pytest.raises(model.ModelError, match="no terminal swings"):
        model.charge_parts(parameters, n, {}, charge_swings(), "sum", 1.9e9)
    charge.nets = ("vbf",)
    with pytest.raises(model.ModelError, match="no node"):
        model.charge_parts(parameters, n, charge_swings(), charge_swings(), "sum", 1.9e9)


# charge records of M1 alone, its source and drain driven
CHARGE_SLOPES = np.array([[[1e-15, -2e-15], [-2e-15, 3e-15]],      # d
                          [[-4e-15, 5e-16], [5e-16, 2e-15]],       # g
                          [[2e-15, 1e-15], [1e-15, -1e-15]]])      # s
CHARGE_BASE = np.array([[1e-15, 2e-15], [3e-15, 4e-15], [5e-15, 6e-15]])


@pytest.fixture
def m1_charges(monkeypatch):
    monkeypatch.setattr(model_bench, "CHARGE_AXES", {"m1": ("s", "d")})


def write_charges(folder, sign=1, frequency=model_bench.CHARGE_FREQUENCY, skip=None):
    omega = 2 * np.pi * model_bench.CHARGE_FREQUENCY
    for index, point in enumerate(model_bench.charge_points()):
        offsets = np.array(point[:2])
        for driven, axis in enumerate("xyz"):
            names, values = [], []
            for row, terminal in enumerate("dgs"):
                c = 0.0
                if driven < 2:
                    c = CHARGE_BASE[row, driven] + sign * CHARGE_SLOPES[row, driven] @ offsets
                names += [f"i(vq{terminal}_m1)"] * 2
                values += [0.0, omega * c]
            path = folder / f"charge_{index}_{axis}.data"
            if path.name == skip:
                continue
            path.write_text(" frequency " + " ".join(names) + "\n "
                            + " ".join(f"{v:.12e}" for v in [frequency] + values) + "\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_records_recover_the_slopes(tmp_path, m1_charges, sign):
    write_charges(tmp_path, sign)
    charge = model_bench.charge_records(tmp_path)["m1"]
    assert charge.count == 18
    assert (charge.terminals, charge.nets) == (("d", "g", "s"), ("a", "g1", "rfin"))
    assert charge.capacitance == pytest.approx(CHARGE_BASE, rel=1e-6)
    assert charge.slope == pytest.approx(sign * CHARGE_SLOPES, rel=1e-6, abs=1e-22)


@pytest.mark.parametrize("fault", ["missing", "garbled", "frequency"])
def test_bad_charge_records_fail(tmp_path, m1_charges, fault):
    if fault == "missing":
        write_charges(tmp_path, skip="charge_3_y.data")
    elif fault == "frequency":
        write_charges(tmp_path, frequency=2e8)
    else:
        write_charges(tmp_path)
        path = tmp_path / "charge_0_x.data"
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        model_bench.charge_records(tmp_path)


def test_charge_deck_drives_each_axis_at_each_point():
    voltages = {net: 0.5 for net in ("a", "g1", "rfin", "dn", "g2n", "dp", "g2p", "vddp",
                                     "b", "vc", "vcp", "vdd", "gp", "gn", "outp", "outn",
                                     "vnf", "vbf", "ns", "nsp", "nsn")}
    deck = model_bench.charge_deck("header.spice", voltages)
    points = len(model_bench.charge_points())
    assert deck.count("ac lin 1") == 3 * points
    assert "bs_m1 qs_m1 0 v = 0.500000 + v(x)" in deck
    assert "vqs_m1 qs_m1 ps_m1 0" in deck
    # a terminal on a bias net is driven but not recorded
    assert "vqd_sink" in deck and "vqg_sink" not in deck
