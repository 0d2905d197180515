# ---------------------------------------------------------------------------
# trim.py : production search of the 5-bit balance trim code
# ---------------------------------------------------------------------------
"""Search of the balance trim code used by the production test."""

import math
from dataclasses import dataclass

__all__ = ["CODE_BITS", "CODE_MIN", "CODE_MAX", "TrimError", "TrimResult",
           "search"]

CODE_BITS = 5
CODE_MIN  = 0
CODE_MAX  = (1 << CODE_BITS) - 1


class TrimError(ValueError):
    """The search asked for a bad code or got a bad measurement."""


@dataclass(frozen=True)
class TrimResult:
    """Chosen code, its signed imbalance and every measurement in order."""

    code: int
    imbalance_db: float
    measured: tuple


class _Meter:
    """Measures each code once and checks the code and the result."""

    def __init__(self, measure):
        self._measure = measure
        self.values = {}

    def __call__(self, code):
        if isinstance(code, bool) or not isinstance(code, int) \
                or not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"code {code!r} outside {CODE_MIN}..{CODE_MAX}")
        if code in self.values:
            return self.values[code]
        raw = self._measure(code)
        try:
            value = float(raw)
        except (TypeError, ValueError):
            raise TrimError(
                f"measure({code}) returned {raw!r}, not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"measure({code}) returned non-finite {value!r}")
        self.values[code] = value
        return value


def search(measure):
    """Code of least |imbalance|, from measure(code) -> signed dB."""
    meter = _Meter(measure)

    # Successive approximation, MSB first. A bit is kept while OUTP is still
    # the larger output, because a higher code raises the common-source gain.
    code = CODE_MIN
    for shift in reversed(range(CODE_BITS)):
        trial = code | (1 << shift)
        if meter(trial) > 0.0:
            code = trial

    # Best of the result and its neighbours, ties to the lower code
    candidates = [c for c in (code - 1, code, code + 1)
                  if CODE_MIN <= c <= CODE_MAX]
    best = None
    for candidate in candidates:
        if best is None or abs(meter(candidate)) < abs(meter(best)):
            best = candidate

    return TrimResult(code=best, imbalance_db=meter.values[best],
                      measured=tuple(meter.values.items()))
