"""Trim code search."""

import math

# centre of the 300 to 408 Hz window of the extracted channel at typical
TARGET_HZ = 354.0
FIRST_CODE = 0
LAST_CODE = 31
MAX_RUNS = 8


class TrimError(RuntimeError):
    """A search that cannot return a code."""


def search(rate_at, target=TARGET_HZ, first=FIRST_CODE, last=LAST_CODE, max_runs=MAX_RUNS, report=None):
    """Code whose full-scale rate is nearest the target, and every rate measured.

    rate_at(code) measures the rate, which must rise with the code. A binary
    search finds the first code at or above the target, and the code below it is
    then compared too, so the result is the nearer of the two neighbours. A tie
    keeps the lower code. A target outside the range gives the end code.
    """
    rates = {}

    def rate(code):
        if code in rates:
            return rates[code]
        if len(rates) >= max_runs:
            raise TrimError(f"the search needs more than {max_runs} simulations")
        value = float(rate_at(code))
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"code {code} gives a rate of {value}, so the channel cannot be trimmed")
        rates[code] = value
        if report:
            report(code, value)
        return value

    # bisect for the first code at or above the target
    low, high = first, last + 1
    while low < high:
        middle = (low + high) // 2
        if rate(middle) >= target:
            high = middle
        else:
            low = middle + 1

    # keep the nearer of the two neighbouring codes
    if low == first:
        chosen = first
    elif low > last:
        chosen = last
    else:
        below, above = rate(low - 1), rate(low)
        chosen = low - 1 if target - below <= above - target else low

    ordered = [rates[code] for code in sorted(rates)]
    if any(after < before for before, after in zip(ordered, ordered[1:])):
        raise TrimError(f"the rate does not rise with the code: {rates}")
    return chosen, rates
