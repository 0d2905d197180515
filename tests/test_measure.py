# ---------------------------------------------------------------------------
# test_measure.py : tests of misbal.measure
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from misbal.measure import (MeasureError, balance, cycle_amplitudes, db20,
                            dbm_peak, iip2_worst, iip3_dbm, iip3_worst,
                            parse_vectors, phasor, read_vectors, read_wrdata,
                            rising_edge, settling_time)

CASES = Path(__file__).parent / "cases"
F0 = 1.0e9


def uneven_grid(periods, freq=F0, per_period=100, seed=1):
    """Time points with steps between 0.3 and 1.7 times the mean."""
    generator = np.random.default_rng(seed)
    mean = 1.0 / (freq * per_period)
    steps = mean * generator.uniform(0.3, 1.7, size=periods * per_period)
    return np.concatenate(([0.0], np.cumsum(steps)))


def assert_tone(tone, amplitude, phase_deg):
    assert abs(abs(tone) - amplitude) <= 0.005 * amplitude
    error = (math.degrees(np.angle(tone)) - phase_deg + 180.0) % 360.0 - 180.0
    assert abs(error) <= 0.5


# --- phasor ----------------------------------------------------------------

def test_phasor_cosine_amplitude_and_phase_on_uneven_grid():
    t = uneven_grid(12)
    v = 0.37 * np.cos(2 * np.pi * F0 * t + math.radians(40.0))
    assert_tone(phasor(t, v, F0, 8), 0.37, 40.0)


def test_phasor_unit_cosine_and_sine():
    t = uneven_grid(6, seed=2)
    assert_tone(phasor(t, np.cos(2 * np.pi * F0 * t), F0, 4), 1.0, 0.0)
    assert_tone(phasor(t, np.sin(2 * np.pi * F0 * t), F0, 4), 1.0, -90.0)


def test_phasor_rejects_other_whole_cycle_tone_and_dc():
    t = uneven_grid(12, seed=3)
    v = (0.2 * np.cos(2 * np.pi * F0 * t - math.radians(120.0))
         + 0.8 * np.cos(2 * np.pi * 1.5 * F0 * t + 0.3)   # 12 cycles in 8 ns
         + 0.1)
    assert_tone(phasor(t, v, F0, 8), 0.2, -120.0)


def test_phasor_short_record_and_bad_cycles_raise():
    t = uneven_grid(3, seed=4)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        phasor(t, v, F0, 4)
    with pytest.raises(MeasureError):
        phasor(t, v, F0, 0)


# --- db20, dbm_peak --------------------------------------------------------

def test_db20_and_dbm_peak():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(-0.1j) == pytest.approx(-20.0)
    assert dbm_peak(1.0) == pytest.approx(10.0)          # 1 V peak, 50 ohm
    assert dbm_peak(0.1, r=100.0) == pytest.approx(-13.0103, abs=1e-4)
    for bad in (0.0, float("nan")):
        with pytest.raises(MeasureError):
            db20(bad)


# --- balance ---------------------------------------------------------------

def test_balance_sign_and_magnitude():
    imbalance, phase = balance(2.0, -1.0)
    assert imbalance == pytest.approx(20 * math.log10(2.0))
    assert phase == 0.0
    imbalance, phase = balance(-1.0, 2.0)
    assert imbalance == pytest.approx(-20 * math.log10(2.0))
    assert phase == 0.0


def rot(deg):
    return complex(np.exp(1j * math.radians(deg)))


def test_balance_phase_wraps_around_180():
    assert balance(rot(179.0), rot(-2.0))[1] == pytest.approx(1.0)
    assert balance(rot(-179.0), rot(0.0))[1] == pytest.approx(1.0)
    assert balance(rot(179.0), rot(0.0))[1] == pytest.approx(-1.0)
    assert balance(rot(-170.0), rot(20.0))[1] == pytest.approx(-10.0)
    assert balance(1j, -1j) == (0.0, 0.0)
    assert balance(1.0, 1.0)[1] == 180.0                 # in phase, +180
    with pytest.raises(MeasureError):
        balance(0.0, 1.0)


# --- IIP3 ------------------------------------------------------------------

def test_iip3_and_worst_of_two_products():
    assert iip3_dbm(-30.0, -20.0, -60.0) == pytest.approx(-10.0)
    pairs = [(-20.0, -60.0), (-20.0, -56.0)]             # -10 and -12 dBm
    assert iip3_worst(-30.0, pairs) == pytest.approx(-12.0)
    assert iip3_worst(-30.0, pairs[::-1]) == pytest.approx(-12.0)
    with pytest.raises(MeasureError):
        iip3_worst(-30.0, [])


# --- read_wrdata -----------------------------------------------------------

@pytest.mark.parametrize("name", ["wrdata_plain.data", "wrdata_names.data"])
def test_read_wrdata_good(name):
    t, (vp, vn) = read_wrdata(CASES / name, 2)
    assert t.shape == vp.shape == vn.shape == (7,)
    assert t[0] == 0.0 and t[-1] == pytest.approx(1e-9)
    assert vp[0] == 0.5 and vn[0] == -0.25
    np.testing.assert_allclose(vn, -0.5 * vp, atol=1e-12)
    _, (only,) = read_wrdata(CASES / name, 1)
    np.testing.assert_array_equal(only, vp)


@pytest.mark.parametrize("name", ["garbled_text.data", "garbled_short.data",
                                  "no_such_file.data"])
def test_read_wrdata_bad_case_files_raise(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


def test_read_wrdata_too_many_columns_raises():
    with pytest.raises(MeasureError, match="asked"):
        read_wrdata(CASES / "wrdata_plain.data", 3)


@pytest.mark.parametrize("text", [
    "",                                        # empty
    " time v(a)\n",                            # names only
    "0 1\n1 nan\n",                            # non-finite
    "0 1\n1 inf\n",
    "0 1\n1 2\n1 3\n",                         # time repeats
    "0 1\n2 2\n1 3\n",                         # time goes back
    "0 1 0 2\n1 1 1.5 2\n",                    # scale columns differ
    "0 1 2\n1 1 2\n",                          # odd field count
])
def test_read_wrdata_malformed_text_raises(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)


def test_iip2_is_first_order_in_the_difference():
    pairs = [(-20.0, -70.0), (-20.0, -66.0)]
    assert iip2_worst(-30.0, pairs) == pytest.approx(16.0)
    assert iip2_worst(-30.0, pairs[::-1]) == pytest.approx(16.0)
    with pytest.raises(MeasureError):
        iip2_worst(-30.0, [(-20.0, float("nan"))])


# ---------------------------------------------------------------------------
# Named vectors
# ---------------------------------------------------------------------------

def test_parse_vectors_reads_names_and_columns():
    text = ("  frequency  onoise_spectrum  onoise_rsrc\n"
            "  3.0e8  2.0e-9  1.0e-9\n"
            "\n"
            "  9.0e8  4.0e-9  2.0e-9\n")
    scale, columns = parse_vectors(text)
    assert scale.tolist() == [3.0e8, 9.0e8]
    assert sorted(columns) == ["onoise_rsrc", "onoise_spectrum"]
    assert columns["onoise_spectrum"].tolist() == [2.0e-9, 4.0e-9]
    assert columns["onoise_rsrc"].tolist() == [1.0e-9, 2.0e-9]


def test_parse_vectors_joins_complex_columns():
    # as ngspice writes v(a) = 1 and v(b) = 0.6 - 0.8j after .ac
    text = (" frequency v(a) v(a) v(b) v(b) i(v1)\n"
            " 1e6 1 0 0.6 -0.8 2.5e-3\n"
            " 1e7 1 0 0.8 0.6 -1e-3\n")
    scale, columns = parse_vectors(text)
    assert columns["v(b)"][0] == pytest.approx(0.6 - 0.8j)
    assert columns["v(b)"][1] == pytest.approx(0.8 + 0.6j)
    assert np.angle(columns["v(b)"][0]) < 0
    assert columns["i(v1)"].tolist() == [2.5e-3, -1e-3]
    assert not np.iscomplexobj(columns["i(v1)"])


def test_parse_vectors_takes_a_repeated_scale_when_asked():
    text = (" v-sweep vg vd id\n"
            " 0.5 0.5 0.1 1e-4\n 0.6 0.6 0.1 2e-4\n"
            " 0.5 0.5 0.2 1.1e-4\n 0.6 0.6 0.2 2.2e-4\n")
    with pytest.raises(MeasureError, match="increasing"):
        parse_vectors(text)
    scale, columns = parse_vectors(text, increasing=False)
    assert columns["vd"].tolist() == [0.1, 0.1, 0.2, 0.2]
    assert columns["id"][3] == pytest.approx(2.2e-4)


def test_read_vectors_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_vectors(tmp_path / "noise_all.data")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "frequency onoise_spectrum onoise_rsrc\n",
    "3e8 2e-9 1e-9\n9e8 4e-9 2e-9\n",
    "frequency onoise_spectrum onoise_rsrc\n3e8 2e-9\n",
    "frequency onoise_spectrum onoise_rsrc\n3e8 2e-9 1e-9\n9e8 4e-9 1e-9 5\n",
    "frequency onoise_spectrum onoise_rsrc\n3e8 2e-9 one\n",
    "frequency onoise_spectrum onoise_rsrc\n3e8 nan 1e-9\n",
    "frequency onoise_spectrum onoise_rsrc\n9e8 2e-9 1e-9\n3e8 2e-9 1e-9\n",
    "frequency onoise_rsrc onoise_spectrum onoise_rsrc\n3e8 2e-9 1e-9 1e-9\n",
    "frequency\n3e8\n",
], ids=["empty", "blank", "names only", "no names", "short row", "long row",
        "word", "nan", "scale backwards", "repeated name", "scale only"])
def test_garbled_vectors_raise(tmp_path, text):
    path = tmp_path / "noise_all.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_vectors(path)


# ---------------------------------------------------------------------------
# Edges and settling
# ---------------------------------------------------------------------------

WAKE_FREQ = 915e6
PERIOD = 1 / WAKE_FREQ
EDGE = 100e-9


def enable_pin(t, edge=EDGE, high=1.8):
    """EN rising over 100 ps, through half its level at edge."""
    return high * np.clip((t - edge) / 100e-12 + 0.5, 0.0, 1.0)


def waking_tone(ratio, tau=20e-9, stop=400e-9, step=20e-12, edge=EDGE, final=0.03):
    """Tone whose amplitude goes from ratio times final to final after edge."""
    t = np.arange(round(stop / step) + 1) * step
    after = np.clip(t - edge, 0.0, None)
    envelope = final * (1 - (1 - ratio) * np.exp(-after / tau))
    return t, envelope * np.cos(2 * np.pi * WAKE_FREQ * t + 0.5)


def test_rising_edge_at_half_of_final_level():
    t = np.arange(10001) * 20e-12
    assert rising_edge(t, enable_pin(t)) == pytest.approx(EDGE, abs=1e-15)
    assert rising_edge(t, enable_pin(t, edge=150e-9, high=1.62)) == pytest.approx(150e-9, abs=1e-15)


@pytest.mark.parametrize("level", [
    lambda t: np.zeros_like(t),                     # never rises
    lambda t: 1.8 - enable_pin(t),                  # falls
    lambda t: enable_pin(t, edge=-1e-9),            # high from the start
    lambda t: enable_pin(t) * (t < 150e-9),         # rises, then falls again
    lambda t: np.where(t > 50e-9, np.nan, enable_pin(t)),
], ids=["low", "falling", "high", "pulse", "nan"])
def test_rising_edge_missing_raises(level):
    t = np.arange(10001) * 20e-12
    with pytest.raises(MeasureError):
        rising_edge(t, level(t))


def test_cycle_amplitudes_of_steps_on_uneven_grid():
    t = uneven_grid(30, seed=5)
    amplitude = np.select([t < 10 / F0, t < 20 / F0], [0.2, 0.05], 0.4)
    v = amplitude * np.sin(2 * np.pi * F0 * t + 1.0) + 0.7
    found = cycle_amplitudes(t, v, F0, 0.0)
    assert found.size in (29, 30)

    # Leave out the cycles beside each step, which interpolation blurs
    np.testing.assert_allclose(found[:9], 0.2, rtol=0.005)
    np.testing.assert_allclose(found[11:19], 0.05, rtol=0.005)
    np.testing.assert_allclose(found[21:29], 0.4, rtol=0.005)


def test_cycle_amplitudes_ignore_a_dc_ramp():
    t = uneven_grid(20, seed=6)
    v = 0.01 * np.cos(2 * np.pi * F0 * t)
    ramp = 3.0 * t * F0 / 20                        # 150 mV a cycle
    np.testing.assert_allclose(cycle_amplitudes(t, v + ramp, F0, 2e-9),
                               cycle_amplitudes(t, v, F0, 2e-9), rtol=1e-6)


# The amplitude lies within 0.5 dB of its final value x after the edge:
#   rising from 0.1:  0.9 exp(-x/tau) = 1 - 10**(-0.5/20) = 0.0559, x = tau ln 16.09
#   falling from 3:   2.0 exp(-x/tau) = 10**(0.5/20) - 1  = 0.0593, x = tau ln 33.75
# A cycle's amplitude is the envelope near the cycle's middle, so the end of
# the first cycle inside the tolerance falls 0.5 to 1.5 periods after x.
@pytest.mark.parametrize("ratio, tau, stop, step, edge, expected", [
    (0.1, 20e-9,  400e-9, 20e-12, EDGE,   55.56e-9),
    (3.0, 20e-9,  400e-9, 20e-12, EDGE,   70.38e-9),
    (0.1, 150e-9, 2.6e-6, 10e-12, 150e-9, 416.7e-9),
], ids=["rising", "falling", "microseconds"])
def test_settling_time_known_answer(ratio, tau, stop, step, edge, expected):
    t, v = waking_tone(ratio, tau, stop, step, edge)
    wake = settling_time(t, v, WAKE_FREQ, edge, 0.5)
    assert expected + 0.4 * PERIOD <= wake <= expected + 1.5 * PERIOD


def test_settling_time_ignores_a_dc_ramp_during_wake():
    t, v = waking_tone(0.1)
    after = np.clip(t - EDGE, 0.0, None)

    # A 1 V ramp over the first 150 ns moves a plain DFT of each cycle by
    # about 16 cycles.
    ramp = 1.0 * np.clip(after / 150e-9, 0.0, 1.0)
    assert settling_time(t, v + ramp, WAKE_FREQ, EDGE, 0.5) == \
        settling_time(t, v, WAKE_FREQ, EDGE, 0.5)


def test_settling_time_scales_with_tolerance():
    t, v = waking_tone(0.1)
    tight = settling_time(t, v, WAKE_FREQ, EDGE, 0.1)
    loose = settling_time(t, v, WAKE_FREQ, EDGE, 0.5)
    # 0.9 exp(-x/tau) = 1 - 10**(-0.1/20) = 0.01145, x = tau ln 78.62
    assert 87.29e-9 + 0.4 * PERIOD <= tight <= 87.29e-9 + 1.5 * PERIOD
    assert tight > loose


def ringing(t, v):
    """Amplitude beating at 20 MHz by 5 % to the end."""
    return v * (1 + 0.05 * np.sin(2 * np.pi * 20e6 * t))


@pytest.mark.parametrize("case", [
    lambda: waking_tone(0.1, stop=EDGE + 30e-9),            # 27 cycles
    lambda: waking_tone(0.1, stop=EDGE + 36e-9),            # 32 cycles, no wake
    lambda: waking_tone(0.1, tau=200e-9),                   # still rising
    lambda: (lambda t, v: (t, ringing(t, v)))(*waking_tone(0.1)),
    lambda: waking_tone(0.1, final=0.0),                    # no tone
    lambda: waking_tone(0.1, step=200e-12),                 # 5.5 samples a cycle
    lambda: (lambda t, v: (t, np.where(t > 200e-9, np.nan, v)))(*waking_tone(0.1)),
], ids=["short", "window only", "unsettled", "ringing", "silent", "coarse", "nan"])
def test_settling_time_bad_record_raises(case):
    t, v = case()
    with pytest.raises(MeasureError):
        settling_time(t, v, WAKE_FREQ, EDGE, 0.5)


@pytest.mark.parametrize("start, tolerance, freq", [
    (-1e-9, 0.5, WAKE_FREQ), (400e-9, 0.5, WAKE_FREQ), (float("nan"), 0.5, WAKE_FREQ),
    (EDGE, 0.0, WAKE_FREQ), (EDGE, -0.5, WAKE_FREQ), (EDGE, float("nan"), WAKE_FREQ),
    (EDGE, 0.5, 0.0), (EDGE, 0.5, float("inf")),
])
def test_settling_time_bad_arguments_raise(start, tolerance, freq):
    t, v = waking_tone(0.1)
    with pytest.raises(MeasureError):
        settling_time(t, v, freq, start, tolerance)
