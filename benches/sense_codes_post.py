"""Delay and split at sense enable for each trim code, from the sense_codes slice bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twinport.benches import CODES_FIRST_NS, SLICE_FAR_ROW, SLICE_NEAR_ROW, sense_codes_reads  # noqa: E402
from twinport.pattern import PERIOD_NS  # noqa: E402
from twinport.waveform import WaveformError, crossing, load_wrdata, value_at  # noqa: E402

NAMES = ["v(clk)", "v(xrowdec.dummy_n)", "v(sae)", "v(dl)", "v(dlb)", "v(q)", "v(wl0)", "v(wl15)", "v(dwl)"]


def read_figures(waves, supply):
    """(row, code, delay_ps, split_mv) per read: dummy row gate to SAE, and the split at SAE.

    The split is signed by the stored bit, so a split that would read the
    wrong value is negative.
    """
    time = waves["time"]
    figures = []
    for index, (row, code) in enumerate(sense_codes_reads()):
        if index == 0:
            continue
        start = (CODES_FIRST_NS + index * PERIOD_NS) * 1e-9
        end = start + PERIOD_NS * 1e-9
        gate = crossing(time, waves["v(xrowdec.dummy_n)"], supply / 2, False, start, end)
        sense = crossing(time, waves["v(sae)"], supply / 2, True, start, end)
        split = value_at(time, waves["v(dl)"], sense) - value_at(time, waves["v(dlb)"], sense)
        sign = 1 if row == SLICE_FAR_ROW else -1
        figures.append((row, code, (sense - gate) * 1e12, 1e3 * sign * split))
    return figures


def dummy_lags(waves, supply):
    """(row, lag_ps) per read: the dummy wordline's far end against the read row, both rising through half supply.

    A positive lag means the dummy crosses after the row.
    """
    time = waves["time"]
    lags = []
    for index, (row, _) in enumerate(sense_codes_reads()):
        if index == 0:
            continue
        start = (CODES_FIRST_NS + index * PERIOD_NS) * 1e-9
        end = start + PERIOD_NS * 1e-9
        row_crossing = crossing(time, waves[f"v(wl{row})"], supply / 2, True, start, end)
        dummy_crossing = crossing(time, waves["v(dwl)"], supply / 2, True, start, end)
        lags.append((row, (dummy_crossing - row_crossing) * 1e12))
    return lags


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = load_wrdata(folder / "sense_codes.data", NAMES)
        supply = value_at(waves["time"], waves["v(clk)"], (CODES_FIRST_NS + PERIOD_NS / 4) * 1e-9)
        figures = read_figures(waves, supply)
        lags = dummy_lags(waves, supply)
    except WaveformError as error:
        print(f"sense_codes_post: {error}", file=sys.stderr)
        return 1
    delays, splits = {}, {}
    for row, code, delay, split in figures:
        print(f"row {row} code {code}: SAE {delay:.1f} ps after the dummy row gate, split {split:.1f} mV",
              file=sys.stderr)
        # the later SAE and the smaller split of the two rows stand for the code
        delays[code] = max(delays.get(code, delay), delay)
        splits[code] = min(splits.get(code, split), split)
    steps = [delays[code] - delays[code - 1] for code in range(1, 8)]
    for code in range(8):
        print(f"delay_code{code}_ps = {delays[code]:.1f}")
        print(f"split_code{code}_mv = {splits[code]:.1f}")
    print(f"code0_split_mv = {max(split for _, code, _, split in figures if code == 0):.1f}")
    print(f"step_least_ps = {min(steps):.1f}")
    print(f"step_most_ps = {max(steps):.1f}")
    for row in (SLICE_NEAR_ROW, SLICE_FAR_ROW):
        print(f"dummy_after_row{row}_ps = {min(lag for read_row, lag in lags if read_row == row):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
