import importlib.util
from pathlib import Path

import numpy as np
import pytest

from twinport import coupling
from twinport.benches import initial_content
from twinport.pattern import Pattern, column, read, write
from twinport.waveform import WaveformError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "coupling.py"
SPEC = importlib.util.spec_from_file_location("coupling_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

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
        index = column(bit, coupling.WORST_WORD)
        pulled, held = ("blb_b", "bl_b") if (data >> bit) & 1 else ("bl_b", "blb_b")
        waves[f"{pulled}{index}"] = step(10 + delay_ns + fall, rising=False)
        waves[f"{held}{index}"] = np.full_like(TIME, SUPPLY)
    return waves


def read_beside_write(data):
    pattern = Pattern({(15, 3): data ^ 0xF, (1, 3): data ^ 0xF}, trim=1, start_ns=10.0)
    pattern.cycle(read(15, 3), write(1, 3, data))
    return pattern, [(0.0, pattern.reads[-1])]


def test_window_and_fall_known_answer():
    waves = window_waves(0.6, 0.9, 0.0, [0.8, 0.8, 0.8, 0.8], 0xA)
    clock, release, sense = coupling.port_a_window(waves, 10.0, SUPPLY)
    assert (release - clock, sense - clock) == pytest.approx((0.6e-9, 0.9e-9), abs=2e-12)
    clock_b, fall = coupling.port_b_fall(waves, 10.0, 0xA, SUPPLY)
    assert fall - clock_b == pytest.approx(0.8e-9, abs=2e-12)


@pytest.mark.parametrize("falls, first", [([0.8, 0.85, 0.9, 0.95], 0.8), ([0.95, 0.9, 0.85, 0.8], 0.8)])
def test_first_fall_of_either_order(falls, first):
    waves = window_waves(0.6, 0.9, 0.3, falls, 0x5)
    clock_b, fall = coupling.port_b_fall(waves, 10.3, 0x5, SUPPLY)
    assert fall - clock_b == pytest.approx(first * 1e-9, abs=2e-12)


def test_fall_of_one_bit_ignores_the_others():
    waves = window_waves(0.6, 0.9, 0.0, [0.8, 0.85, 0.9, 0.95], 0x5)
    clock_b, fall = coupling.port_b_fall(waves, 10.0, 0x5, SUPPLY, bits=(2,))
    assert fall - clock_b == pytest.approx(0.9e-9, abs=2e-12)


def test_fall_is_taken_on_the_line_that_the_data_pulls():
    waves = window_waves(0.6, 0.9, 0.0, [0.8] * 4, 0xA)
    with pytest.raises(WaveformError):
        coupling.port_b_fall(waves, 10.0, 0x5, SUPPLY)


def test_delays_place_port_b_fall_across_the_window():
    pattern, coupled = read_beside_write(0xA)
    waves = window_waves(0.6, 1.0, 0.0, [0.8] * 4, 0xA)
    delays = coupling.coupling_delays(pattern, coupled, waves, SUPPLY)
    assert list(delays) == [1]
    assert delays[1] == pytest.approx([-0.3, -0.1, 0.0, 0.1, 0.3], abs=2e-3)


def test_window_that_closes_before_it_opens_fails():
    pattern, coupled = read_beside_write(0xA)
    waves = window_waves(1.0, 0.6, 0.0, [0.8] * 4, 0xA)
    with pytest.raises(RuntimeError):
        coupling.coupling_delays(pattern, coupled, waves, SUPPLY)


def test_delays_without_a_write_beside_the_read_fail():
    pattern = Pattern({(15, 3): 0x5}, trim=1, start_ns=10.0)
    pattern.cycle(read(15, 3))
    waves = window_waves(0.6, 1.0, 0.0, [0.8] * 4, 0xA)
    with pytest.raises(RuntimeError):
        coupling.coupling_delays(pattern, [(0.0, pattern.reads[-1])], waves, SUPPLY)


def test_missing_wave_fails():
    waves = window_waves(0.6, 0.9, 0.0, [0.8] * 4, 0xA)
    del waves["pre_n_a"]
    with pytest.raises(WaveformError):
        coupling.port_a_window(waves, 10.0, SUPPLY)


def dataline_waves(value, splits):
    waves = window_waves(0.6, 0.9, 0.1, [0.8] * 4, value ^ 0xF)
    for bit, split in enumerate(splits):
        high = np.full_like(TIME, SUPPLY)
        low = high - split
        # a stored 1 discharges the bar line
        waves[f"dl_a{bit}"], waves[f"dlb_a{bit}"] = (high, low) if (value >> bit) & 1 else (low, high)
    return waves


@pytest.mark.parametrize("order", [1, -1])
def test_coupled_read_keeps_the_least_split(order):
    value = 0x5
    waves = dataline_waves(value, [0.080, 0.030, -0.010, 0.050][::order])
    _, coupled = read_beside_write(value ^ 0xF)
    access = coupled[0][1]
    fall, release, sense, least = coupling.coupled_read(waves, access, 0.1, SUPPLY)
    assert (fall, release, sense) == pytest.approx((0.9e-9, 0.6e-9, 0.9e-9), abs=2e-12)
    assert least == pytest.approx(-0.010)


def test_coupled_read_of_one_bit():
    value = 0x5
    waves = dataline_waves(value, [0.080, 0.030, -0.010, 0.050])
    _, coupled = read_beside_write(value ^ 0xF)
    *_, least = coupling.coupled_read(waves, coupled[0][1], 0.1, SUPPLY, bits=(3,))
    assert least == pytest.approx(0.050)


def test_wrong_reads_known_answer():
    pattern, coupled = read_beside_write(0x5)
    value = coupled[0][1].value
    waves = {"time": TIME}
    for bit in range(4):
        waves[f"qa{bit}"] = np.full_like(TIME, SUPPLY * ((value >> bit) & 1))
    assert coupling.wrong_reads(waves, pattern.reads, SUPPLY) == []
    waves["qa1"] = np.full_like(TIME, 0.5 * SUPPLY)
    found = coupling.wrong_reads(waves, pattern.reads, SUPPLY)
    assert [(bit, expected) for _, bit, expected, _ in found] == [(1, (value >> 1) & 1)]
    assert coupling.wrong_reads(waves, pattern.reads, SUPPLY, bits=(2,)) == []
    del waves["qa2"]
    with pytest.raises(WaveformError):
        coupling.wrong_reads(waves, pattern.reads, SUPPLY, bits=(2,))


def test_wrong_writes_known_answer():
    pattern, _ = read_beside_write(0x5)
    waves = {"time": TIME}
    for bit in range(4):
        waves[f"r1c{column(bit, 3)}"] = np.full_like(TIME, SUPPLY * ((0x5 >> bit) & 1))
    assert coupling.wrong_writes(pattern, waves, SUPPLY) == []
    waves[f"r1c{column(2, 3)}"] = np.zeros_like(TIME)
    assert coupling.wrong_writes(pattern, waves, SUPPLY) == [(1, column(2, 3))]
    assert coupling.wrong_writes(pattern, waves, SUPPLY, bits=(0,)) == []


DELAYS = {1: [-0.2, -0.1, 0.0, 0.1, 0.2], 2: [-0.3, -0.1, 0.1, 0.3, 0.5]}


def test_every_port_b_write_flips_its_cells():
    pattern, coupled = coupling.coupling_pattern(initial_content(), DELAYS, 20.0)
    words = dict(pattern.initial)
    for _, access_a, access_b in pattern.cycles:
        if access_b is not None:
            assert access_b.data == words[(access_b.row, access_b.word)] ^ 0xF
            words[(access_b.row, access_b.word)] = access_b.data
    assert [(access.trim, delay) for delay, access in coupled] == [
        (code, delay) for code, delays in DELAYS.items() for delay in delays for _ in range(2)]
    assert [access.row for _, access in coupled] == [15, 0] * 10


def test_each_coupled_read_follows_the_other_value_beside_an_inverse_write():
    pattern, coupled = coupling.coupling_pattern(initial_content(), DELAYS, 20.0)
    bench.check_pattern(pattern, coupled)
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


def test_window_pattern_reads_at_both_codes_after_the_other_row():
    pattern, coupled = coupling.window_pattern(initial_content(), 20.0)
    assert [(access.trim, access.row) for _, access in coupled] == [(1, 15), (2, 0)]
    assert all(delay == 0.0 for delay, _ in coupled)
    assert pattern.reads[0].edge_ns == 20.0 and pattern.reads[0] not in [access for _, access in coupled]
    bench.check_pattern(pattern, coupled)
    words = dict(pattern.initial)
    for _, _, access_b in pattern.cycles:
        assert access_b.data == words[(access_b.row, access_b.word)] ^ 0xF
        words[(access_b.row, access_b.word)] = access_b.data


@pytest.mark.parametrize("delays", [[0.1, 0.1, 0.2], [0.01 * index for index in range(14)]])
def test_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        coupling.coupling_pattern(initial_content(), {1: delays}, 20.0)


def test_delay_beyond_a_quarter_period_fails():
    with pytest.raises(ValueError):
        coupling.coupling_pattern(initial_content(), {1: [0.0, 2.6]}, 20.0)


def test_uncovered_needs_both_halves_at_each_code_and_row():
    _, coupled = coupling.coupling_pattern(initial_content(), {1: [0.0, 0.1], 2: [0.0, 0.1]}, 20.0)
    halves = {(code, row, late) for code in (1, 2) for row in (15, 0) for late in (False, True)}
    assert coupling.uncovered(coupled, halves) == []
    assert coupling.uncovered(coupled, halves - {(2, 0, True)}) == [(2, 0)]
