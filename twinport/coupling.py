"""Port B writing the inverse into port A's read column on another row, swept across port A's sensing window."""

import sys

from .pattern import BITS, PERIOD_NS, ROWS, Pattern, column, read, write
from .read_timing import wave
from .readback import RAIL_SHARE, SAMPLE_AFTER_NS
from .waveform import WaveformError, crossing, value_at

WORST_ROW, WORST_WORD = 15, 3
OTHER_ROW = WORST_ROW ^ (ROWS - 1)
PATTERN = 0x5
CODES = (1, 2)

# port B's bitline fall is placed a quarter of port A's window before its precharge release,
# at a quarter, half and three quarters of the window, and a quarter after its SAE. SAE came
# up to 24 ps early in the sweep at ss, so no point sits at the window's edges
STEPS = (-1, 1, 2, 3, 5)


def content(initial):
    """The macro's initial words with opposite words in word 3 of rows 15 and 0, and the pattern word elsewhere in it."""
    words = dict(initial)
    for row in range(ROWS):
        words[(row, WORST_WORD)] = PATTERN
    words[(OTHER_ROW, WORST_WORD)] = PATTERN ^ 0xF
    return words


def written_rows(count):
    return [row for row in range(ROWS) if row not in (WORST_ROW, OTHER_ROW)][:count]


def coupled_cycles(pattern, delays, rows):
    """Port A reads word 3 of rows 15 and 0 in turn while port B writes the inverse into word 3 of a row of each delay."""
    coupled = []
    for delay, row in zip(delays, rows):
        for accessed in (WORST_ROW, OTHER_ROW):
            inverse = pattern.words[(accessed, WORST_WORD)] ^ 0xF
            pattern.cycle(read(accessed, WORST_WORD), write(row, WORST_WORD, inverse), delay_b=delay)
            coupled.append((delay, pattern.reads[-1]))
    return coupled


def coupling_pattern(initial, delays_by_code, start_ns):
    """The sweep at each code in turn after one read that settles both ports.

    Rows 15 and 0 hold opposite words, so each of port A's reads follows one
    of the other value and every bit is judged both ways at every delay.
    Each delay has a row of its own, which every write of port B flips; the
    settling write takes one more row.
    """
    for code, delays in delays_by_code.items():
        if len(set(delays)) != len(delays) or len(delays) > ROWS - 3:
            raise ValueError(f"coupling delays {delays} at code {code} must be distinct and at most {ROWS - 3}")
    count = max(len(delays) for delays in delays_by_code.values())
    rows = written_rows(count + 1)
    settle, rows = rows[-1], rows[:-1]
    codes = list(delays_by_code)
    pattern = Pattern(content(initial), trim=codes[0], start_ns=start_ns)
    pattern.cycle(read(OTHER_ROW, WORST_WORD), write(settle, WORST_WORD, PATTERN ^ 0xF))

    coupled = []
    for code in codes:
        if code != pattern.trim:
            pattern.set_trim(code)
        coupled += coupled_cycles(pattern, delays_by_code[code], rows)
    return pattern, coupled


def window_pattern(initial, start_ns):
    """One read at each code beside an undelayed write of the same word, after one read that settles both ports.

    Precharge release and SAE do not depend on the row, so row 15 is read at
    the first code and row 0 at the second, each after the other row.
    """
    rows = written_rows(2)
    pattern = Pattern(content(initial), trim=CODES[0], start_ns=start_ns)
    pattern.cycle(read(OTHER_ROW, WORST_WORD), write(rows[1], WORST_WORD, PATTERN ^ 0xF))
    coupled = []
    for code, accessed in zip(CODES, (WORST_ROW, OTHER_ROW)):
        if code != pattern.trim:
            pattern.set_trim(code)
        inverse = pattern.words[(accessed, WORST_WORD)] ^ 0xF
        pattern.cycle(read(accessed, WORST_WORD), write(rows[0], WORST_WORD, inverse))
        coupled.append((0.0, pattern.reads[-1]))
    return pattern, coupled


def port_a_window(waves, edge_ns, supply):
    """Port A's clock edge, precharge release and SAE, each at half supply, in s."""
    time = wave(waves, "time")
    half = supply / 2
    edge = edge_ns * 1e-9
    end = edge + PERIOD_NS / 2 * 1e-9
    clock = crossing(time, wave(waves, "clka"), half, True, edge - 1e-9, end)
    release = crossing(time, wave(waves, "pre_n_a"), half, True, clock, end)
    sense = crossing(time, wave(waves, "sae_a"), half, True, clock, end)
    return clock, release, sense


def port_b_fall(waves, edge_ns, data, supply, bits=range(BITS)):
    """Port B's clock edge and the first of its word-3 bitlines that its write data pulls below half supply, in s."""
    time = wave(waves, "time")
    half = supply / 2
    edge = edge_ns * 1e-9
    end = edge + PERIOD_NS / 2 * 1e-9
    clock = crossing(time, wave(waves, "clkb"), half, True, edge - 1e-9, end)
    falls = []
    for bit in bits:
        # a written 0 pulls the true line
        line = "blb_b" if (data >> bit) & 1 else "bl_b"
        falls.append(crossing(time, wave(waves, f"{line}{column(bit, WORST_WORD)}"), half, False, clock, end))
    return clock, min(falls)


def coupling_delays(pattern, coupled, waves, supply, bits=range(BITS)):
    """Delays of port B's edge at each code that place its bitline fall across port A's sensing window, in ns.

    The window runs from port A's precharge release to its SAE on the coupled
    reads at that code, and port B's fall is taken on its writes beside them,
    all from the window pattern's transient.
    """
    edges = {access.edge_ns for _, access in coupled}
    falls = [port_b_fall(waves, edge + delay_b, access_b.data, supply, bits)
             for (edge, _, access_b), delay_b in zip(pattern.cycles, pattern.delays_b)
             if edge in edges and access_b is not None and access_b.kind == "write"]
    if not falls:
        raise RuntimeError("the window pattern has no port B write beside a coupled read")
    fall = sum(low - clock for clock, low in falls) / len(falls)
    print(f"port B's bitline fall after CLKB {fall * 1e9:.3f} ns", file=sys.stderr)

    delays = {}
    for code in sorted({access.trim for _, access in coupled}):
        windows = [port_a_window(waves, access.edge_ns, supply) for _, access in coupled if access.trim == code]
        release = sum(opened - clock for clock, opened, _ in windows) / len(windows)
        sense = sum(fired - clock for clock, _, fired in windows) / len(windows)
        print(f"code {code}: port A's precharge release {release * 1e9:.3f} ns and SAE {sense * 1e9:.3f} ns "
              "after CLKA", file=sys.stderr)
        if not 0 < release < sense:
            raise RuntimeError(f"port A's precharge release at {release:g} s does not precede its SAE at "
                               f"{sense:g} s at code {code}")
        step = (sense - release) / 4
        delays[code] = [round((release - fall + index * step) * 1e9, 3) for index in STEPS]
    return delays


def coupled_read(waves, access, delay, supply, bits=range(BITS)):
    """Port B's bitline fall, port A's precharge release and SAE after CLKA (s), and the least split at SAE (V)."""
    clock, release, sense = port_a_window(waves, access.edge_ns, supply)
    _, fall = port_b_fall(waves, access.edge_ns + delay, access.value ^ 0xF, supply, bits)
    split = float("inf")
    for bit in bits:
        dl = value_at(waves["time"], wave(waves, f"dl_a{bit}"), sense)
        dlb = value_at(waves["time"], wave(waves, f"dlb_a{bit}"), sense)
        split = min(split, dl - dlb if (access.value >> bit) & 1 else dlb - dl)
    return fall - clock, release - clock, sense - clock, split


def wrong_reads(waves, reads, supply, bits=range(BITS)):
    """Bits of the reads off their rail on the Q pin one sample time after the edge, as (read, bit, expected, level)."""
    found = []
    for access in reads:
        for bit in bits:
            when = (access.edge_ns + SAMPLE_AFTER_NS) * 1e-9
            level = value_at(waves["time"], wave(waves, f"q{access.port}{bit}"), when)
            expected = (access.value >> bit) & 1
            if abs(level - expected * supply) > RAIL_SHARE * supply:
                found.append((access, bit, expected, level))
    return found


def wrong_writes(pattern, waves, supply, bits=range(BITS)):
    """Cells of port B's writes off the rail of the written bit, one sample time after each write.

    waves holds each cell's q node as r<row>c<column>.
    """
    found = []
    for (edge, _, access), delay_b in zip(pattern.cycles, pattern.delays_b):
        if access is None or access.kind != "write":
            continue
        when = (edge + delay_b + SAMPLE_AFTER_NS) * 1e-9
        for bit in bits:
            name = f"r{access.row}c{column(bit, access.word)}"
            if name not in waves:
                raise WaveformError(f"no waveform for cell {name}")
            level = value_at(waves["time"], waves[name], when)
            if abs(level - ((access.data >> bit) & 1) * supply) > RAIL_SHARE * supply:
                found.append((access.row, column(bit, access.word)))
    return found


def uncovered(coupled, halves):
    """(code, row) of the coupled reads where port B's fall did not land in both halves of port A's window."""
    keys = sorted({(access.trim, access.row) for _, access in coupled})
    return [key for key in keys if {key + (False,), key + (True,)} - halves]
