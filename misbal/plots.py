# ---------------------------------------------------------------------------
# plots.py : gain, S11 and noise figure plot at tt
# ---------------------------------------------------------------------------
"""Recorded run ``make plots``: ``python3 -m misbal.plots``."""

import sys
import tomllib

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from misbal.measure import MeasureError, read_vectors
from misbal.noise_report import (CORNER, ROOT, SimulationError,
                                 run_ngspice, signoff_deck)

WORK = ROOT / "build" / "plots"
LIMITS = ROOT / "signoff" / "misbal.limits.toml"
FIGURE = ROOT / "doc" / "plots" / f"response_{CORNER}.png"

BAND = (0.3e9, 1.0e9)
AC_RANGE = (100e6, 3e9)

AC_LINES = [
    "setplot ac1",
    "let plot_gain = db(2*(v(outp) - v(outn)))",
    "let plot_s11 = db(2*v(port) - 1)",
    "set wr_vecnames",
    "set wr_singlescale",
    "wrdata ac.data plot_gain plot_s11",
]
NOISE_LINES = [
    "setplot noise1",
    "let plot_nf = db(onoise_spectrum/onoise_rsrc)",
    "set wr_vecnames",
    "set wr_singlescale",
    "wrdata noise.data plot_nf",
]


def before_endc(deck, lines):
    text = deck.splitlines()
    places = [k for k, line in enumerate(text) if line.strip().lower() == ".endc"]
    if len(places) != 1:
        raise SimulationError(f"the deck holds {len(places)} .endc lines, expected 1")
    place = places[0]
    return "\n".join(text[:place] + lines + text[place:]) + "\n"


def require(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)} in the record")


def limits():
    """Gain, S11 and noise figure limits in dB, from the sign-off rows."""
    with open(LIMITS, "rb") as stream:
        rows = {row["name"]: row for row in tomllib.load(stream)["spec"]}
    try:
        return rows["gain"]["min"], rows["s11"]["max"], rows["noise_figure"]["max"]
    except KeyError as error:
        raise MeasureError(f"{LIMITS.name}: no limit {error}") from None


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def simulate():
    folder = WORK / "ac"
    deck = before_endc(signoff_deck("ac", folder), AC_LINES)
    frequency, vectors = read_vectors(run_ngspice(folder, deck, "ac.data"))
    require(vectors, "plot_gain", "plot_s11")
    ac = (frequency, vectors["plot_gain"], vectors["plot_s11"])

    folder = WORK / "noise"
    deck = before_endc(signoff_deck("noise", folder), NOISE_LINES)
    frequency, vectors = read_vectors(run_ngspice(folder, deck, "noise.data"))
    require(vectors, "plot_nf")
    return ac, (frequency, vectors["plot_nf"])


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

def draw(ac, noise, path):
    frequency, gain, s11 = ac
    noise_frequency, nf = noise
    gain_min, s11_max, nf_max = limits()

    figure = Figure(figsize=(8, 5), dpi=100)
    FigureCanvasAgg(figure)
    top, bottom = figure.subplots(2, 1, height_ratios=(3, 2))
    figure.suptitle(f"misbal at {CORNER}, schematic")

    # Gain and S11
    top.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    top.plot(frequency / 1e9, gain, color="tab:blue", label="gain")
    top.plot(frequency / 1e9, s11, color="tab:red", label="S11")
    top.axhline(gain_min, color="tab:blue", linestyle="--", linewidth=1,
                label=f"gain ≥ {gain_min:g} dB")
    top.axhline(s11_max, color="tab:red", linestyle="--", linewidth=1,
                label=f"S11 ≤ {s11_max:g} dB")
    top.set_xscale("log")
    top.set_xlim(AC_RANGE[0] / 1e9, AC_RANGE[1] / 1e9)
    top.set_xticks([0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0])
    top.set_xticklabels(["0.1", "0.2", "0.3", "0.5", "1", "2", "3"])
    top.minorticks_off()
    top.set_xlabel("frequency (GHz)")
    top.set_ylabel("dB")
    top.grid(True, color="0.85", linewidth=0.5)
    top.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize="small",
               frameon=False)

    # Noise figure
    bottom.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    bottom.plot(noise_frequency / 1e9, nf, color="tab:green", label="NF")
    bottom.axhline(nf_max, color="tab:green", linestyle="--", linewidth=1,
                   label=f"NF ≤ {nf_max:g} dB")
    bottom.set_xlim(noise_frequency[0] / 1e9, noise_frequency[-1] / 1e9)
    bottom.set_ylim(0, max(nf_max, float(nf.max())) + 1)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("NF (dB)")
    bottom.grid(True, color="0.85", linewidth=0.5)
    bottom.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize="small",
                  frameon=False)

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def main():
    try:
        ac, noise = simulate()
        draw(ac, noise, FIGURE)
    except (SimulationError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"written to {FIGURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
