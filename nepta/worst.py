"""The worst of a bench's labelled figures, which is what its row is judged on."""

import math


class WorstError(Exception):
    pass


def pick(figures, lowest=True):
    """(label, value) of the lowest figure, or of the highest where lowest is False.

    An empty set, a label without a number, or a NaN fails, since any of them would let a broken
    case drop out of the worst.
    """
    if not figures:
        raise WorstError("no figures to pick the worst from")
    checked = {}
    for label, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise WorstError(f"{label}: {value!r} is not a number")
        if math.isnan(value):
            raise WorstError(f"{label} is NaN")
        checked[label] = float(value)
    label = (min if lowest else max)(checked, key=checked.get)
    return label, checked[label]
