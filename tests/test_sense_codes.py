import numpy as np
import pytest

from twinport.benches import CODES_FIRST_NS, sense_codes_reads
from twinport.pattern import PERIOD_NS
from twinport.sense_codes import code_figures, far_reads, slice_reads, steps
from twinport.waveform import WaveformError

SUPPLY = 1.08
STEP_NS = 0.001
RISE_NS = 0.1
STORED = {0: 0, 15: 1}


def edge(time, at_ns, width_ns=1.0):
    """A pulse that rises linearly through half supply at at_ns and falls width_ns later."""
    rise = np.clip((time * 1e9 - at_ns) / RISE_NS + 0.5, 0, 1)
    fall = np.clip((time * 1e9 - at_ns - width_ns) / RISE_NS + 0.5, 0, 1)
    return SUPPLY * (rise - fall)


def waves_for(delay_ps, split_mv, lag_ps=(12.0, -5.0), other_port=True):
    """Slice waves where each read's SAE comes delay_ps(code) after the gate with split_mv(row, code) on the datalines."""
    reads = sense_codes_reads()
    time = np.arange(0, CODES_FIRST_NS + (len(reads) + 1) * PERIOD_NS, STEP_NS) * 1e-9
    waves = {name: np.zeros_like(time) for name in ("sae", "wl0", "wl15", "dwl", "wl_b15")}
    waves["time"] = time
    waves["gate"] = np.full_like(time, SUPPLY)
    waves["dl"] = np.full_like(time, SUPPLY)
    waves["dlb"] = np.full_like(time, SUPPLY)
    for index, (row, code) in enumerate(reads):
        start = CODES_FIRST_NS + index * PERIOD_NS
        gate = start + 1.0
        waves["gate"] -= edge(time, gate)
        waves[f"wl{row}"] += edge(time, gate + 0.05)
        waves["wl_b15"] += edge(time, gate + (0.05 if other_port else 0.15))
        waves["dwl"] += edge(time, gate + 0.05 + (lag_ps[0] if row == 0 else lag_ps[1]) * 1e-3)
        sense = gate + delay_ps(code) * 1e-3
        waves["sae"] += edge(time, sense, 0.5)
        inside = (time * 1e9 > gate) & (time * 1e9 < sense + 0.3)
        low = "dlb" if STORED[row] else "dl"
        waves[low][inside] -= split_mv(row, code) * 1e-3
    waves["bl"], waves["blb"] = waves["dl"], waves["dlb"]
    return waves


def test_delay_and_split_of_each_code():
    waves = waves_for(lambda code: 100 + 30 * code, lambda row, code: 5 + 20 * code + (3 if row == 0 else 0))
    figures = code_figures(slice_reads(waves, STORED, SUPPLY))
    assert figures[3][0] == pytest.approx(190e-12, abs=3e-12)
    assert figures[3][1] == pytest.approx(65e-3, abs=1e-4)
    assert np.allclose(steps(figures), 30e-12, atol=3e-12)


def test_split_is_signed_by_the_stored_bit():
    waves = waves_for(lambda code: 100 + 30 * code, lambda row, code: 10.0)
    reads = slice_reads(waves, {0: 1, 15: 1}, SUPPLY)
    assert all(read.split_v < 0 for read in reads if read.row == 0)
    assert all(read.split_v > 0 for read in reads if read.row == 15)


def test_dummy_lag_follows_its_row_in_both_orders():
    for lags in ((12.0, -5.0), (-20.0, 30.0)):
        reads = slice_reads(waves_for(lambda code: 100, lambda row, code: 10.0, lags), STORED, SUPPLY)
        for row, lag in zip((0, 15), lags):
            found = [read.dummy_lag_s for read in reads if read.row == row]
            assert found == pytest.approx([lag * 1e-12] * len(found), abs=2e-12)


def test_far_reads_hold_every_code():
    reads = slice_reads(waves_for(lambda code: 100, lambda row, code: 10.0), STORED, SUPPLY)
    assert sorted(far_reads(reads)) == list(range(8))
    with pytest.raises(WaveformError):
        far_reads([read for read in reads if read.code != 4])


def test_other_port_wordline_down_fails():
    with pytest.raises(WaveformError):
        slice_reads(waves_for(lambda code: 100, lambda row, code: 10.0, other_port=False), STORED, SUPPLY)


def test_missing_sae_fails():
    waves = waves_for(lambda code: 100, lambda row, code: 10.0)
    waves["sae"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        slice_reads(waves, STORED, SUPPLY)
