import numpy as np
import pytest

from twinport.production import (ProductionError, draw_offsets, histogram, march, offset_from_log, offset_sigma,
                                 search)

SPLIT = 10e-3


def offsets(*values):
    """One die per value, that offset on port B bit 2 and 0 elsewhere."""
    drawn = np.zeros((len(values), 2, 4))
    drawn[:, 1, 2] = values
    return drawn


def fixed(passing):
    """A search callback from a table of (die, code) -> pass."""
    table = np.asarray(passing, dtype=bool)
    return lambda code, dies: table[dies, code]


def table(*first_passes):
    rows = []
    for first in first_passes:
        rows.append([first is not None and code >= first for code in range(8)])
    return rows


# march

def test_march_passes_with_the_split_above_every_offset():
    assert march(SPLIT, offsets(0.0, 9e-3, -9e-3)).tolist() == [True, True, True]


def test_march_fails_an_offset_either_way():
    # the march reads both values, so an offset of either sign beyond the split fails
    assert march(SPLIT, offsets(11e-3, -11e-3)).tolist() == [False, False]
    assert march(SPLIT, offsets(-11e-3, 11e-3)).tolist() == [False, False]


def test_march_fails_a_wrong_way_split():
    assert march(-1e-3, offsets(0.0)).tolist() == [False]


def test_march_judges_each_port():
    drawn = np.zeros((2, 2, 4))
    drawn[0, 0, 0] = 20e-3
    drawn[1, 1, 3] = -20e-3
    assert march(SPLIT, drawn).tolist() == [False, False]


@pytest.mark.parametrize("bad", [np.zeros((3, 4)), np.zeros((2, 2, 3)), np.full((1, 2, 4), np.nan)])
def test_march_of_garbled_offsets_fails(bad):
    with pytest.raises(ProductionError):
        march(SPLIT, bad)


# search

def test_search_keeps_first_pass_plus_one():
    first, kept = search(fixed(table(0, 3, 6)), 3)
    assert first.tolist() == [0, 3, 6]
    assert kept.tolist() == [1, 4, 7]


def test_first_pass_at_the_last_code_fails_either_order():
    first, kept = search(fixed(table(7, 2)), 2)
    assert kept.tolist() == [-1, 3]
    first, kept = search(fixed(table(2, 7)), 2)
    assert kept.tolist() == [3, -1]
    assert histogram(first, kept) == ({1: 0, 2: 0, 3: 1, 4: 0, 5: 0, 6: 0, 7: 0}, 1, 0)


def test_no_pass_fails_either_order():
    first, kept = search(fixed(table(None, 1)), 2)
    assert (first.tolist(), kept.tolist()) == ([-1, 1], [-1, 2])
    first, kept = search(fixed(table(1, None)), 2)
    assert (first.tolist(), kept.tolist()) == ([1, -1], [2, -1])
    assert histogram(first, kept) == ({1: 0, 2: 1, 3: 0, 4: 0, 5: 0, 6: 0, 7: 0}, 0, 1)


def test_first_pass_decides_and_later_codes_are_not_run():
    asked = []

    def run(code, dies):
        asked.append((code, dies.tolist()))
        # die 0 passes at 1 and would fail at 2, die 1 passes from 2
        return np.array([{0: code == 1, 1: code >= 2}[die] for die in dies])

    first, kept = search(run, 2)
    assert kept.tolist() == [2, 3]
    assert asked == [(0, [0, 1]), (1, [0, 1]), (2, [1])]


def test_search_of_a_garbled_result_fails():
    with pytest.raises(ProductionError):
        search(lambda code, dies: np.ones(len(dies) + 1, dtype=bool), 3)
    with pytest.raises(ProductionError):
        search(lambda code, dies: np.ones(len(dies)), 3)


def test_search_on_march_dies():
    # die 0 has no offset, die 1 has more than the code 0 split and less than code 2's
    splits = [5e-3, 12e-3, 20e-3] + [30e-3] * 5
    drawn = offsets(0.0, 15e-3)
    first, kept = search(lambda code, dies: march(splits[code], drawn[dies]), 2)
    assert first.tolist() == [0, 2]
    assert kept.tolist() == [1, 3]


# inputs

def test_offset_from_a_log():
    assert offset_from_log("ngspice\noffset_mv = 12.2559\ndone\n") == pytest.approx(12.2559e-3)
    assert offset_from_log("offset_mv = -3.07617\n") == pytest.approx(-3.07617e-3)


@pytest.mark.parametrize("text", ["", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n", "offset_mv = twelve\n",
                                  "error: latch unresolved at split 3 mV\n"])
def test_garbled_log_fails(text):
    with pytest.raises(ProductionError):
        offset_from_log(text)


def test_offset_sigma():
    values = np.array([-1.0, 1.0] * 10) * 1e-3
    assert offset_sigma(values) == pytest.approx(np.std(values, ddof=1))
    with pytest.raises(ProductionError):
        offset_sigma(values[:5])
    with pytest.raises(ProductionError):
        offset_sigma(np.zeros(30))
    with pytest.raises(ProductionError):
        offset_sigma(np.append(values, np.nan))


def test_offsets_are_fixed_by_the_seed():
    assert np.array_equal(draw_offsets(10, 5e-3, 1), draw_offsets(10, 5e-3, 1))
    assert not np.array_equal(draw_offsets(10, 5e-3, 1), draw_offsets(10, 5e-3, 2))
    assert draw_offsets(1000, 5e-3, 1).std() == pytest.approx(5e-3, rel=0.05)
