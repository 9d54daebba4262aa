import importlib.util
from pathlib import Path

import numpy as np
import pytest

from twinport.pattern import Pattern, column, preload, read, write
from twinport.waveform import WaveformError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
SPEC = importlib.util.spec_from_file_location("trim_bench", BENCH)
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

SUPPLY = 1.2
TIME = np.arange(0, 20001) * 1e-12


def step(at_ns, rising=True):
    up = np.clip((TIME - at_ns * 1e-9) / 50e-12, 0, 1) * SUPPLY
    return up if rising else SUPPLY - up


def window_waves(release_ns, sense_ns, delay_ns, falls_ns, data):
    """Port A's edge at 10 ns and port B's delay_ns later, B's pulled lines falling falls_ns after its edge."""
    waves = {"time": TIME, "clka": step(10), "clkb": step(10 + delay_ns),
             "pre_n_a": step(10 + release_ns), "sae_a": step(10 + sense_ns)}
    for bit, fall in enumerate(falls_ns):
        index = column(bit, trim.WORST_WORD)
        pulled, held = ("blb_b", "bl_b") if (data >> bit) & 1 else ("bl_b", "blb_b")
        waves[f"{pulled}{index}"] = step(10 + delay_ns + fall, rising=False)
        waves[f"{held}{index}"] = np.full_like(TIME, SUPPLY)
    return waves


def read_beside_write(data):
    pattern = Pattern({(15, 3): data ^ 0xF, (0, 3): data ^ 0xF}, start_ns=10.0)
    pattern.cycle(read(15, 3), write(0, 3, data))
    return pattern


def test_window_and_fall_known_answer():
    waves = window_waves(0.6, 0.9, 0.0, [0.8, 0.8, 0.8, 0.8], 0xA)
    clock, release, sense = trim.port_a_window(waves, 10.0, SUPPLY)
    assert (release - clock, sense - clock) == pytest.approx((0.6e-9, 0.9e-9), abs=2e-12)
    clock_b, fall = trim.port_b_fall(waves, 10.0, 0xA, SUPPLY)
    assert fall - clock_b == pytest.approx(0.8e-9, abs=2e-12)


@pytest.mark.parametrize("falls, first", [([0.8, 0.85, 0.9, 0.95], 0.8), ([0.95, 0.9, 0.85, 0.8], 0.8)])
def test_first_fall_of_either_order(falls, first):
    waves = window_waves(0.6, 0.9, 0.3, falls, 0x5)
    clock_b, fall = trim.port_b_fall(waves, 10.3, 0x5, SUPPLY)
    assert fall - clock_b == pytest.approx(first * 1e-9, abs=2e-12)


def test_fall_is_taken_on_the_line_that_the_data_pulls():
    waves = window_waves(0.6, 0.9, 0.0, [0.8] * 4, 0xA)
    with pytest.raises(WaveformError):
        trim.port_b_fall(waves, 10.0, 0x5, SUPPLY)


def test_delays_place_port_b_fall_across_the_window():
    pattern = read_beside_write(0xA)
    waves = window_waves(0.6, 1.0, 0.0, [0.8] * 4, 0xA)
    delays = trim.coupling_delays(pattern, waves, SUPPLY)
    assert delays == pytest.approx([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3], abs=2e-3)


def test_window_that_closes_before_it_opens_fails():
    pattern = read_beside_write(0xA)
    waves = window_waves(1.0, 0.6, 0.0, [0.8] * 4, 0xA)
    with pytest.raises(RuntimeError):
        trim.coupling_delays(pattern, waves, SUPPLY)


def test_missing_wave_fails():
    waves = window_waves(0.6, 0.9, 0.0, [0.8] * 4, 0xA)
    del waves["pre_n_a"]
    with pytest.raises(WaveformError):
        trim.port_a_window(waves, 10.0, SUPPLY)


@pytest.mark.parametrize("order", [1, -1])
def test_coupled_read_keeps_the_least_split(order):
    value = 0x5
    waves = window_waves(0.6, 0.9, 0.1, [0.8] * 4, value ^ 0xF)
    splits = [0.080, 0.030, -0.010, 0.050][::order]
    for bit, split in enumerate(splits):
        high = np.full_like(TIME, SUPPLY)
        low = high - split
        # a stored 1 discharges the bar line
        waves[f"dl_a{bit}"], waves[f"dlb_a{bit}"] = (high, low) if (value >> bit) & 1 else (low, high)
    access = read_beside_write(value ^ 0xF).reads[0]
    fall, release, sense, least = trim.coupled_read(waves, access, 0.1, SUPPLY)
    assert (fall, release, sense) == pytest.approx((0.9e-9, 0.6e-9, 0.9e-9), abs=2e-12)
    assert least == pytest.approx(-0.010)


def test_every_port_b_write_flips_its_cells():
    delays = [-0.2, -0.1, 0.0, 0.1, 0.2]
    pattern, coupled = trim.coupling_pattern(3, delays)
    words = dict(pattern.initial)
    for _, access_a, access_b in pattern.cycles:
        if access_b is not None:
            assert access_b.data == words[(access_b.row, access_b.word)] ^ 0xF
            words[(access_b.row, access_b.word)] = access_b.data
    assert [delay for delay, _ in coupled] == [delay for delay in delays for _ in range(2)]
    assert [access.row for _, access in coupled] == [15, 0] * len(delays)


def test_each_coupled_read_follows_the_other_value_beside_an_inverse_write():
    pattern, coupled = trim.coupling_pattern(3, [-0.1, 0.0, 0.1, 0.2, 0.3])
    trim.check_pattern(pattern)
    previous = {}
    for read_a in pattern.reads:
        previous[read_a.edge_ns] = previous.get("last")
        previous["last"] = read_a.value
    for delay, access in coupled:
        index = next(index for index, cycle in enumerate(pattern.cycles) if cycle[0] == access.edge_ns)
        _, _, access_b = pattern.cycles[index]
        assert pattern.delays_b[index] == delay
        assert access_b.data == access.value ^ 0xF and access_b.word == access.word
        assert access_b.row not in (access.row, 15, 0)
        assert previous[access.edge_ns] == access.value ^ 0xF


@pytest.mark.parametrize("delays", [[0.1, 0.1, 0.2], [0.01 * index for index in range(15)]])
def test_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        trim.coupling_pattern(3, delays)


def test_storage_nodes_follow_the_preload():
    nodes = trim.storage_nodes(2, 1)
    lines = preload({(2, 1): 0b1000}, supply="1.2")
    assert f"v({nodes[3]})=1.2" in " ".join(lines)
    assert len(set(nodes)) == 4


@pytest.mark.parametrize("count", [1, 2, 3, 7])
def test_coupling_groups_take_every_delay_once(count):
    delays = [0.1 * index - 0.2 for index in range(count)]
    groups = trim.coupling_groups(delays)
    assert sorted(delay for group in groups for delay in group) == sorted(delays)
    assert all(groups) and len(groups) <= trim.COUPLING_RUNS


def test_coupling_groups_each_span_the_window():
    # the seven delays run from before the window to after it, and each transient gets both ends' side
    delays = [0.25 * step for step in trim.COUPLING_STEPS]
    for group in trim.coupling_groups(delays):
        assert min(group) <= 0.25 and max(group) >= 0.75
