# ---------------------------------------------------------------------------
# iip2_check.py : transistor IIP2 of one die at its trimmed code
# ---------------------------------------------------------------------------
"""Command bench ``iip2check``: ``python3 -m misbal.iip2_check``."""

import sys
from pathlib import Path

from misbal import post, spice
from misbal.measure import MeasureError, balance, phasor, read_wrdata
from misbal.spice import SimulationError
from misbal.trim import TrimError, search
from misbal.trim_bench import (CHAIN, CYCLES, FREQ, ROOT, SETTLE, SOURCE_PEAK, STEP, TESTER_TEMP,
                               TESTER_VDD, Die)

# Two-tone transient, as in bench/iip3.sp
TONE_STEP = 4e-12
TONE_STOP = 40e-9

# Same draw in both starts
DRAW_TOLERANCE_DB  = 1e-3
DRAW_TOLERANCE_DEG = 1e-2

DECK_NAME     = "iip2check.sp"
BALANCE_DATA  = "balance.data"
TWO_TONE_DATA = "iip2.data"

DECK = """misbal iip2check: two tones at code {code}, {vdd:g} V, {temp:g} C
""" + CHAIN + """vs   src mid dc 0 sin(0 {peak} {freq})
vs2  mid 0   dc 0 sin(0 0 {high})

.option klu
.control
set num_threads=1

* one tone, as in the trim sessions
tran {step} {stop} 0 {step}
linearize v(outp) v(outn)
wrdata {balance} v(outp) v(outn)
destroy all

* two tones, as in the iip3 bench
option reltol=1e-4
alter @vs[sin] = [ 0 {tone} {low} ]
alter @vs2[sin] = [ 0 {tone} {high} ]
tran {tone_step} {tone_stop} 0 {tone_step}
linearize v(outp) v(outn)
wrdata {two_tone} v(outp) v(outn)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Two-tone run
# ---------------------------------------------------------------------------

def write_deck(folder, header, netlist, code, vdd, temp):
    deck = Path(folder) / DECK_NAME
    deck.write_text(DECK.format(
        code=code, vdd=vdd, temp=temp, header=header, netlist=netlist, root=ROOT,
        peak=SOURCE_PEAK, freq=f"{FREQ:g}", step=f"{STEP:g}", stop=f"{SETTLE + CYCLES / FREQ:g}",
        balance=BALANCE_DATA, tone=post.TONE_SOURCE_PEAK, low=f"{post.TONE_LOW:g}",
        high=f"{post.TONE_HIGH:g}", tone_step=f"{TONE_STEP:g}", tone_stop=f"{TONE_STOP:g}",
        two_tone=TWO_TONE_DATA))
    return deck


def run_two_tone(folder, header, netlist, code, vdd, temp):
    """Balance at 1 GHz and the two-tone record of one start at code."""
    folder = Path(folder)
    data = folder / TWO_TONE_DATA
    if data.exists():
        data.unlink()
    deck = write_deck(folder, header, netlist, code, vdd, temp)
    spice.run_ngspice(folder, deck.name, BALANCE_DATA)

    t, (outp, outn) = read_wrdata(folder / BALANCE_DATA, 2)
    held = balance(phasor(t, outp, FREQ, CYCLES), phasor(t, outn, FREQ, CYCLES))
    t, (outp, outn) = read_wrdata(data, 2)
    return held, t, outp - outn


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def same_draw(trimmed, two_tone):
    """Fail unless both starts gave one balance at the held code.

    Each start draws its own mismatch from the sample's seed. The two-tone
    deck adds a source to the trim deck, so the draw is checked rather than
    assumed to be the same.
    """
    delta_db = two_tone[0] - trimmed[0]
    delta_deg = two_tone[1] - trimmed[1]
    if abs(delta_db) > DRAW_TOLERANCE_DB or abs(delta_deg) > DRAW_TOLERANCE_DEG:
        raise MeasureError(
            f"the two-tone start is {delta_db:+.4g} dB and {delta_deg:+.4g} deg off the "
            "trim's balance at the held code, so it is not the same die")
    return delta_db


def intercepts(t, vout):
    """IIP2 of each second-order product and the lower of the two, in dBm."""
    products = post.iip2_products(t, vout)
    return {
        "iip2_dbm":            min(products.values()),
        "iip2_difference_dbm": products["difference"],
        "iip2_sum_dbm":        products["sum"],
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    try:
        folder, header, netlist, corner_vdd, corner_temp = spice.signoff_environment()
    except SimulationError as error:
        print(f"iip2_check: {error}", file=sys.stderr)
        return 2

    try:
        die = Die(folder, header, netlist)
        try:
            trimmed = search(lambda code: balance(*die.measure(code, TESTER_VDD, TESTER_TEMP))[0])
            held = balance(*die.measure(trimmed.code, corner_vdd, corner_temp))
        finally:
            die.close()
        two_tone_held, t, vout = run_two_tone(folder, header, netlist, trimmed.code,
                                              corner_vdd, corner_temp)
        delta_db = same_draw(held, two_tone_held)
        figures = intercepts(t, vout)
    except (OSError, SimulationError, MeasureError, TrimError) as error:
        print(f"iip2_check: {error}", file=sys.stderr)
        return 1

    print(f"code = {trimmed.code}")
    print(f"imbalance_tester_db = {trimmed.imbalance_db:.4f}")
    print(f"imbalance_db = {abs(held[0]):.4f}")
    print(f"draw_delta_db = {delta_db:.3g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
