import numpy as np
import pytest

from twinport.pattern import PERIOD_NS, Pattern, read, write
from twinport.sense_timing import sae_pulse_errors, wordline_precharge_gaps
from twinport.waveform import WaveformError

SUPPLY = 1.2
STEP_NS = 0.005


def pattern():
    p = Pattern({(2, 0): 0x3, (5, 1): 0xC}, start_ns=10.0)
    p.cycle(read(2, 0), write(5, 1, 0x6))
    p.cycle(None, read(5, 1))
    return p


def pulse(time, begin_ns, end_ns):
    return np.where((time >= begin_ns * 1e-9) & (time < end_ns * 1e-9), SUPPLY, 0.0)


def waves_for(p, wordline_shut_ns=1.0, precharge_on_ns=1.1, sae_times=None):
    """Each access opens its row 0.3 ns after the edge; precharge is off from the edge."""
    time = np.arange(0, p.stop_ns + 1, STEP_NS) * 1e-9
    waves = {"time": time}
    for port in "ab":
        for row in range(16):
            waves[f"wl_{port}{row}"] = np.zeros_like(time)
        waves[f"pre_n_{port}"] = np.zeros_like(time)
        waves[f"sae_{port}"] = np.zeros_like(time)
    for edge, access_a, access_b in p.cycles:
        for port, access in (("a", access_a), ("b", access_b)):
            if access is None:
                continue
            waves[f"wl_{port}{access.row}"] += pulse(time, edge + 0.3, edge + wordline_shut_ns)
            waves[f"pre_n_{port}"] += pulse(time, edge + 0.1, edge + precharge_on_ns)
    for port, begin, end in sae_times or []:
        waves[f"sae_{port}"] += pulse(time, begin, end)
    return waves


def test_gap_is_time_from_wordline_shut_to_precharge_on():
    p = pattern()
    gaps = wordline_precharge_gaps(waves_for(p), p, SUPPLY)
    assert len(gaps) == 3
    for _, _, _, gap in gaps:
        assert gap == pytest.approx(100, abs=2 * STEP_NS * 1e3)


def test_precharge_before_the_wordline_is_shut_gives_a_negative_gap():
    p = pattern()
    gaps = wordline_precharge_gaps(waves_for(p, wordline_shut_ns=1.2, precharge_on_ns=1.0), p, SUPPLY)
    assert max(gap for _, _, _, gap in gaps) == pytest.approx(-200, abs=2 * STEP_NS * 1e3)


def test_a_row_that_never_opens_fails():
    p = pattern()
    waves = waves_for(p)
    waves["wl_a2"][:] = 0
    with pytest.raises(WaveformError):
        wordline_precharge_gaps(waves, p, SUPPLY)


def latched_sae(p):
    """SAE set once in each read cycle and held until just after the next edge."""
    found = []
    for edge, access_a, access_b in p.cycles:
        for port, access in (("a", access_a), ("b", access_b)):
            if access is not None and access.kind == "read":
                found.append((port, edge + 0.6, edge + PERIOD_NS + 0.2))
    return found


def test_one_latched_sae_a_read_is_no_error():
    p = pattern()
    assert sae_pulse_errors(waves_for(p, sae_times=latched_sae(p)), p, SUPPLY) == []


def test_a_second_sae_in_a_read_is_an_error():
    p = pattern()
    times = latched_sae(p)
    # port a fires at its read, clears and fires again at the falling clock
    times[0] = ("a", 10.6, 11.0)
    times.append(("a", 15.0, 20.2))
    errors = sae_pulse_errors(waves_for(p, sae_times=times), p, SUPPLY)
    assert errors == [("a", 10.0, "read", 2)]


def test_sae_on_a_write_or_an_idle_cycle_is_an_error():
    p = pattern()
    times = latched_sae(p) + [("b", 10.6, 10.9), ("a", 20.6, 20.9)]
    errors = sae_pulse_errors(waves_for(p, sae_times=times), p, SUPPLY)
    assert sorted(errors) == [("a", 20.0, "idle", 1), ("b", 10.0, "write", 1)]


def test_a_read_without_sae_is_an_error():
    p = pattern()
    errors = sae_pulse_errors(waves_for(p), p, SUPPLY)
    assert sorted(errors) == [("a", 10.0, "read", 0), ("b", 20.0, "read", 0)]
