import importlib.util
from pathlib import Path

import numpy as np
import pytest

from twinport.benches import CODES_FIRST_NS, sense_codes_reads
from twinport.pattern import PERIOD_NS
from twinport.waveform import WaveformError

SUPPLY = 1.08
STEP_NS = 0.001
RISE_NS = 0.1

spec = importlib.util.spec_from_file_location("sense_codes_post", Path(__file__).parent.parent / "benches/sense_codes_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def edge(time, at_ns):
    """A wordline that rises linearly through half supply at at_ns and falls 1 ns later."""
    rise = np.clip((time * 1e9 - at_ns) / RISE_NS + 0.5, 0, 1)
    fall = np.clip((time * 1e9 - at_ns - 1.0) / RISE_NS + 0.5, 0, 1)
    return SUPPLY * (rise - fall)


def waves_for(lag_near_ps, lag_far_ps, dummy=True):
    reads = sense_codes_reads()
    time = np.arange(0, CODES_FIRST_NS + (len(reads) + 1) * PERIOD_NS, STEP_NS) * 1e-9
    waves = {"time": time, "v(wl0)": np.zeros_like(time), "v(wl15)": np.zeros_like(time), "v(dwl)": np.zeros_like(time)}
    for index, (row, _) in enumerate(reads):
        opens = CODES_FIRST_NS + index * PERIOD_NS + 1.2
        waves[f"v(wl{row})"] += edge(time, opens)
        lag = lag_near_ps if row == 0 else lag_far_ps
        if dummy:
            waves["v(dwl)"] += edge(time, opens + lag * 1e-3)
    return waves


def test_lag_is_dummy_minus_row_at_half_supply():
    lags = post.dummy_lags(waves_for(12.0, -5.0), SUPPLY)
    assert len(lags) == len(sense_codes_reads()) - 1
    for row, lag in lags:
        assert lag == pytest.approx(12.0 if row == 0 else -5.0, abs=2)


def test_lag_follows_its_row_in_both_orders():
    lags = dict(post.dummy_lags(waves_for(-20.0, 30.0), SUPPLY))
    assert lags[0] == pytest.approx(-20.0, abs=2)
    assert lags[15] == pytest.approx(30.0, abs=2)


def test_missing_dummy_edge_fails():
    with pytest.raises(WaveformError):
        post.dummy_lags(waves_for(0.0, 0.0, dummy=False), SUPPLY)
