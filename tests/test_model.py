import json
import math

import numpy as np
import pytest

from twinport.model import (ModelError, MuxLag, NodeCurrent, ReadCurrent, ReadPath, Wordline, failure_table, load,
                            read_failure, save, slope_ratio, split_error_pct, time_shift, weaker)

SUPPLY = 1.2
CELL_A = 40e-6
BITLINE_F = 20e-15
WORDLINE = Wordline([0.0, 1e-9], [SUPPLY, SUPPLY])
SENSE_S = [0.1e-9 * (code + 1) for code in range(8)]


def constant(current=CELL_A):
    bitline = np.linspace(0, SUPPLY, 13)
    wordline = np.linspace(0, SUPPLY, 5)
    return ReadCurrent(bitline, wordline, np.full((5, 13), current))


def linear_in_bitline(conductance):
    """A cell that draws g * VBL at any wordline, so the bitline decays as exp(-t g / C)."""
    bitline = np.linspace(0, SUPPLY, 241)
    wordline = np.array([0.0, SUPPLY])
    return ReadCurrent(bitline, wordline, np.tile(conductance * bitline, (2, 1)))


def path(current=None, mux_s=0.0, wordline=WORDLINE, sense_s=SENSE_S, sigma=None, supply=SUPPLY):
    return ReadPath(supply, current or constant(), BITLINE_F, mux_s, wordline, sense_s, sigma)


# known answers

def test_constant_current_splits_linearly():
    times = np.array([0.1, 0.2, 0.4]) * 1e-9
    expected = CELL_A / BITLINE_F * times
    assert np.allclose(path().split(times), expected, rtol=1e-6)
    # 40 uA into 20 fF is 2 mV a ps
    assert path().split(0.05e-9)[0] == pytest.approx(0.1, rel=1e-6)


def test_split_saturates_as_the_bitline_falls():
    conductance = 40e-6 / SUPPLY
    rate = conductance / BITLINE_F
    times = np.array([0.2, 0.5, 1.0]) * 1e-9
    expected = SUPPLY * (1 - np.exp(-rate * times))
    assert np.allclose(path(linear_in_bitline(conductance)).split(times), expected, rtol=1e-4)
    # far below the linear split of the same start current
    assert path(linear_in_bitline(conductance)).split(1e-9)[0] < 0.7 * CELL_A / BITLINE_F * 1e-9


def test_mux_lags_by_its_time_constant():
    tau = 30e-12
    times = np.array([0.3, 0.6]) * 1e-9
    slope = CELL_A / BITLINE_F
    # a ramp through a first-order lag trails by tau once settled
    expected = slope * (times - tau + tau * np.exp(-times / tau))
    assert np.allclose(path(mux_s=tau).split(times), expected, rtol=1e-5)
    assert path(mux_s=tau).split(0.3e-9)[0] == pytest.approx(slope * (0.3e-9 - tau), rel=1e-4)


def test_no_split_before_the_wordline_rises():
    rising = Wordline([0.0, 0.2e-9, 0.21e-9, 1e-9], [0.0, 0.0, SUPPLY, SUPPLY])
    bitline = np.linspace(0, SUPPLY, 13)
    wordline = np.array([0.0, SUPPLY / 2, SUPPLY])
    current = ReadCurrent(bitline, wordline, np.outer([0.0, 0.0, CELL_A], np.ones(13)))
    model = path(current, wordline=rising)
    assert model.split(0.19e-9)[0] == pytest.approx(0.0, abs=1e-9)
    assert model.split(0.41e-9)[0] == pytest.approx(CELL_A / BITLINE_F * 0.2e-9, rel=0.05)


def pulse(amps, begin_s, end_s):
    return NodeCurrent([0.0, begin_s, begin_s + 1e-12, end_s, end_s + 1e-12, 1e-9], [0, 0, amps, amps, 0, 0])


def test_node_charge_adds_its_share_of_the_bitline():
    # 10 uA for 20 ps is 0.2 fC, 10 mV on 20 fF, on top of the steady current's ramp
    node = pulse(10e-6, 0.05e-9, 0.07e-9)
    assert node.charge() == pytest.approx(0.2e-15, rel=1e-3)
    model = ReadPath(SUPPLY, constant(), BITLINE_F, 0.0, WORDLINE, SENSE_S, node_current=node)
    times = np.array([0.04, 0.1, 0.3]) * 1e-9
    expected = CELL_A / BITLINE_F * times + np.array([0.0, 10e-3, 10e-3])
    assert np.allclose(model.split(times), expected, rtol=1e-4)


def test_node_current_of_the_other_sign_lowers_the_split():
    node = pulse(-10e-6, 0.05e-9, 0.07e-9)
    model = ReadPath(SUPPLY, constant(), BITLINE_F, 0.0, WORDLINE, SENSE_S, node_current=node)
    assert model.split(0.1e-9)[0] == pytest.approx(CELL_A / BITLINE_F * 0.1e-9 - 10e-3, rel=1e-4)


def test_garbled_node_current_fails():
    with pytest.raises(ModelError):
        NodeCurrent([0.0, 1e-10, 2e-10], [0.0, math.nan, 0.0])
    with pytest.raises(ModelError):
        NodeCurrent([0.0, 1e-10, 2e-10], [0.0, 1e-6])
    with pytest.raises(ModelError):
        ReadPath(SUPPLY, constant(), BITLINE_F, 0.0, WORDLINE, SENSE_S, node_current=[0.0, 1e-6])


def test_sense_times_pick_the_split_of_each_code():
    splits = path().split_at_sense()
    assert np.allclose(splits, CELL_A / BITLINE_F * np.array(SENSE_S), rtol=1e-6)


def test_gaussian_tail():
    assert read_failure(3e-3, 1e-3) == pytest.approx(1.349898e-3, rel=1e-5)
    assert read_failure(0.0, 5e-3) == pytest.approx(0.5)
    # a wrong-way split fails more often than not
    assert read_failure(-1e-3, 1e-3) == pytest.approx(0.841345, rel=1e-5)
    assert read_failure(6e-3, 1e-3) == pytest.approx(9.8659e-10, rel=1e-4)


def test_failure_against_code_and_supply():
    low = path(sigma=0.3, supply=1.08)
    high = path(sigma=0.3)
    table = failure_table([high, low])
    assert list(table) == [1.08, 1.2]
    splits = CELL_A / BITLINE_F * np.array(SENSE_S)
    assert np.allclose(table[1.2], [0.5 * math.erfc(split / 0.3 / math.sqrt(2)) for split in splits])
    assert np.all(np.diff(table[1.2]) < 0)


# worst picks, both orders

def test_weaker_cell_side_either_order():
    strong, weak = constant(45e-6), constant(38e-6)
    assert weaker(strong, weak, SUPPLY) is weak
    assert weaker(weak, strong, SUPPLY) is weak


def test_split_error_takes_the_worst_code_either_order():
    model = {0: 11.0, 1: 30.0}
    transistor = {0: 10.0, 1: 33.0}
    assert split_error_pct(model, transistor) == pytest.approx(10.0)
    assert split_error_pct({1: 30.0, 0: 11.0}, {1: 33.0, 0: 10.0}) == pytest.approx(10.0)
    assert split_error_pct({0: 9.0, 1: 40.0}, {0: 10.0, 1: 33.0}) == pytest.approx(700 / 33)


def test_split_error_of_a_wrong_way_transistor_split():
    assert split_error_pct({1: 1.0}, {1: -0.5}) == pytest.approx(300.0)


def test_parameters_survive_a_file(tmp_path):
    model = path(mux_s=20e-12, sigma=7e-3)
    save(model, tmp_path / "model.json")
    again = load(tmp_path / "model.json")
    assert np.allclose(again.split_at_sense(), model.split_at_sense())
    assert again.offset_sigma_v == 7e-3


def test_node_current_survives_a_file(tmp_path):
    model = ReadPath(SUPPLY, constant(), BITLINE_F, 0.0, WORDLINE, SENSE_S, node_current=pulse(5e-6, 0.02e-9, 0.05e-9))
    save(model, tmp_path / "model.json")
    again = load(tmp_path / "model.json")
    assert again.node_current.charge() == pytest.approx(model.node_current.charge())
    assert np.allclose(again.split_at_sense(), model.split_at_sense())


# garbled parameters

def test_negative_capacitance_fails():
    with pytest.raises(ModelError):
        ReadPath(SUPPLY, constant(), -20e-15, 0.0, WORDLINE, SENSE_S)


@pytest.mark.parametrize("value", [0.0, float("nan"), float("inf"), "twenty", None])
def test_garbled_capacitance_fails(value):
    with pytest.raises(ModelError):
        ReadPath(SUPPLY, constant(), value, 0.0, WORDLINE, SENSE_S)


def test_negative_mux_time_constant_fails():
    with pytest.raises(ModelError):
        path(mux_s=-1e-12)


def test_non_monotonic_sweep_fails():
    bitline = np.array([0.0, 0.4, 0.3, 0.8, 1.2])
    with pytest.raises(ModelError):
        ReadCurrent(bitline, [0.0, SUPPLY], np.full((2, 5), CELL_A))
    with pytest.raises(ModelError):
        ReadCurrent(np.linspace(0, SUPPLY, 5), [SUPPLY, 0.0], np.full((2, 5), CELL_A))


def test_nan_in_the_sweep_fails():
    current = np.full((2, 5), CELL_A)
    current[1, 2] = np.nan
    with pytest.raises(ModelError):
        ReadCurrent(np.linspace(0, SUPPLY, 5), [0.0, SUPPLY], current)
    with pytest.raises(ModelError):
        ReadCurrent([0.0, np.nan, 0.6, 0.9, 1.2], [0.0, SUPPLY], np.full((2, 5), CELL_A))


def test_sweep_of_the_wrong_shape_fails():
    with pytest.raises(ModelError):
        ReadCurrent(np.linspace(0, SUPPLY, 5), [0.0, SUPPLY], np.full((5, 2), CELL_A))


def test_current_out_of_the_cell_fails():
    with pytest.raises(ModelError):
        ReadCurrent(np.linspace(0, SUPPLY, 5), [0.0, SUPPLY], np.full((2, 5), -CELL_A))
    turning = np.full((2, 5), CELL_A)
    turning[:, 0] = -CELL_A
    assert ReadCurrent(np.linspace(0, SUPPLY, 5), [0.0, SUPPLY], turning)(0.0, SUPPLY) == 0.0
    with pytest.raises(ModelError):
        ReadCurrent(np.linspace(0, SUPPLY, 5), [0.0, SUPPLY], np.zeros((2, 5)))


@pytest.mark.parametrize("sense_s", [SENSE_S[:7], SENSE_S[:7] + [float("nan")], [-1e-9] * 8])
def test_garbled_sense_times_fail(sense_s):
    with pytest.raises(ModelError):
        path(sense_s=sense_s)


def test_garbled_wordline_fails():
    with pytest.raises(ModelError):
        Wordline([0.0, 1e-9, 0.5e-9], [0, 1, 1])
    with pytest.raises(ModelError):
        Wordline([0.0, 1e-9], [0.0, float("nan")])


@pytest.mark.parametrize("sigma", [0.0, -1e-3, float("nan")])
def test_garbled_offset_sigma_fails(sigma):
    with pytest.raises(ModelError):
        read_failure(10e-3, sigma)


def test_probability_without_sigma_fails():
    with pytest.raises(ModelError):
        path().failure_probability()


def test_split_error_with_missing_codes_fails():
    with pytest.raises(ModelError):
        split_error_pct({0: 1.0, 1: 2.0}, {1: 2.0})
    with pytest.raises(ModelError):
        split_error_pct({}, {})
    with pytest.raises(ModelError):
        split_error_pct({1: float("nan")}, {1: 2.0})
    with pytest.raises(ModelError):
        split_error_pct({1: 1.0}, {1: 0.0})


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ModelError):
        load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"supply": 1.2}))
    with pytest.raises(ModelError):
        load(tmp_path / "short.json")
    with pytest.raises(ModelError):
        load(tmp_path / "missing.json")


# slope and time shift against the transistors

def test_slope_ratio_of_two_lines():
    times = np.array([0.5, 0.6, 0.7]) * 1e-9
    transistor = 2e9 * times
    assert slope_ratio(times, 1.5e9 * times + 0.01, transistor) == pytest.approx(0.75)
    assert slope_ratio(times[::-1], 1.5e9 * times[::-1], transistor[::-1]) == pytest.approx(0.75)


def test_slope_ratio_of_a_flat_transistor_split_fails():
    with pytest.raises(ModelError):
        slope_ratio([0.5e-9, 0.6e-9], [0.1, 0.2], [0.1, 0.1])


def test_time_shift_of_a_constant_current():
    # 2 mV a ps, so a transistor split 20 mV above the model's is reached 10 ps later
    times = [0.2e-9, 0.3e-9]
    transistor = [CELL_A / BITLINE_F * when + 0.02 for when in times]
    assert time_shift(path(), times, transistor) == pytest.approx(10e-12, abs=0.5e-12)
    lower = [CELL_A / BITLINE_F * when - 0.02 for when in times]
    assert time_shift(path(), times, lower) == pytest.approx(-10e-12, abs=0.5e-12)


def test_time_shift_out_of_reach_fails():
    with pytest.raises(ModelError):
        time_shift(path(linear_in_bitline(40e-6 / SUPPLY)), [0.2e-9], [2 * SUPPLY])


# mux lag against the bitline's drop

def test_flat_mux_lag_table_matches_one_time_constant():
    tau = 30e-12
    times = np.array([0.3, 0.6]) * 1e-9
    table = MuxLag([0.0, 0.5], [tau, tau])
    assert np.allclose(path(mux_s=table).split(times), path(mux_s=tau).split(times), rtol=1e-6)


def test_mux_lag_that_grows_with_the_drop_lowers_the_split():
    times = np.array([0.3, 0.6]) * 1e-9
    growing = MuxLag([0.0, 0.1, 0.3], [20e-12, 40e-12, 80e-12])
    assert np.all(path(mux_s=growing).split(times) < path(mux_s=20e-12).split(times))
    assert np.all(path(mux_s=growing).split(times) > path(mux_s=80e-12).split(times))


def test_mux_lag_table_survives_a_file(tmp_path):
    model = path(mux_s=MuxLag([0.0, 0.2], [30e-12, 50e-12]))
    save(model, tmp_path / "model.json")
    assert np.allclose(load(tmp_path / "model.json").split_at_sense(), model.split_at_sense())


@pytest.mark.parametrize("table", [{"drop_v": [0.0, 0.1], "lag_s": [30e-12, -1e-12]},
                                   {"drop_v": [0.1, 0.0], "lag_s": [30e-12, 40e-12]},
                                   {"drop_v": [0.0, 0.1], "lag_s": [30e-12]},
                                   {"drop": [0.0, 0.1], "lag_s": [30e-12, 40e-12]}])
def test_garbled_mux_lag_table_fails(table):
    with pytest.raises(ModelError):
        path(mux_s=table)


# dataline behind the mux

def test_two_nodes_share_a_constant_current():
    bitline_f, dataline_f, tau = 10e-15, 10e-15, 30e-12
    model = ReadPath(SUPPLY, constant(), bitline_f, tau, WORDLINE, SENSE_S, dataline_f=dataline_f)
    times = np.array([0.02, 0.1, 0.3]) * 1e-9
    total = bitline_f + dataline_f
    settle = bitline_f * tau / total
    # the dataline trails the bitline by I tau / Ctotal once settled, and together they hold I t
    gap = -CELL_A * tau / total * (1 - np.exp(-times / settle))
    assert np.allclose(model.split(times), (CELL_A * times + bitline_f * gap) / total, rtol=1e-4)
    assert np.allclose(model.bitline_split(times), (CELL_A * times - dataline_f * gap) / total, rtol=1e-4)


def test_bitline_alone_falls_faster_than_the_lumped_load():
    lumped = path(mux_s=30e-12)
    split = ReadPath(SUPPLY, constant(), BITLINE_F / 2, 30e-12, WORDLINE, SENSE_S, dataline_f=BITLINE_F / 2)
    times = np.array([0.05, 0.3]) * 1e-9
    assert np.all(split.bitline_split(times) > lumped.bitline_split(times))
    assert np.all(split.split(times) > lumped.split(times))


def test_dataline_without_a_mux_fails():
    with pytest.raises(ModelError):
        ReadPath(SUPPLY, constant(), BITLINE_F, 0.0, WORDLINE, SENSE_S, dataline_f=5e-15)
