import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from twinport.snm import butterfly_lobes, check_sweep, read_columns, read_snm

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.2
SWEEP = np.linspace(0.0, SUPPLY, 1201)


def inverter(inputs, start, stop):
    """Output at the rail up to start, falling linearly to 0 at stop."""
    return np.interp(inputs, [0.0, start, stop, SUPPLY], [SUPPLY, SUPPLY, 0.0, 0.0])


def brute_force_lobes(q_forced, qb_read, qb_forced, q_read):
    """Largest squares by placing the lower-left corner on one curve and growing the side."""

    def lobe(outer_in, outer_out, inner_in, inner_out):
        # corner on the inner curve x = inner(y), far corner under y = outer(x) and inside its sweep
        best = -np.inf
        for corner_y, corner_x in zip(inner_in, inner_out):
            low, high = -SUPPLY, outer_in[-1] - corner_x
            for _ in range(40):
                side = 0.5 * (low + high)
                if corner_y + side <= np.interp(corner_x + side, outer_in, outer_out):
                    low = side
                else:
                    high = side
            best = max(best, low)
        return best

    first = lobe(q_forced, qb_read, qb_forced, q_read)
    # the second lobe is the first one of the mirrored butterfly
    second = lobe(qb_forced, q_read, q_forced, qb_read)
    return first, second


def write_wrdata(path, forced_name, read_name, forced, read):
    lines = [f" v-sweep        {forced_name}    {read_name}"]
    lines += [f" {x:.7e}  {x:.7e}  {y:.7e}" for x, y in zip(forced, read)]
    path.write_text("\n".join(lines) + "\n")


def write_both_sweeps(folder, qb_read, q_read, sweep=SWEEP):
    write_wrdata(folder / "read_q_forced.txt", "v(xcell.q)", "v(xcell.qb)", sweep, qb_read)
    write_wrdata(folder / "read_qb_forced.txt", "v(xcell.qb)", "v(xcell.q)", sweep, q_read)


def run_post(folder, supply=str(SUPPLY)):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "snm_post.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


# known answers

def test_symmetric_inverters_give_the_start_of_the_slope():
    # both inverters stay at the rail up to 0.5 V, so each lobe holds [0, 0.5] x [0.7, 1.2]
    curve = inverter(SWEEP, 0.5, 0.7)
    first, second = butterfly_lobes(SWEEP, curve, SWEEP, curve)
    assert first == pytest.approx(0.5, abs=1e-9)
    assert second == pytest.approx(0.5, abs=1e-9)


def test_unequal_lobes_worked_by_hand():
    # qb = f(q) falls from 0.4 to 0.6 V, q = g(qb) from 0.5 to 0.7 V, both with a gain of 6.
    # q = 0 lobe: the diagonal y = x + 0.7 meets f at x = 2.9 / 7 and g at its knee x = 0.
    # q = 1 lobe: the diagonal y = x - 0.6 meets f at its knee x = 0.6 and g at x = 7.8 / 7.
    qb_read = inverter(SWEEP, 0.4, 0.6)
    q_read = inverter(SWEEP, 0.5, 0.7)
    first, second = butterfly_lobes(SWEEP, qb_read, SWEEP, q_read)
    assert first == pytest.approx(2.9 / 7, abs=1e-9)
    assert second == pytest.approx(3.6 / 7, abs=1e-9)
    assert read_snm(SWEEP, qb_read, SWEEP, q_read) == pytest.approx(2.9 / 7, abs=1e-9)


def test_smaller_lobe_is_picked_on_either_side():
    low_threshold = inverter(SWEEP, 0.4, 0.6)
    high_threshold = inverter(SWEEP, 0.5, 0.7)
    first, second = butterfly_lobes(SWEEP, high_threshold, SWEEP, low_threshold)
    assert first == pytest.approx(3.6 / 7, abs=1e-9)
    assert second == pytest.approx(2.9 / 7, abs=1e-9)
    assert read_snm(SWEEP, high_threshold, SWEEP, low_threshold) == pytest.approx(2.9 / 7, abs=1e-9)


def test_skewed_step_inverters():
    # near-ideal inverters switching at 0.3 and 0.8 V leave lobes of min(0.3, 0.4) and min(0.9, 0.8)
    steep = np.linspace(0.0, SUPPLY, 12001)
    qb_read = inverter(steep, 0.3, 0.3001)
    q_read = inverter(steep, 0.8, 0.8001)
    first, second = butterfly_lobes(steep, qb_read, steep, q_read)
    assert first == pytest.approx(0.3, abs=2e-4)
    assert second == pytest.approx(0.8, abs=2e-4)


def test_smooth_curves_agree_with_brute_force():
    # the low levels sit above ground, as in a read with both wordlines high
    qb_read = 0.15 + 1.05 / (1 + np.exp((SWEEP - 0.55) / 0.05))
    q_read = 0.12 + 1.08 / (1 + np.exp((SWEEP - 0.65) / 0.04))
    lobes = butterfly_lobes(SWEEP, qb_read, SWEEP, q_read)
    assert lobes[0] != pytest.approx(lobes[1], abs=0.02)
    assert lobes == pytest.approx(brute_force_lobes(SWEEP, qb_read, SWEEP, q_read), abs=1e-3)


def test_closed_lobe_gives_zero():
    # a weak inverter that never pulls below 0.6 V leaves only the q = 0 state
    qb_read = SUPPLY - 0.5 * SWEEP
    q_read = inverter(SWEEP, 0.5, 0.7)
    first, second = butterfly_lobes(SWEEP, qb_read, SWEEP, q_read)
    assert first > 0.3
    assert second == pytest.approx(0.0, abs=1e-9)
    assert read_snm(SWEEP, qb_read, SWEEP, q_read) == pytest.approx(0.0, abs=1e-9)


# bench output

def test_post_prints_the_smaller_lobe_in_millivolts(tmp_path):
    write_wrdata(tmp_path / "read_q_forced.txt", "v(xcell.q)", "v(xcell.qb)", SWEEP, inverter(SWEEP, 0.4, 0.6))
    write_wrdata(tmp_path / "read_qb_forced.txt", "v(xcell.qb)", "v(xcell.q)", SWEEP, inverter(SWEEP, 0.5, 0.7))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(2900 / 7, abs=0.01)


def test_post_fails_on_a_missing_sweep(tmp_path):
    write_wrdata(tmp_path / "read_q_forced.txt", "v(xcell.q)", "v(xcell.qb)", SWEEP, inverter(SWEEP, 0.5, 0.7))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_post_fails_on_a_garbled_sweep(tmp_path):
    write_wrdata(tmp_path / "read_q_forced.txt", "v(xcell.q)", "v(xcell.qb)", SWEEP, inverter(SWEEP, 0.5, 0.7))
    write_wrdata(tmp_path / "read_qb_forced.txt", "v(xcell.qb)", "v(xcell.q)", SWEEP, inverter(SWEEP, 0.5, 0.7))
    text = (tmp_path / "read_qb_forced.txt").read_text().splitlines()
    text[300] = text[300].replace("e-01", "e-0l")
    (tmp_path / "read_qb_forced.txt").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_post_fails_without_the_supply(tmp_path):
    write_both_sweeps(tmp_path, inverter(SWEEP, 0.4, 0.6), inverter(SWEEP, 0.5, 0.7))
    for supply in (None, "", "1.2 V"):
        result = run_post(tmp_path, supply)
        assert result.returncode != 0
        assert "snm_mv" not in result.stdout


def test_post_fails_on_a_sweep_short_of_the_supply(tmp_path):
    write_both_sweeps(tmp_path, inverter(SWEEP, 0.4, 0.6), inverter(SWEEP, 0.5, 0.7))
    assert run_post(tmp_path, "1.2").returncode == 0
    for supply in ("1.08", "1.32"):
        result = run_post(tmp_path, supply)
        assert result.returncode != 0
        assert "sweep runs from" in result.stderr


def test_post_fails_on_a_truncated_sweep(tmp_path):
    write_both_sweeps(tmp_path, inverter(SWEEP, 0.4, 0.6), inverter(SWEEP, 0.5, 0.7))
    lines = (tmp_path / "read_qb_forced.txt").read_text().splitlines()
    (tmp_path / "read_qb_forced.txt").write_text("\n".join(lines[:900]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_post_fails_on_the_first_sweep_written_twice(tmp_path):
    # a second sweep that failed leaves the first plot, which wrdata writes under swapped names
    qb_read = inverter(SWEEP, 0.4, 0.6)
    write_wrdata(tmp_path / "read_q_forced.txt", "v(xcell.q)", "v(xcell.qb)", SWEEP, qb_read)
    lines = [" v-sweep        v(xcell.qb)    v(xcell.q)"]
    lines += [f" {x:.7e}  {y:.7e}  {x:.7e}" for x, y in zip(SWEEP, qb_read)]
    (tmp_path / "read_qb_forced.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "off its sweep" in result.stderr


def test_ngspice_wrdata_layout():
    # three rows as ngspice writes them with wr_singlescale and wr_vecnames
    path = ROOT / "tests" / "cases" / "snm_wrdata_format.txt"
    q, qb = read_columns(path, ["v(xcell.q)", "v(xcell.qb)"])
    assert q == pytest.approx([1.6466168e-07, 0.6, 1.2])
    assert qb == pytest.approx([1.2000002, 0.56579523, 0.16272333])


# bad input

def test_rising_transfer_curve_is_refused():
    qb_read = inverter(SWEEP, 0.5, 0.7)
    qb_read[800:820] += 0.01
    with pytest.raises(ValueError, match="monotonic"):
        read_snm(SWEEP, qb_read, SWEEP, inverter(SWEEP, 0.5, 0.7))


def test_solver_noise_is_tolerated():
    qb_read = inverter(SWEEP, 0.5, 0.7)
    qb_read[800] += 1e-5
    assert read_snm(SWEEP, qb_read, SWEEP, inverter(SWEEP, 0.5, 0.7)) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("forced, read", [
    (SWEEP[:-1], inverter(SWEEP, 0.5, 0.7)),
    (SWEEP[::-1], inverter(SWEEP, 0.5, 0.7)),
    (SWEEP[:1], inverter(SWEEP[:1], 0.5, 0.7)),
    (SWEEP, np.where(SWEEP > 0.9, np.nan, inverter(SWEEP, 0.5, 0.7))),
])
def test_malformed_curve_is_refused(forced, read):
    with pytest.raises(ValueError):
        read_snm(forced, read, SWEEP, inverter(SWEEP, 0.5, 0.7))


def test_sweep_that_tracks_its_source_is_accepted():
    check_sweep(SWEEP, SWEEP + 2e-7, SUPPLY)


@pytest.mark.parametrize("sweep, forced, supply", [
    (SWEEP, SWEEP + 2e-3, SUPPLY),
    (SWEEP, SWEEP[::-1], SUPPLY),
    (SWEEP, SWEEP, 1.08),
    (SWEEP, SWEEP, 2 * SUPPLY),
    (SWEEP[:900], SWEEP[:900], SUPPLY),
    (SWEEP + 0.01, SWEEP + 0.01, SUPPLY),
    (SWEEP, SWEEP[:-1], SUPPLY),
    (SWEEP, np.where(SWEEP > 0.9, np.nan, SWEEP), SUPPLY),
    (SWEEP, SWEEP, 0.0),
])
def test_sweep_off_its_source_or_range_is_refused(sweep, forced, supply):
    with pytest.raises(ValueError):
        check_sweep(sweep, forced, supply)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.txt", ["v(xcell.q)"])


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(xcell.q) v(xcell.qb)\n 0 0 1.2\n",
    " v-sweep v(xcell.q) v(xcell.qb)\n 0 0 1.2\n 0.1 0.1\n 0.2 0.2 1.1\n",
    " v-sweep v(xcell.q) v(xcell.qb)\n 0 0 1.2\n 0.1 0.1 x\n 0.2 0.2 1.1\n",
    " v-sweep v(xcell.q) v(xcell.qb)\n 0 0 1.2\n 0.1 0.1 nan\n 0.2 0.2 1.1\n",
    " v-sweep v(xcell.q) v(q)\n 0 0 1.2\n 0.1 0.1 1.2\n 0.2 0.2 1.1\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_columns(path, ["v(xcell.q)", "v(xcell.qb)"])
