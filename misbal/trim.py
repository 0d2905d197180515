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

    # The result and its neighbours
    for candidate in (code - 1, code, code + 1):
        if CODE_MIN <= candidate <= CODE_MAX:
            meter(candidate)

    # Best of every code measured, ties to the lower code. A response that
    # turns back near the top of the range can leave the best code among the
    # approximation's own steps rather than beside its result.
    best = min(meter.values, key=lambda c: (abs(meter.values[c]), c))

    return TrimResult(code=best, imbalance_db=meter.values[best],
                      measured=tuple(meter.values.items()))
