import numpy as np
import pytest

from twinport.paused import PausedRun
from twinport.waveform import WaveformError, load_wrdata

DECK = """paused: an RC charged by a step, for the paused-run tests
vin in 0 pwl(0 0 0.1n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n 0 10p
.end
"""


def test_segments_resume_the_same_transient(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK)
    with PausedRun(tmp_path, "rc", "v(out)") as run:
        first = load_wrdata(run.segment(1.0, "rc.data"), ["v(out)"])
        second = load_wrdata(run.segment(3.0, "rc.data"), ["v(out)"])
    assert first["time"][-1] == pytest.approx(1e-9, abs=20e-12)
    assert second["time"][-1] == pytest.approx(3e-9, abs=20e-12)
    # the second segment carries on from the first: the RC has charged on, not started again
    assert second["time"][0] == pytest.approx(0.0)
    assert second["v(out)"][-1] > first["v(out)"][-1]
    assert second["v(out)"][-1] == pytest.approx(1 - np.exp(-2.95), abs=0.02)
    assert (tmp_path / "rc.log").exists()


def test_a_deck_that_ngspice_cannot_run_fails(tmp_path):
    # ngspice -p stays up after a deck it cannot read, so the failure is the missing data file
    (tmp_path / "bad.sp").write_text("bad: an instance of a subcircuit that is not there\nx1 a b nothere\n.end\n")
    with pytest.raises((RuntimeError, WaveformError)):
        with PausedRun(tmp_path, "bad", "v(a)") as run:
            run.segment(1.0, "bad.data")
            load_wrdata(tmp_path / "bad.data", ["v(a)"])
