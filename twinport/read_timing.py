"""Clock to Q and the split at the sense amplifier inputs of judged reads, and the row order that they need."""

from .pattern import BITS, ROWS
from .waveform import WaveformError, crossing, value_at

WINDOW_NS = 10.0


def wave(waves, name):
    if name not in waves:
        raise WaveformError(f"no waveform {name}")
    return waves[name]


def read_timing(waves, reads, supply, window_ns=WINDOW_NS):
    """Slowest clock to Q of the bits that move, and the lowest split on each bitline at SAE.

    waves holds time, clk<port>, sae_<port>, q<port><bit>, dl_<port><bit> and
    dlb_<port><bit>. A bit moves when its Q pin sits on the other side of half
    the supply at the clock edge, so the access time does not depend on the
    read before.
    """
    access_times = []
    for access, clock, _ in sense_times(waves, reads, supply, window_ns):
        end = clock + window_ns * 1e-9
        for bit in range(BITS):
            stored = (access.value >> bit) & 1
            q = wave(waves, f"q{access.port}{bit}")
            if (value_at(waves["time"], q, clock) > supply / 2) != bool(stored):
                access_times.append(crossing(waves["time"], q, supply / 2, bool(stored), clock, end) - clock)
    if not access_times:
        raise WaveformError("no judged read moved Q, so no access time was taken")
    return max(access_times), sae_splits(waves, reads, supply, window_ns)


def sense_times(waves, reads, supply, window_ns=WINDOW_NS):
    """(read, clock edge, SAE) of each read, both at half supply, in s."""
    if supply <= 0:
        raise WaveformError(f"supply of {supply} V")
    time = wave(waves, "time")
    half = supply / 2
    found = []
    for access in reads:
        edge = access.edge_ns * 1e-9
        end = edge + window_ns * 1e-9
        clock = crossing(time, wave(waves, f"clk{access.port}"), half, True, edge - 1e-9, end)
        sense = crossing(time, wave(waves, f"sae_{access.port}"), half, True, clock, end)
        found.append((access, clock, sense))
    return found


def sae_splits(waves, reads, supply, window_ns=WINDOW_NS):
    """Lowest split at the sense amplifier inputs at SAE on each bitline, keyed bl_<port> and blb_<port>.

    Each bit's split is keyed by the line that discharges, and counts as
    positive when it has the right sign.
    """
    time = wave(waves, "time")
    splits = {}
    for access, _, sense in sense_times(waves, reads, supply, window_ns):
        port = access.port
        for bit in range(BITS):
            stored = (access.value >> bit) & 1
            dl = value_at(time, wave(waves, f"dl_{port}{bit}"), sense)
            dlb = value_at(time, wave(waves, f"dlb_{port}{bit}"), sense)
            # a stored 1 discharges the bar line
            line = f"blb_{port}" if stored else f"bl_{port}"
            split = dl - dlb if stored else dlb - dl
            splits[line] = min(splits.get(line, float("inf")), split)
    return splits


def stale_rows(pattern, reads, reset_row=0):
    """Judged reads whose port did not come from a row that differs in every address bit.

    A wordline enable that still opens the old row shows only when the old row
    is far from the new one in the decoder, so each judged read must follow an
    access of its port to the complement row. The row register holds reset_row
    until the first access.
    """
    last_row = {"a": reset_row, "b": reset_row}
    previous = {}
    for edge, access_a, access_b in pattern.cycles:
        for port, access in (("a", access_a), ("b", access_b)):
            if access is not None:
                previous[(port, edge)] = last_row[port]
                last_row[port] = access.row
    complement = ROWS - 1
    stale = []
    for access in reads:
        if (access.port, access.edge_ns) not in previous:
            raise ValueError(f"read of port {access.port} at {access.edge_ns:g} ns is not in the pattern")
        if previous[(access.port, access.edge_ns)] ^ access.row != complement:
            stale.append(access)
    return stale
