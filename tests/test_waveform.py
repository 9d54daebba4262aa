import numpy as np
import pytest

from twinport.waveform import WaveformError, crossing, load_wrdata, value_at, worst_split


def ramp():
    time = np.linspace(0, 2e-9, 201)
    # 0 to 1.2 V over the first ns, back to 0 over the second
    signal = np.where(time <= 1e-9, 1.2 * time / 1e-9, 1.2 * (2e-9 - time) / 1e-9)
    return time, signal


def test_crossing_rising_and_falling():
    time, signal = ramp()
    assert crossing(time, signal, 0.6, True, 0, 2e-9) == pytest.approx(0.5e-9, abs=1e-13)
    assert crossing(time, signal, 0.3, False, 0, 2e-9) == pytest.approx(1.75e-9, abs=1e-13)


def test_crossing_respects_window():
    time, signal = ramp()
    with pytest.raises(WaveformError):
        crossing(time, signal, 0.6, True, 0.6e-9, 2e-9)


def test_crossing_missing_edge_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        crossing(time, np.zeros_like(time), 0.6, True, 0, 1e-9)


def test_value_at_interpolates_and_refuses_outside():
    time, signal = ramp()
    assert value_at(time, signal, 0.25e-9) == pytest.approx(0.3)
    with pytest.raises(WaveformError):
        value_at(time, signal, 3e-9)


def write_data(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_load_wrdata(tmp_path):
    path = tmp_path / "wave.data"
    write_data(path, ["time", "v(a)", "v(b)"], [["0", "0.1", "1.2"], ["1e-9", "0.2", "1.1"]])
    waves = load_wrdata(path, ["v(a)", "v(b)"])
    assert list(waves["time"]) == [0, 1e-9]
    assert list(waves["v(b)"]) == [1.2, 1.1]


@pytest.mark.parametrize("header, rows", [
    (["time", "v(b)", "v(a)"], [["0", "1", "2"]]),
    (["time", "v(a)", "v(b)"], [["0", "1"]]),
    (["time", "v(a)", "v(b)"], [["0", "x", "2"]]),
    (["time", "v(a)", "v(b)"], []),
    (["time", "v(a)", "v(b)"], [["1e-9", "1", "2"], ["0", "1", "2"]]),
])
def test_load_wrdata_garbled(tmp_path, header, rows):
    path = tmp_path / "wave.data"
    write_data(path, header, rows)
    with pytest.raises(WaveformError):
        load_wrdata(path, ["v(a)", "v(b)"])


def test_load_wrdata_missing(tmp_path):
    with pytest.raises(WaveformError):
        load_wrdata(tmp_path / "none.data", ["v(a)"])


@pytest.mark.parametrize("low", ["bl_a", "blb_b"])
def test_worst_split_picks_lowest_wherever_it_is(low):
    splits = {"bl_a": 0.2, "blb_a": 0.1, "bl_b": 0.15, "blb_b": 0.12}
    splits[low] = 0.05
    split, balance = worst_split(splits)
    assert split == pytest.approx(0.05)
    assert balance == pytest.approx(0.05 / 0.2 if low != "bl_a" else 0.05 / 0.15)


def test_worst_split_keeps_a_wrong_way_split_negative():
    split, balance = worst_split({"bl_a": -0.02, "blb_a": 0.1, "bl_b": 0.1, "blb_b": 0.1})
    assert split < 0 and balance < 0


def test_worst_split_missing_line():
    with pytest.raises(WaveformError):
        worst_split({"bl_a": 0.1, "blb_a": 0.1, "bl_b": 0.1})
