# ---------------------------------------------------------------
# corners.py  worst value across corners
# ---------------------------------------------------------------

import math
import numbers

from .errors import MeasurementError

BETTER = ("lower", "higher")


def worst(values, better):
    """Return (corner, value) of the worst corner.

    better is "lower" (dBc, worst is the largest) or "higher" (bits, worst
    is the smallest).
    """
    if better not in BETTER:
        raise MeasurementError(f"better must be 'lower' or 'higher', not {better!r}")
    if not values:
        raise MeasurementError("no corner values to choose from")

    for corner, value in values.items():
        if not isinstance(value, numbers.Real) or math.isnan(value):
            raise MeasurementError(f"corner {corner!r} has no number ({value!r})")

    pick = max if better == "lower" else min
    return pick(values.items(), key=lambda item: item[1])
