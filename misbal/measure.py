# ---------------------------------------------------------------------------
# measure.py : ngspice wrdata reading and tone measurements
# ---------------------------------------------------------------------------
"""Measurements on ngspice results."""

import math
import os

import numpy as np

__all__ = [
    "MeasureError",
    "POINTS_PER_PERIOD",
    "read_wrdata",
    "parse_vectors",
    "read_vectors",
    "phasor",
    "windowed_phasor",
    "db20",
    "dbm_peak",
    "balance",
    "iip3_dbm",
    "iip3_worst",
    "rising_edge",
    "cycle_amplitudes",
    "settling_time",
]

POINTS_PER_PERIOD = 128     # resampling density of phasor(), at least 64
SAMPLES_PER_CYCLE = 16      # least record density of cycle_amplitudes()


class MeasureError(ValueError):
    """A measurement input is missing, malformed or out of range."""


# ---------------------------------------------------------------------------
# wrdata records
# ---------------------------------------------------------------------------

def _parse_float(text, path, lineno):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(
            f"{path}:{lineno}: field {text!r} is not a number") from None


def _is_numeric_line(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Return (t, [y1, ..., y_columns]) from an ngspice wrdata file.

    Each row holds the scale before every vector (t y1 t y2 ...).
    """
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise MeasureError(f"columns must be an integer >= 1, got {columns!r}")
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    # Rows
    rows = []
    width = None
    first = True
    for lineno, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if first:
            first = False
            # Skip a non-numeric first line. It holds the vector names that
            # ngspice writes when wr_vecnames is set.
            if not _is_numeric_line(fields):
                continue
        if width is None:
            width = len(fields)
            if width % 2:
                raise MeasureError(
                    f"{path}:{lineno}: {width} fields, but wrdata rows hold "
                    "scale and value pairs")
        elif len(fields) != width:
            raise MeasureError(
                f"{path}:{lineno}: {len(fields)} fields, expected {width}")
        rows.append([_parse_float(field, path, lineno) for field in fields])

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: non-finite value in data row {bad + 1}")

    available = width // 2
    if available < columns:
        raise MeasureError(
            f"{path}: {available} vector(s) in the file, {columns} asked")

    # Scale checks
    t = data[:, 0].copy()
    tolerance = 1e-9 * max(float(np.max(np.abs(t))), np.finfo(float).tiny)
    for k in range(1, available):
        if np.max(np.abs(data[:, 2 * k] - t)) > tolerance:
            raise MeasureError(
                f"{path}: scale column {2 * k + 1} differs from column 1")
    if t.size > 1 and not np.all(np.diff(t) > 0):
        bad = int(np.argmax(~(np.diff(t) > 0)))
        raise MeasureError(
            f"{path}: scale not strictly increasing at data row {bad + 2}")

    values = [data[:, 2 * k + 1].copy() for k in range(columns)]
    return t, values


def parse_vectors(text, origin="wrdata", increasing=True):
    """Return (scale, {name: values}) from wrdata text with one scale column.

    The text must come from wrdata with wr_vecnames and wr_singlescale set,
    so that its first line names the scale and then every vector. A complex
    vector fills two columns under one name (real, then imaginary) and is
    returned complex. A DC sweep of two sources repeats its scale, so
    increasing=False accepts any scale.
    """
    lines = [(lineno, line.split())
             for lineno, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{origin}: empty")

    names = lines[0][1]
    if _is_numeric_line(names[:1]):
        raise MeasureError(f"{origin}: no line of vector names")
    if len(names) < 2:
        raise MeasureError(f"{origin}: no vector besides the scale")

    # Columns of each vector
    columns = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in columns:
            raise MeasureError(f"{origin}: vector {name} is repeated")
        width = 2 if column + 1 < len(names) and names[column + 1] == name else 1
        columns[name] = (column, width)
        column += width

    # Rows
    rows = []
    for lineno, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{origin}:{lineno}: {len(fields)} fields, expected {len(names)}")
        rows.append([_parse_float(field, origin, lineno) for field in fields])
    if not rows:
        raise MeasureError(f"{origin}: no data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{origin}: non-finite value")
    scale = data[:, 0]
    if increasing and not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{origin}: scale is not strictly increasing")

    vectors = {}
    for name, (column, width) in columns.items():
        if width == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
    return scale, vectors


def read_vectors(path, increasing=True):
    """parse_vectors() of the file at path."""
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="replace") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    return parse_vectors(text, path, increasing)


# ---------------------------------------------------------------------------
# Tones and figures
# ---------------------------------------------------------------------------

def samples_of(t, v):
    """t and v as float arrays of one length, finite, with t rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("t and v must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("t and v must be finite")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("t must be strictly increasing")
    return t, v


def phasor(t, v, freq, cycles):
    """Complex peak amplitude of the tone at freq in the last cycles periods.

    The record is resampled onto a uniform grid first, because ngspice time
    steps are uneven. The phase is referred to t = 0 (a sine gives -90 deg).
    """
    try:
        whole = not isinstance(cycles, bool) and int(cycles) == cycles
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or cycles < 1:
        raise MeasureError(f"cycles must be a whole number >= 1, got {cycles!r}")
    cycles = int(cycles)
    freq = float(freq)
    if not math.isfinite(freq) or freq <= 0:
        raise MeasureError(f"freq must be finite and positive, got {freq!r}")
    if POINTS_PER_PERIOD < 64:
        raise MeasureError("POINTS_PER_PERIOD must be at least 64")
    t, v = samples_of(t, v)

    window = cycles / freq
    span = t[-1] - t[0]
    if span < window * (1.0 - 1e-9):
        raise MeasureError(
            f"record of {span:.6g} s is shorter than {cycles} period(s) "
            f"of {freq:.6g} Hz ({window:.6g} s)")

    # Leave the end point out of the grid, so that every other whole-cycle
    # tone of the window (DC included) is rejected.
    n = cycles * POINTS_PER_PERIOD
    start = max(t[-1] - window, t[0])
    grid = start + window * (np.arange(n) / n)
    samples = np.interp(grid, t, v)
    rotation = np.exp(-2j * np.pi * freq * grid)
    return complex(2.0 / n * np.sum(samples * rotation))


def windowed_phasor(t, v, freq, window):
    """Complex peak amplitude of the tone at freq over the last window.

    A Hann window is used, because the input coupling (1 nF into 100 ohm)
    still settles over the record and that slow tail leaks through a plain
    window into products 80 dB below the tones. Every analysed frequency
    must fill the window with whole cycles, so that the other tones fall on
    the window's zeros. The phase is referred to t = 0.
    """
    t, v = samples_of(t, v)
    freq, window = float(freq), float(window)
    if not (math.isfinite(freq) and freq > 0 and math.isfinite(window) and window > 0):
        raise MeasureError(f"freq {freq!r} and window {window!r} must be positive")
    cycles = freq * window
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{freq:.6g} Hz makes {cycles:.6g} cycles in the window, not a whole number")
    if t[-1] - t[0] < window * (1.0 - 1e-9):
        raise MeasureError(f"record of {t[-1] - t[0]:.6g} s is shorter than the window of {window:.6g} s")

    # Resample at the record's own density, and never below 16 points a cycle
    start = t[-1] - window
    count = int(np.count_nonzero(t >= start))
    n = max(count, 16 * int(round(cycles)))
    grid = start + window * (np.arange(n) / n)
    samples = np.interp(grid, t, v)
    weights = np.sin(np.pi * np.arange(n) / n) ** 2
    rotation = np.exp(-2j * np.pi * freq * grid)
    return complex(2.0 * np.sum(weights * samples * rotation) / np.sum(weights))


def db20(x):
    """20 log10 |x|."""
    magnitude = np.abs(np.asarray(x))
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError(f"db20 of a non-finite value: {x!r}")
    if np.any(magnitude == 0):
        raise MeasureError("db20 of zero")
    out = 20.0 * np.log10(magnitude)
    return float(out) if out.ndim == 0 else out


def dbm_peak(vpeak, r=50.0):
    """Power in dBm of a sine of peak |vpeak| into r ohms."""
    r = float(r)
    if not math.isfinite(r) or r <= 0:
        raise MeasureError(f"resistance must be finite and positive, got {r!r}")
    return db20(vpeak) - 10.0 * math.log10(2.0 * r * 1e-3)


def balance(vp, vn):
    """Signed (imbalance_db, phase_error_deg) of the output phasors.

    The phase error is the departure from antiphase, in (-180, 180].
    """
    vp = complex(vp)
    vn = complex(vn)
    if vp == 0 or vn == 0:
        raise MeasureError("balance of a zero phasor")
    imbalance = db20(abs(vp) / abs(vn))
    error = math.degrees(np.angle(vp / -vn))
    if error <= -180.0:
        error += 360.0
    return imbalance, error


def intercept_dbm(pin_dbm, p_fund_dbm, p_product_dbm, order):
    """Input intercept of an order-n product in dBm."""
    powers = (float(pin_dbm), float(p_fund_dbm), float(p_product_dbm))
    if not all(math.isfinite(p) for p in powers):
        raise MeasureError(f"intercept of non-finite powers: {powers!r}")
    if order not in (2, 3):
        raise MeasureError(f"intercept of order {order!r}")
    pin, fundamental, product = powers
    return pin + (fundamental - product) / (order - 1)


def intercept_worst(pin_dbm, pairs, order):
    """Lowest intercept over (p_fund_dbm, p_product_dbm) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("intercept_worst needs at least one pair")
    return min(intercept_dbm(pin_dbm, fundamental, product, order)
               for fundamental, product in pairs)


def iip3_dbm(pin_dbm, p_fund_dbm, p_im3_dbm):
    return intercept_dbm(pin_dbm, p_fund_dbm, p_im3_dbm, 3)


def iip3_worst(pin_dbm, pairs):
    return intercept_worst(pin_dbm, pairs, 3)


def iip2_worst(pin_dbm, pairs):
    return intercept_worst(pin_dbm, pairs, 2)


# ---------------------------------------------------------------------------
# Edges and settling
# ---------------------------------------------------------------------------

def rising_edge(t, v):
    """Time at which v first rises through half of its final level."""
    t, v = samples_of(t, v)
    final = v[-1]
    if final <= 0:
        raise MeasureError(f"no rising edge: the record ends at {final:.6g}")
    threshold = 0.5 * final
    if v[0] >= threshold:
        raise MeasureError(
            f"no rising edge: the record starts at {v[0]:.6g}, above half "
            f"of its final level {final:.6g}")

    # v[0] lies below the threshold and v[-1] above it
    k = int(np.flatnonzero(v >= threshold)[0])
    fraction = (threshold - v[k - 1]) / (v[k] - v[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))


def cycle_amplitudes(t, v, freq, start):
    """Peak amplitude of the tone at freq in each whole cycle from start.

    Each cycle is fitted with an offset, a slope, a cosine and a sine by
    least squares, so that a drifting DC level stays out of the amplitude.
    """
    t, v = samples_of(t, v)
    freq, start = float(freq), float(start)
    if not math.isfinite(freq) or freq <= 0:
        raise MeasureError(f"freq must be finite and positive, got {freq!r}")
    if not math.isfinite(start) or start < t[0] or start >= t[-1]:
        raise MeasureError(
            f"start {start!r} s lies outside the record "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")

    count = int(math.floor((t[-1] - start) * freq * (1.0 + 1e-9)))
    if count < 1:
        raise MeasureError(
            f"record holds no whole cycle of {freq:.6g} Hz after {start:.6g} s")
    inside = int(np.count_nonzero(t >= start))
    if inside < SAMPLES_PER_CYCLE * count:
        raise MeasureError(
            f"{inside} samples over {count} cycles, fewer than "
            f"{SAMPLES_PER_CYCLE} a cycle")

    # Uniform grid in each cycle, end point left out
    phase = np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    grid = start + (np.arange(count)[:, None] + phase) / freq
    samples = np.interp(grid.ravel(), t, v).reshape(count, POINTS_PER_PERIOD)

    # Least squares, one column of samples a cycle
    basis = np.column_stack([np.ones_like(phase), phase - 0.5,
                             np.cos(2 * np.pi * phase), np.sin(2 * np.pi * phase)])
    fit, *_ = np.linalg.lstsq(basis, samples.T, rcond=None)
    return np.hypot(fit[2], fit[3])


def settling_time(t, v, freq, start, tolerance_db, settled_cycles=32, spread=0.2):
    """Time after start until the tone's amplitude stays within tolerance_db.

    Cycles are counted from start, and the time returned is the end of the
    first cycle from which every later one lies within tolerance_db of the
    settled amplitude, the phasor() of the last settled_cycles periods. The
    cycles of that window must themselves spread over no more than spread
    times the tolerance, otherwise the record ends too early to tell.
    """
    tolerance_db, spread = float(tolerance_db), float(spread)
    if not math.isfinite(tolerance_db) or tolerance_db <= 0:
        raise MeasureError(f"tolerance must be finite and positive, got {tolerance_db!r}")
    if not 0 < spread < 1:
        raise MeasureError(f"spread must lie between 0 and 1, got {spread!r}")
    if isinstance(settled_cycles, bool) or not isinstance(settled_cycles, int) \
            or settled_cycles < 1:
        raise MeasureError(f"settled_cycles must be an integer >= 1, got {settled_cycles!r}")

    amplitudes = cycle_amplitudes(t, v, freq, start)
    if amplitudes.size <= settled_cycles:
        raise MeasureError(
            f"{amplitudes.size} whole cycles after {float(start):.6g} s, but the "
            f"settled value alone takes {settled_cycles}")

    # Settled value
    t, v = samples_of(t, v)
    after = t >= start
    settled = abs(phasor(t[after], v[after], freq, settled_cycles))
    last = amplitudes[-settled_cycles:]
    if settled == 0 or last.min() == 0:
        raise MeasureError("no tone at the end of the record")
    width = db20(last.max() / last.min())
    if width > spread * tolerance_db:
        raise MeasureError(
            f"the last {settled_cycles} cycles spread over {width:.3g} dB, more "
            f"than {spread * tolerance_db:.3g} dB, so the record ends before "
            "the amplitude settles")

    # Last cycle outside the tolerance
    low = settled * 10 ** (-tolerance_db / 20)
    high = settled * 10 ** (tolerance_db / 20)
    outside = np.flatnonzero((amplitudes < low) | (amplitudes > high))
    first = int(outside[-1]) + 1 if outside.size else 0
    return (first + 1) / float(freq)
