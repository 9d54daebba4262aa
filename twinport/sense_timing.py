"""Read and write timing of a whole-macro run: the wordline-to-precharge gap and the SAE pulses."""

import numpy as np

from .pattern import PERIOD_NS, ROWS
from .waveform import WaveformError, crossing

# the pass gates are off below a tenth of the supply, and the precharge pmos starts to
# conduct once its gate has fallen a tenth of the supply
WORDLINE_SHUT = 0.1
PRECHARGE_ON = 0.9


def timing_nodes():
    """Nodes that the gap and pulse checks read: every wordline, both precharge gates, both SAE nets."""
    names = [f"xmacro.wl_{port}{row}" for port in "ab" for row in range(ROWS)]
    return names + [f"xmacro.pre_n_{port}" for port in "ab"] + [f"xmacro.sae_{port}" for port in "ab"]


# whole-macro benches whose decks also write the timing nodes after the pins
TIMED_BENCHES = ("function", "iref_ramp")


def bench_nodes(bench):
    """Nodes that a whole-macro bench's deck writes after the pins."""
    return timing_nodes() if bench in TIMED_BENCHES else []


def accesses(pattern):
    """(port, edge_ns, access) for every access of the pattern."""
    found = []
    for edge, access_a, access_b in pattern.cycles:
        for port, access in (("a", access_a), ("b", access_b)):
            if access is not None:
                found.append((port, edge, access))
    return found


def wordline_precharge_gaps(waves, pattern, supply):
    """Time from the accessed wordline being shut to its port's precharge turning on, per access.

    waves holds time, wl_<port><row> and pre_n_<port>. Each entry is
    (port, edge_ns, kind, gap_ps); a negative gap means precharge began while
    the row was still open.
    """
    time = waves["time"]
    gaps = []
    for port, edge, access in accesses(pattern):
        start, end = edge * 1e-9, (edge + PERIOD_NS) * 1e-9
        wordline = waves[f"wl_{port}{access.row}"]
        opened = crossing(time, wordline, supply / 2, True, start, end)
        shut = crossing(time, wordline, WORDLINE_SHUT * supply, False, opened, end)
        precharge = crossing(time, waves[f"pre_n_{port}"], PRECHARGE_ON * supply, False, opened, end)
        gaps.append((port, edge, access.kind, (precharge - shut) * 1e12))
    return gaps


def sae_pulse_errors(waves, pattern, supply):
    """Cycles in which a port's SAE did not rise exactly once on a read, or rose on any other cycle.

    waves holds time and sae_<port>. Each error is (port, edge_ns, kind, rises),
    with kind "idle" for a cycle without an access.
    """
    time = waves["time"]
    errors = []
    for edge, access_a, access_b in pattern.cycles:
        inside = (time >= edge * 1e-9) & (time < (edge + PERIOD_NS) * 1e-9)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"no samples in the cycle at {edge:g} ns")
        for port, access in (("a", access_a), ("b", access_b)):
            high = waves[f"sae_{port}"][inside] > supply / 2
            rises = int(np.count_nonzero(high[1:] & ~high[:-1]))
            kind = "idle" if access is None else access.kind
            if rises != (1 if kind == "read" else 0):
                errors.append((port, edge, kind, rises))
    return errors
