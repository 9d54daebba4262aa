import numpy as np
import pytest

from twinport.benches import coverage, function_pattern
from twinport.pattern import Pattern, read, write
from twinport.readback import check_awake, misses
from twinport.waveform import WaveformError

SUPPLY = 1.2


def q_waves(pattern, wrong=(), level=None):
    """Q pins that show every judged read 2 ns after its edge, with chosen bits inverted."""
    time = np.arange(0, pattern.stop_ns + 1, 0.05) * 1e-9
    waves = {"time": time}
    for port in "ab":
        for bit in range(4):
            signal = np.zeros_like(time)
            for access in (r for r in pattern.reads if r.port == port):
                value = (access.value >> bit) & 1
                if (access.port, access.edge_ns, bit) in wrong:
                    value = 1 - value
                signal[time >= (access.edge_ns + 2) * 1e-9] = SUPPLY * value
            if level is not None:
                signal[time >= (pattern.reads[-1].edge_ns + 2) * 1e-9] = level
            waves[f"q{port}{bit}"] = signal
    return waves


def small_pattern():
    pattern = Pattern({(3, 0): 0x3, (3, 1): 0xC})
    pattern.cycle(read(3, 0), read(3, 1))
    pattern.cycle(read(3, 1), read(3, 0))
    return pattern


def test_right_words_give_no_miss():
    pattern = small_pattern()
    assert misses(q_waves(pattern), pattern.reads, SUPPLY) == []


@pytest.mark.parametrize("wrong", [{("a", 10.0, 0)}, {("b", 20.0, 3), ("a", 20.0, 1), ("a", 10.0, 2)}])
def test_each_inverted_bit_is_one_miss(wrong):
    pattern = small_pattern()
    found = misses(q_waves(pattern, wrong), pattern.reads, SUPPLY)
    assert {(access.port, access.edge_ns, bit) for access, bit, _, _ in found} == wrong


def test_expected_value_comes_from_the_pattern_not_the_pin():
    # a pin stuck at the value of the other word misses on the bits where the words differ
    pattern = small_pattern()
    waves = q_waves(pattern)
    waves["qa0"][:] = SUPPLY
    waves["qa1"][:] = SUPPLY
    found = misses(waves, pattern.reads, SUPPLY)
    assert sorted((a.edge_ns, bit, expected) for a, bit, expected, _ in found) == [(20.0, 0, 0), (20.0, 1, 0)]


def test_a_level_between_the_rails_is_a_miss():
    pattern = small_pattern()
    found = misses(q_waves(pattern, level=0.5 * SUPPLY), pattern.reads, SUPPLY)
    assert len(found) == 8


def test_sampling_before_q_moves_misses():
    pattern = small_pattern()
    assert len(misses(q_waves(pattern), pattern.reads, SUPPLY, sample_after_ns=1.0)) > 0


def test_missing_pin_or_late_sample_fails():
    pattern = small_pattern()
    waves = q_waves(pattern)
    del waves["qb2"]
    with pytest.raises(WaveformError):
        misses(waves, pattern.reads, SUPPLY)
    with pytest.raises(WaveformError):
        misses(q_waves(pattern), pattern.reads, SUPPLY, sample_after_ns=30.0)


def wake_waves(reset_at_ns, clamp_off_ns):
    time = np.arange(0, 30, 0.05) * 1e-9
    return {"time": time, "rst_n_int": np.where(time >= reset_at_ns * 1e-9, SUPPLY, 0.0),
            "clamp": np.where(time >= clamp_off_ns * 1e-9, 0.0, SUPPLY)}


def test_awake_at_the_edge_passes():
    check_awake(wake_waves(2, 4), [10.0], SUPPLY)


@pytest.mark.parametrize("reset_at, clamp_off", [(12, 4), (2, 12)])
def test_reset_or_clamp_at_the_edge_fails(reset_at, clamp_off):
    with pytest.raises(WaveformError):
        check_awake(wake_waves(reset_at, clamp_off), [10.0], SUPPLY)


def test_collision_read_is_not_judged_but_a_read_beside_it_is():
    pattern = Pattern({(9, 1): 0x0, (9, 2): 0x4})
    pattern.cycle(read(9, 1), write(9, 1, 0xF))
    pattern.cycle(write(9, 1, 0x6), read(9, 1))
    pattern.cycle(read(9, 2), write(9, 1, 0x1))
    assert [(r.port, r.edge_ns) for r in pattern.collisions] == [("a", 10.0), ("b", 20.0)]
    assert [(r.port, r.row, r.word, r.value) for r in pattern.reads] == [("a", 9, 2, 0x4)]


def test_function_pattern_reads_every_bit_both_ways_on_both_ports():
    pattern = function_pattern()
    assert len(pattern.reads) * 4 >= 48
    assert all(values == {0, 1} for values in coverage(pattern).values())
    assert len(pattern.collisions) == 1
    assert pattern.first_edges[0] == pattern.cycles[0][0]
    assert len(pattern.first_edges) == 1 + len(pattern.sleep_windows)


def cell_waves(content, flip=()):
    from twinport.pattern import column

    time = np.array([0.0, 1e-9])
    waves = {"time": time}
    for (row, word), value in content.items():
        for bit in range(4):
            stored = (value >> bit) & 1
            if (row, column(bit, word)) in flip:
                stored = 1 - stored
            waves[f"r{row}c{column(bit, word)}"] = np.full(2, SUPPLY * stored)
    return waves


def test_flipped_cells_named_by_row_and_column():
    from twinport.readback import flipped_cells

    content = {(2, 1): 0b1000, (7, 3): 0b0001}
    assert flipped_cells(cell_waves(content), content, SUPPLY, 0.5e-9) == []
    # bit 3 of word 1 is column 13, bit 0 of word 3 is column 3
    found = flipped_cells(cell_waves(content, flip={(2, 13), (7, 3)}), content, SUPPLY, 0.5e-9)
    assert found == [(2, 13), (7, 3)]


def test_flipped_cells_missing_cell_fails():
    from twinport.readback import flipped_cells

    content = {(2, 1): 0x0}
    waves = cell_waves(content)
    del waves["r2c5"]
    with pytest.raises(WaveformError):
        flipped_cells(waves, content, SUPPLY, 0.5e-9)


@pytest.mark.parametrize("order", [("wl0", "wl1"), ("wl1", "wl0")])
def test_peak_takes_the_highest_inside_the_window(order):
    from twinport.readback import peak

    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "wl0": np.where(np.abs(time - 5e-9) < 0.2e-9, 0.08, 0.0),
             "wl1": np.where(np.abs(time - 8e-9) < 0.2e-9, 0.3, 0.01)}
    assert peak(waves, order, 0, 10e-9) == pytest.approx(0.3)
    assert peak(waves, order, 0, 6e-9) == pytest.approx(0.08)
    with pytest.raises(WaveformError):
        peak(waves, list(order) + ["wl2"], 0, 6e-9)
    with pytest.raises(WaveformError):
        peak(waves, order, 11e-9, 12e-9)


def test_load_pins_needs_every_pin(tmp_path):
    from twinport.readback import load_pins

    names = ["vdd"] + [f"q{port}{bit}" for port in "ab" for bit in range(4)] + ["xmacro.rst_n_int", "xmacro.clamp"]
    header = "time " + " ".join(f"v({name})" for name in names)
    row = "0 " + " ".join(["1.2"] + ["0"] * 8 + ["1.2", "0"])
    good = tmp_path / "good.data"
    good.write_text(f"{header}\n{row}\n")
    waves = load_pins(good)
    assert waves["rst_n_int"][0] == 1.2 and waves["qb3"][0] == 0
    short = tmp_path / "short.data"
    short.write_text(header.replace(" v(qb3)", "") + "\n" + row.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(WaveformError):
        load_pins(short)
