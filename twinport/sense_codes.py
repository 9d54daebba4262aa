"""Delay and split at sense enable against the trim code, from the reads of the read path slice."""

from dataclasses import dataclass

import numpy as np

from .benches import CODES_FIRST_NS, SLICE_FAR_ROW, sense_codes_reads
from .pattern import PERIOD_NS
from .trim import CODES
from .waveform import WaveformError, crossing, value_at

# waves of the slice, by label: port a's dummy row gate, SAE, dataline pair, the read column's
# bitlines, the two read rows' wordlines, the dummy wordline's far end, and port b's wordline on
# the far row
LABELS = ("gate", "sae", "dl", "dlb", "bl", "blb", "wl0", "wl15", "dwl", "wl_b15")

# port b's wordline must open with port a's row, or the read is not the worst read
OTHER_PORT_LAG_S = 30e-12


@dataclass
class SliceRead:
    row: int
    code: int
    gate_s: float
    sense_s: float
    split_v: float
    dummy_lag_s: float
    bitline_split_v: float

    @property
    def delay_s(self):
        return self.sense_s - self.gate_s


def read_window(index):
    start = (CODES_FIRST_NS + index * PERIOD_NS) * 1e-9
    return start, start + PERIOD_NS * 1e-9


def slice_reads(waves, stored, supply):
    """Each measured read of the slice, the first (settling) read left out.

    stored maps a row to the bit that its read column holds, and signs the
    split so that one that would read the wrong value is negative. Port B's
    wordline on the far row must cross half supply within OTHER_PORT_LAG_S of
    the read row's.
    """
    time = waves["time"]
    half = supply / 2
    reads = []
    for index, (row, code) in enumerate(sense_codes_reads()):
        if index == 0:
            continue
        start, end = read_window(index)
        gate = crossing(time, waves["gate"], half, False, start, end)
        sense = crossing(time, waves["sae"], half, True, gate, end)
        split = value_at(time, waves["dl"], sense) - value_at(time, waves["dlb"], sense)
        bitline_split = value_at(time, waves["bl"], sense) - value_at(time, waves["blb"], sense)
        row_rise = crossing(time, waves[f"wl{row}"], half, True, start, end)
        other_rise = crossing(time, waves["wl_b15"], half, True, start, end)
        if abs(other_rise - row_rise) > OTHER_PORT_LAG_S:
            raise WaveformError(f"port b's wordline crosses half supply {(other_rise - row_rise) * 1e12:.1f} ps after "
                                f"port a's in the read at {start * 1e9:g} ns")
        dummy_rise = crossing(time, waves["dwl"], half, True, start, end)
        sign = 1 if stored[row] else -1
        reads.append(SliceRead(row, code, gate, sense, sign * split, dummy_rise - row_rise, sign * bitline_split))
    return reads


def code_figures(reads):
    """{code: (delay, split)}: the later SAE and the smaller split of a code's reads, in s and V."""
    figures = {}
    for read in reads:
        delay, split = figures.get(read.code, (read.delay_s, read.split_v))
        figures[read.code] = (max(delay, read.delay_s), min(split, read.split_v))
    if sorted(figures) != list(range(CODES)):
        raise WaveformError(f"the slice read codes {sorted(figures)}, not 0 to {CODES - 1}")
    return figures


def steps(figures):
    """Delay steps from each code to the next, in s."""
    return np.diff([figures[code][0] for code in range(CODES)])


def far_reads(reads):
    """{code: read} of the far row, where port b's wordline is up on the same row."""
    found = {read.code: read for read in reads if read.row == SLICE_FAR_ROW}
    if sorted(found) != list(range(CODES)):
        raise WaveformError(f"the slice read the far row at codes {sorted(found)}, not 0 to {CODES - 1}")
    return found
