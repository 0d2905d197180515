# ---------------------------------------------------------------------------
# post.py : figures from the transient benches' records
# ---------------------------------------------------------------------------
"""Bench figures, printed by ``python3 -m misbal.post BENCH``."""

import os
import sys

import numpy as np

from misbal.measure import (MeasureError, db20, dbm_peak, intercept_dbm,
                            iip3_worst, phasor, read_wrdata, rising_edge,
                            settling_time, windowed_phasor)

# Tran bench
TRAN_FREQ        = 915e6
TRAN_CYCLES      = 32
TRAN_SOURCE_PEAK = 6.325e-3

# Enable bench
WAKE_TOLERANCE   = 0.5          # dB

# Two-tone bench
TONE_LOW         = 900e6
TONE_HIGH        = 1000e6
TONE_WINDOW      = 30e-9
TONE_SOURCE_PEAK = 20e-3


def record(name, columns):
    """Read a record from $SIGNOFF_DIR, or from the working folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return read_wrdata(os.path.join(folder, name), columns)


def tone_gain(t, vout):
    """Gain in dB of the 915 MHz tone over the record's last cycles."""
    tone = phasor(t, vout, TRAN_FREQ, TRAN_CYCLES)

    # Refer the gain to vs/2, the voltage at a matched input.
    return db20(abs(tone) / (TRAN_SOURCE_PEAK / 2))


def tran(path="tran.data"):
    """Gain and supply power at 915 MHz."""
    t, (outp, outn, isup, vsup) = record(path, 4)
    gain = tone_gain(t, outp - outn)

    # Mean supply power over the same window. The product is negated
    # because ngspice counts i(vsup) into the positive node.
    window = TRAN_CYCLES / TRAN_FREQ
    keep = t >= t[-1] - window
    span = t[keep][-1] - t[keep][0]
    power = -np.trapezoid(vsup[keep] * isup[keep], t[keep]) / span
    return {"gain_db": gain, "power_mw": 1e3 * power}


def two_tone(t, vout):
    """Source power and (fundamental, product) output levels, all in dBm.

    Each product is paired with the tone nearer to it, the difference and
    the lower IM3 with 900 MHz and the sum and the upper IM3 with 1000 MHz.
    """
    # A Hann window keeps the slow settling of the input coupling out of
    # products 80 dB below the tones.
    def level(freq):
        return dbm_peak(windowed_phasor(t, vout, freq, TONE_WINDOW))

    pin = dbm_peak(TONE_SOURCE_PEAK / 2, 50.0)
    pairs = {
        "im3_low":    (level(TONE_LOW), level(2 * TONE_LOW - TONE_HIGH)),
        "im3_high":   (level(TONE_HIGH), level(2 * TONE_HIGH - TONE_LOW)),
        "difference": (level(TONE_LOW), level(TONE_HIGH - TONE_LOW)),
        "sum":        (level(TONE_HIGH), level(TONE_HIGH + TONE_LOW)),
    }
    return pin, pairs


def iip2_products(t, vout):
    """IIP2 of each second-order product, {"difference": dBm, "sum": dBm}."""
    pin, pairs = two_tone(t, vout)
    return {kind: intercept_dbm(pin, *pairs[kind], 2) for kind in ("difference", "sum")}


def iip3(path="iip3.data"):
    """Lower IIP3 and IIP2 of the two products of each order."""
    t, (outp, outn) = record(path, 2)
    pin, pairs = two_tone(t, outp - outn)
    products = iip2_products(t, outp - outn)

    # IIP2 untrimmed and at code 16, so only a guide to the model's row
    return {"iip3_dbm": iip3_worst(pin, [pairs["im3_low"], pairs["im3_high"]]),
            "iip2_code16_dbm": min(products.values()),
            "iip2_difference_code16_dbm": products["difference"],
            "iip2_sum_code16_dbm": products["sum"]}


def enable(path="enable.data", reference="enable_ref.data"):
    """Wake time after EN rises, and the settled gain against EN held high."""
    t, (outp, outn, en) = record(path, 3)
    t_reference, (reference_p, reference_n) = record(reference, 2)

    edge = rising_edge(t, en)
    wake = settling_time(t, outp - outn, TRAN_FREQ, edge, WAKE_TOLERANCE, TRAN_CYCLES)
    error = tone_gain(t, outp - outn) - tone_gain(t_reference, reference_p - reference_n)

    # Report the error as a magnitude, because a row with a lone maximum
    # would pass any error below the reference.
    return {"wake_time_us": 1e6 * wake, "enable_gain_error_db": abs(error)}


def startup(path="startup.data", reference="startup_ref.data"):
    """Gain after the supply ramp against the gain from the operating point."""
    t, (outp, outn) = record(path, 2)
    t_reference, (reference_p, reference_n) = record(reference, 2)

    ramped = tone_gain(t, outp - outn)
    settled = tone_gain(t_reference, reference_p - reference_n)
    return {"startup_gain_db": ramped, "reference_gain_db": settled,
            "gain_change_db": abs(ramped - settled)}


BENCHES = {"tran": tran, "iip3": iip3, "enable": enable, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        names = ",".join(BENCHES)
        print(f"usage: python3 -m misbal.post {{{names}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
