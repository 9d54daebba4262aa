import importlib.util
from pathlib import Path

import numpy as np
import pytest

from twinport.pattern import Pattern, read, write
from twinport.read_timing import read_timing, sae_splits, stale_rows
from twinport.waveform import WaveformError

SUPPLY = 1.2
STEP = 1e-12


def step(time, when, start, end, rise=50e-12):
    return np.clip(start + (end - start) * (time - when) / rise, min(start, end), max(start, end))


def pulse(time, when, width=4e-9):
    return np.minimum(step(time, when, 0, SUPPLY), step(time, when + width, SUPPLY, 0))


def read_waves(reads, q_delay_ns, sense_ns=1.0, split_v=0.1, q_before=None, stop_ns=40.0):
    """Waves of reads at their edges: SAE at sense_ns, Q half-way at q_delay_ns per port.

    split_v is one split for every read, one per port, or a function of the read.
    """
    time = np.arange(0, stop_ns * 1e-9, STEP)
    waves = {"time": time}
    for port in "ab":
        waves[f"clk{port}"] = np.zeros_like(time)
        waves[f"sae_{port}"] = np.zeros_like(time)
        for bit in range(4):
            start = (q_before[port] >> bit) & 1 if q_before else 0
            waves[f"q{port}{bit}"] = np.full_like(time, SUPPLY * start)
            waves[f"dl_{port}{bit}"] = np.full_like(time, SUPPLY)
            waves[f"dlb_{port}{bit}"] = np.full_like(time, SUPPLY)
    for access in reads:
        port, edge = access.port, access.edge_ns * 1e-9
        waves[f"clk{port}"] = np.maximum(waves[f"clk{port}"], pulse(time, edge - 25e-12))
        waves[f"sae_{port}"] = np.maximum(waves[f"sae_{port}"], pulse(time, edge + sense_ns * 1e-9 - 25e-12))
        when = edge + q_delay_ns[port] * 1e-9 - 25e-12
        if callable(split_v):
            split = split_v(access)
        else:
            split = split_v[port] if isinstance(split_v, dict) else split_v
        for bit in range(4):
            stored = (access.value >> bit) & 1
            q = waves[f"q{port}{bit}"]
            waves[f"q{port}{bit}"] = np.where(time >= edge, step(time, when, q[time < edge][-1], SUPPLY * stored), q)
            # the discharging line falls at a fixed rate from the edge
            line = f"dlb_{port}{bit}" if stored else f"dl_{port}{bit}"
            rate = split / (sense_ns * 1e-9)
            fall = np.clip(SUPPLY - rate * (time - edge), 0, SUPPLY)
            waves[line] = np.where(time >= edge, np.minimum(waves[line], fall), waves[line])
            # precharged again before the next edge
            waves[line] = np.where(time >= edge + 5e-9, SUPPLY, waves[line])
    return waves


def two_reads(value_a=0x5, value_b=0xA):
    pattern = Pattern({(15, 3): value_a, (15, 2): value_b})
    pattern.cycle(read(15, 3), read(15, 2))
    return pattern


def test_access_and_split_known_answer():
    pattern = two_reads()
    waves = read_waves(pattern.reads, {"a": 1.5, "b": 1.5}, split_v=0.12, q_before={"a": 0xA, "b": 0x5})
    access, splits = read_timing(waves, pattern.reads, SUPPLY)
    assert access == pytest.approx(1.5e-9, abs=5e-12)
    assert set(splits) == {"bl_a", "blb_a", "bl_b", "blb_b"}
    for value in splits.values():
        assert value == pytest.approx(0.12, abs=2e-3)


def test_access_counts_from_the_clock_edge():
    pattern = Pattern({(15, 3): 0xF}, start_ns=20.0)
    pattern.cycle(read(15, 3))
    waves = read_waves(pattern.reads, {"a": 0.8, "b": 0.8})
    access, _ = read_timing(waves, pattern.reads, SUPPLY)
    assert access == pytest.approx(0.8e-9, abs=5e-12)


@pytest.mark.parametrize("delays, slowest", [({"a": 1.2, "b": 2.1}, 2.1), ({"a": 2.1, "b": 1.2}, 2.1)])
def test_slowest_port_wins_in_either_order(delays, slowest):
    pattern = two_reads()
    waves = read_waves(pattern.reads, delays, q_before={"a": 0xA, "b": 0x5})
    access, _ = read_timing(waves, pattern.reads, SUPPLY)
    assert access == pytest.approx(slowest * 1e-9, abs=5e-12)


@pytest.mark.parametrize("splits", [{"a": 0.05, "b": 0.2}, {"a": 0.2, "b": 0.05}])
def test_lowest_split_per_line_in_either_order(splits):
    pattern = Pattern({(15, 3): 0x5})
    pattern.cycle(read(15, 3))
    pattern.cycle(None, read(15, 3))
    waves = read_waves(pattern.reads, {"a": 1.5, "b": 1.5}, split_v=splits, q_before={"a": 0xA, "b": 0xA})
    _, found = read_timing(waves, pattern.reads, SUPPLY)
    assert found["bl_a"] == pytest.approx(splits["a"], abs=2e-3)
    assert found["blb_b"] == pytest.approx(splits["b"], abs=2e-3)


def test_wrong_way_split_is_negative():
    pattern = Pattern({(15, 3): 0x1})
    pattern.cycle(read(15, 3))
    waves = read_waves(pattern.reads, {"a": 1.5, "b": 1.5}, split_v=0.1, q_before={"a": 0x0, "b": 0})
    # swap the bar line of bit 0 with its true line, as a mis-wired mux would
    waves["dl_a0"], waves["dlb_a0"] = waves["dlb_a0"], waves["dl_a0"].copy()
    _, found = read_timing(waves, pattern.reads, SUPPLY)
    assert found["blb_a"] == pytest.approx(-0.1, abs=2e-3)
    assert found["bl_a"] == pytest.approx(0.1, abs=2e-3)


def test_bits_already_right_are_not_timed():
    pattern = Pattern({(15, 3): 0x3})
    pattern.cycle(read(15, 3))
    # only bit 1 moves, and late
    waves = read_waves(pattern.reads, {"a": 1.0, "b": 1.0}, q_before={"a": 0x1, "b": 0})
    when = 10e-9 + 3e-9 - 25e-12
    waves["qa1"] = np.where(waves["time"] >= 10e-9, step(waves["time"], when, 0, SUPPLY), 0)
    access, _ = read_timing(waves, pattern.reads, SUPPLY)
    assert access == pytest.approx(3e-9, abs=5e-12)


def one_read(q_before=0xA):
    """A read of 0x5 on port a, SAE 1.5 ns after the edge, Q starting from q_before."""
    pattern = Pattern({(15, 3): 0x5})
    pattern.cycle(read(15, 3))
    return pattern, read_waves(pattern.reads, {"a": 1.5, "b": 1.5}, q_before={"a": q_before, "b": 0})


def test_q_that_never_moves_fails():
    pattern, waves = one_read()
    waves["qa0"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        read_timing(waves, pattern.reads, SUPPLY)


def test_no_moving_bit_fails():
    pattern, waves = one_read(q_before=0x5)
    with pytest.raises(WaveformError):
        read_timing(waves, pattern.reads, SUPPLY)


@pytest.mark.parametrize("name", ["sae_a", "dlb_a2", "qa3", "clka", "time"])
def test_missing_wave_fails(name):
    pattern, waves = one_read()
    del waves[name]
    with pytest.raises(WaveformError):
        read_timing(waves, pattern.reads, SUPPLY)


def test_sense_enable_that_never_fires_fails():
    pattern, waves = one_read()
    waves["sae_a"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        read_timing(waves, pattern.reads, SUPPLY)


def test_row_change_before_each_read():
    pattern = Pattern({(15, 3): 0x5, (0, 3): 0xA})
    pattern.cycle(write(0, 3, 0xA), write(0, 2, 0x1))
    pattern.cycle(read(15, 3), read(15, 3))
    assert stale_rows(pattern, pattern.reads) == []


@pytest.mark.parametrize("old_row", [7, 14, 8, 15])
def test_a_row_that_shares_a_bit_is_stale(old_row):
    pattern = Pattern({(15, 3): 0x5})
    pattern.cycle(write(0, 3, 0xA), write(old_row, 3, 0xA))
    pattern.cycle(read(15, 3), read(15, 3))
    assert [access.port for access in stale_rows(pattern, pattern.reads)] == ["b"]


def test_idle_cycles_keep_the_old_row():
    pattern = Pattern({(15, 3): 0x5})
    pattern.cycle(write(0, 3, 0xA), write(15, 2, 0x1))
    pattern.idle(2)
    pattern.cycle(read(15, 3), read(15, 3))
    assert [access.port for access in stale_rows(pattern, pattern.reads)] == ["b"]


def test_reset_row_counts_before_the_first_access():
    pattern = Pattern({(15, 3): 0x5, (0, 3): 0x5})
    pattern.cycle(read(15, 3), read(0, 3))
    assert [access.port for access in stale_rows(pattern, pattern.reads)] == ["b"]
    assert [access.port for access in stale_rows(pattern, pattern.reads, reset_row=15)] == ["a"]


def test_read_from_another_pattern_fails():
    pattern = two_reads()
    other = Pattern({(15, 3): 0x5}, start_ns=50.0)
    other.cycle(read(15, 3))
    with pytest.raises(ValueError):
        stale_rows(pattern, other.reads)


def trim_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("which", ["search", "read"])
def test_trim_bench_patterns(which):
    bench = trim_bench()
    pattern = bench.search_pattern() if which == "search" else bench.read_pattern(1)[0]
    judged = bench.judged(pattern)
    assert stale_rows(pattern, judged) == []
    for port in "ab":
        values = {access.value for access in judged if access.port == port}
        assert values == {bench.PATTERN, bench.PATTERN ^ 0xF}
    # no read shares its word with a write of the other port
    for _, access_a, access_b in pattern.cycles:
        if access_a is not None and access_b is not None and {access_a.kind, access_b.kind} == {"read", "write"}:
            assert (access_a.row, access_a.word) != (access_b.row, access_b.word)


def test_search_reads_both_values_at_every_code():
    bench = trim_bench()
    pattern = bench.search_pattern()
    for code in range(8):
        found = {(access.port, access.value) for access in pattern.reads if access.trim == code}
        assert found == {(port, value) for port in "ab" for value in (bench.PATTERN, bench.PATTERN ^ 0xF)}


def test_splits_need_no_moving_q():
    pattern = Pattern({(15, 3): 0x5}, start_ns=20.0)
    pattern.cycle(read(15, 3))
    waves = read_waves(pattern.reads, {"a": 0.8, "b": 0.8}, split_v=0.07, q_before={"a": 0x5, "b": 0x5})
    with pytest.raises(WaveformError):
        read_timing(waves, pattern.reads, SUPPLY)
    splits = sae_splits(waves, pattern.reads, SUPPLY)
    assert splits["bl_a"] == pytest.approx(0.07, abs=2e-3)
    assert splits["blb_a"] == pytest.approx(0.07, abs=2e-3)


def previous_access(pattern, port, edge_ns):
    index = "ab".index(port)
    earlier = [cycle[1 + index] for cycle in pattern.cycles if cycle[0] < edge_ns and cycle[1 + index] is not None]
    return earlier[-1]


def test_trim_read_groups():
    bench = trim_bench()
    pattern, groups = bench.read_pattern(1)
    assert {access.port for access in groups["balance"]} == {"a", "b"}
    for port in "ab":
        values = {access.value for access in groups["balance"] if access.port == port}
        assert values == {bench.PATTERN, bench.PATTERN ^ 0xF}
    for access in groups["balance"]:
        before = previous_access(pattern, access.port, access.edge_ns)
        assert before.kind == "read" and pattern.initial.get((before.row, before.word)) is not None
        assert {access.row, before.row} == {bench.WORST_ROW, bench.OTHER_ROW}
    history = groups["balance"][-2:]
    for access in groups["after_write"]:
        assert previous_access(pattern, access.port, access.edge_ns).kind == "write"
        assert access.value == next(read.value for read in history if read.port == access.port)
    assert {access.port for access in groups["beside_write"]} == {"a", "b"}
    for access in groups["beside_write"]:
        cycle = next(cycle for cycle in pattern.cycles if cycle[0] == access.edge_ns)
        other = cycle[2] if access.port == "a" else cycle[1]
        assert other.kind == "write" and other.row == access.row and other.word != access.word


@pytest.mark.parametrize("after_read, after_write", [(0.10, 0.08), (0.08, 0.10)])
def test_history_spread_known_answer_in_both_orders(after_read, after_write):
    bench = trim_bench()
    pattern, groups = bench.read_pattern(1)
    writes = {id(access) for access in groups["after_write"]}
    split = lambda access: after_write if (id(access) in writes and access.port == "a") else after_read
    waves = read_waves(pattern.reads, {"a": 1.5, "b": 1.5}, split_v=split, stop_ns=pattern.stop_ns)
    assert bench.history_spread(waves, groups, SUPPLY) == pytest.approx(0.8, abs=0.02)


def test_history_spread_of_a_wrong_way_split_is_none():
    bench = trim_bench()
    pattern, groups = bench.read_pattern(1)
    waves = read_waves(pattern.reads, {"a": 1.5, "b": 1.5}, split_v=-0.02, stop_ns=pattern.stop_ns)
    assert bench.history_spread(waves, groups, SUPPLY) is None


def test_trim_read_beside_write_history():
    bench = trim_bench()
    pattern, groups = bench.read_pattern(1)
    for access in groups["beside_write"]:
        index = next(index for index, cycle in enumerate(pattern.cycles) if cycle[0] == access.edge_ns)
        _, before_a, before_b = pattern.cycles[index - 1]
        reader, writer = (before_a, before_b) if access.port == "a" else (before_b, before_a)
        assert reader.kind == "read" and (reader.row, reader.word) == (bench.OTHER_ROW, bench.WORST_WORD)
        earlier = [read for read in pattern.reads if read.port == access.port and read.edge_ns < access.edge_ns]
        assert earlier[-1].value == access.value ^ 0xF
        # with a read in place of this write, split_mv at ss fell from 22.85 to 21.59 mV (signoff sim, 2026-12-24)
        assert writer.kind == "write" and writer.row == bench.OTHER_ROW
