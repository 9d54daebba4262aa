"""Wake figures of the leakage bench: the highest wordline, and the cells that lost their bit."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twinport.benches import leakage_pattern  # noqa: E402
from twinport.pattern import COLUMNS, ROWS  # noqa: E402
from twinport.readback import check_awake, flipped_cells, peak  # noqa: E402
from twinport.waveform import WaveformError, load_wrdata, value_at  # noqa: E402


def main():
    pattern = leakage_pattern()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wordlines = [f"wl_{port}{row}" for port in "ab" for row in range(ROWS)]
    cells = [f"r{row}c{column}" for row in range(ROWS) for column in range(COLUMNS)]
    names = ["vdd", "rst_n_int", "clamp"] + wordlines
    vectors = [f"v({name})" if name == "vdd" else f"v(xmacro.{name})" for name in names]
    vectors += [f"v(xmacro.xarray.x{cell}_q)" for cell in cells]
    try:
        data = load_wrdata(folder / "leakage.data", vectors)
        waves = {"time": data["time"]}
        waves |= {name: data[vector] for name, vector in zip(names + cells, vectors)}
        supply = value_at(waves["time"], waves["vdd"], 1e-9)
        wake = pattern.sleep_windows[0][1] * 1e-9
        end = pattern.stop_ns * 1e-9
        check_awake(waves, [pattern.stop_ns], supply)
        highest = peak(waves, wordlines, wake, end)
        flipped = flipped_cells(waves, pattern.initial, supply, end)
    except WaveformError as error:
        print(f"leakage_post: {error}", file=sys.stderr)
        return 1

    for row, column in flipped:
        print(f"flipped: row {row} column {column}", file=sys.stderr)
    print(f"wake_wordline_mv = {1e3 * highest:.2f}")
    print(f"wake_flipped_bits = {len(flipped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
