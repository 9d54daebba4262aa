"""Production trim search of the sense delay code."""

import numpy as np

CODES = 8


class TrimFailure(Exception):
    """The die keeps no code with a guard step above its first pass."""


def keep_code(passes):
    """Code kept for a die from its pattern results at codes 0 to 7.

    The code is stepped up from the fastest, and the first passing code plus
    one step is kept. A die whose first pass is at the last code, or that
    never passes, has no guard step left and fails trim.
    """
    try:
        results = list(passes)
    except TypeError:
        raise ValueError(f"trim results must be a sequence of {CODES} booleans") from None
    if len(results) != CODES:
        raise ValueError(f"trim results hold {len(results)} codes, not {CODES}")
    if not all(isinstance(result, (bool, np.bool_)) for result in results):
        raise ValueError("trim results must be booleans")

    # the first pass decides, even where a later code fails again
    for code, passed in enumerate(results):
        if passed:
            if code == CODES - 1:
                raise TrimFailure("first pass at the last code leaves no guard step")
            return code + 1
    raise TrimFailure("no code passed")
