import numpy as np
import pytest

from twinport.trim import TrimFailure, keep_code


def results(*passing):
    return [code in passing for code in range(8)]


@pytest.mark.parametrize("passing, kept", [
    ((0, 1, 2, 3, 4, 5, 6, 7), 1),
    ((3, 4, 5, 6, 7), 4),
    ((6, 7), 7),
    ((2, 5, 6, 7), 3),
    ((1, 4), 2),
])
def test_first_pass_plus_one(passing, kept):
    assert keep_code(results(*passing)) == kept


def test_numpy_booleans():
    assert keep_code(np.arange(8) >= 5) == 6


@pytest.mark.parametrize("passing", [(7,), ()])
def test_no_guard_step_fails(passing):
    with pytest.raises(TrimFailure):
        keep_code(results(*passing))


@pytest.mark.parametrize("garbled", [
    [True] * 7,
    [True] * 9,
    [],
    [0, 0, 0, 1, 1, 1, 1, 1],
    [False, False, "True", True, True, True, True, True],
    [None] * 8,
    "TTTTTTTT",
    None,
])
def test_garbled_results_raise(garbled):
    with pytest.raises(ValueError):
        keep_code(garbled)
