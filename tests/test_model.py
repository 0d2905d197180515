# ---------------------------------------------------------------------------
# test_model.py : tests of misbal.model and its block records
# ---------------------------------------------------------------------------
import math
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
        ys=1.0 / RS, yx=0.0, ya=1.0 / r1, yb=1.0 / r2, g1=gm1, gds1=0.0, gm2=gm2,
        k_n=1.0, k_p=1.0, h_n=1.0, h_p=1.0, drain_n=0.0, drain_p=0.0, rail=1.0,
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


# ---------------------------------------------------------------------------
# Device fits
# ---------------------------------------------------------------------------

def test_local_terms_recover_a_polynomial():
    x, y = np.meshgrid(np.arange(-0.25, 0.2501, 0.01), np.arange(-0.1, 0.1001, 0.025))
    x, y = x.ravel(), y.ravel()
    current = 1e-4 + 2e-3 * x + 1e-4 * y + 5e-3 * x ** 2 - 2e-3 * x * y + 3e-4 * y ** 2
    terms = model.local_terms(model.Sweep(x=x, y=y, current=current), 10)
    assert terms.gx == pytest.approx(2e-2, rel=1e-6)
    assert terms.gy == pytest.approx(1e-3, rel=1e-6)
    assert terms.a20 == pytest.approx(5e-2, rel=1e-6)
    assert terms.a11 == pytest.approx(-2e-2, rel=1e-6)
    assert terms.a02 == pytest.approx(3e-3, rel=1e-6)
    # away from the origin the slope follows the square term
    shifted = model.local_terms(model.Sweep(x=x, y=y, current=current), 10, x0=0.1)
    assert shifted.gx == pytest.approx(10 * (2e-3 + 2 * 5e-3 * 0.1), rel=1e-6)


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
    assert len(r1) == 4 and len(r2) == 14
    assert r1[0] == pytest.approx((2.85, 8.39))


def test_resistor_unit_in_series_fails(monkeypatch):
    found = model_bench.instances("misbal_core")
    nets, device, values = found["xr2n"]
    found["xr2n"] = (["R2M", "M", "VSS"], device, values)
    monkeypatch.setattr(model_bench, "instances", lambda cell: found)
    with pytest.raises(model_bench.SimulationError, match="parallel"):
        model_bench.resistor_units(*model_bench.R2_UNITS)
