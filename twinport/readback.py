"""Words read back on the Q pins and the wake state at the clock edges, judged against a pattern."""

from .pattern import BITS, column
from .waveform import WaveformError, load_wrdata, value_at

SAMPLE_AFTER_NS = 9.0

# a bit is right only within this share of the supply from its rail
RAIL_SHARE = 0.2


def pin_names():
    """Nodes that a whole-macro deck writes for its read-back: supply, Q pins, internal reset, clamp."""
    return ["vdd"] + [f"q{port}{bit}" for port in "ab" for bit in range(BITS)] + ["xmacro.rst_n_int", "xmacro.clamp"]


def load_pins(path, extra=()):
    """The pin_names() columns of a whole-macro deck's wrdata file, then the extra nodes it wrote."""
    names = pin_names() + list(extra)
    data = load_wrdata(path, [f"v({name})" for name in names])
    return {"time": data["time"]} | {name.removeprefix("xmacro."): data[f"v({name})"] for name in names}


def misses(waves, reads, supply, sample_after_ns=SAMPLE_AFTER_NS):
    """Bits of the judged reads that do not sit at their rail just before the next edge.

    waves holds the time column and q<port><bit> for both ports. Each miss is
    (read, bit, expected, level).
    """
    if supply <= 0:
        raise WaveformError(f"supply of {supply} V")
    found = []
    for access in reads:
        name = f"q{access.port}"
        for bit in range(BITS):
            if f"{name}{bit}" not in waves:
                raise WaveformError(f"no waveform {name}{bit}")
            level = value_at(waves["time"], waves[f"{name}{bit}"], (access.edge_ns + sample_after_ns) * 1e-9)
            expected = (access.value >> bit) & 1
            if abs(level - expected * supply) > RAIL_SHARE * supply:
                found.append((access, bit, expected, level))
    return found


def check_awake(waves, edges_ns, supply):
    """Fails if the port reset or the wordline clamps are still active at any of the edges."""
    for edge in edges_ns:
        when = edge * 1e-9
        reset = value_at(waves["time"], waves["rst_n_int"], when)
        clamp = value_at(waves["time"], waves["clamp"], when)
        if reset < (1 - RAIL_SHARE) * supply:
            raise WaveformError(f"port reset still active at the {edge:g} ns edge ({reset:.3f} V)")
        if clamp > RAIL_SHARE * supply:
            raise WaveformError(f"wordline clamps still active at the {edge:g} ns edge ({clamp:.3f} V)")


def flipped_cells(waves, content, supply, when_s):
    """Cells whose q node is off the rail of the bit they hold, at one time.

    waves holds q of each cell under the name "r<row>c<column>", and content
    maps (row, word) to the stored word. Returns the (row, column) of each.
    """
    found = []
    for (row, word), value in sorted(content.items()):
        for bit in range(BITS):
            name = f"r{row}c{column(bit, word)}"
            if name not in waves:
                raise WaveformError(f"no waveform for cell {name}")
            level = value_at(waves["time"], waves[name], when_s)
            if abs(level - ((value >> bit) & 1) * supply) > RAIL_SHARE * supply:
                found.append((row, column(bit, word)))
    return found


def peak(waves, names, after_s, before_s):
    """Highest level that any of the named waveforms reaches inside the window."""
    time = waves["time"]
    inside = (time >= after_s) & (time <= before_s)
    if not inside.any():
        raise WaveformError(f"no samples between {after_s:g} and {before_s:g}")
    levels = []
    for name in names:
        if name not in waves:
            raise WaveformError(f"no waveform {name}")
        levels.append(waves[name][inside].max())
    return float(max(levels))
