"""Statistics used by the verdicts.

Imports only the shared tools.
"""

from .tools import CheckError


def median(xs):
    xs = sorted(xs)
    n = len(xs)
    if n == 0:
        raise CheckError("median of no values")
    return xs[n // 2] if n % 2 else 0.5 * (xs[n // 2 - 1] + xs[n // 2])


def worst(items, key):
    """The item with the greatest key (first one on a tie)."""
    best = None
    for it in items:
        if best is None or key(it) > key(best):
            best = it
    if best is None:
        raise CheckError("worst of no items")
    return best
