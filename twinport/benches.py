"""Access patterns of the whole-macro testbenches."""

from .pattern import BITS, POWER_UP_NS, ROWS, WORDS, Pattern, read, write

# standby levels settled at ff, 85 C, 1.32 V, where the leakage row is set
VDDP_ASLEEP = "0.03"
VSSA_ASLEEP = "0.21"
LEAKAGE_WINDOWS_NS = ((2000.0, 3000.0), (3000.0, 4000.0))
WAKE_NS = 50.0


def initial_word(row, word):
    return (row * 7 + word * 5 + 3) % 16


def initial_content():
    return {(row, word): initial_word(row, word) for row in range(ROWS) for word in range(WORDS)}


def function_pattern():
    content = initial_content()
    content[(5, 1)] = 0x0
    content[(9, 1)] = 0x0
    pattern = Pattern(content, trim=7, start_ns=POWER_UP_NS)

    # same row on both ports
    pattern.cycle(write(3, 0, 0xA), write(3, 1, 0x5))
    pattern.cycle(read(3, 1), write(3, 2, 0xC))
    pattern.cycle(write(3, 3, 0x3), read(3, 0))
    pattern.cycle(read(3, 2), read(3, 3))

    # same column, other row, opposite data
    pattern.cycle(write(5, 1, 0xF), read(9, 1))

    # a legal read beside the other port's write, then a collision that is not judged
    pattern.cycle(read(9, 2), write(9, 1, 0xF))
    pattern.cycle(read(9, 1), write(9, 1, 0x6))

    # far and near rows, then a write whose row changes in all four bits
    pattern.cycle(read(15, 0), read(0, 3))
    pattern.cycle(write(0, 0, 0x9), read(15, 2))
    pattern.cycle(read(15, 0), read(0, 0))

    pattern.standby(sleep_ns=40.0, wake_ns=50.0)

    # read-back after wake, row 9 around the collision
    pattern.cycle(read(9, 1), read(9, 3))
    pattern.cycle(read(9, 0), read(5, 1))
    return pattern


def coverage(pattern):
    """Values seen by each port and bit position over the judged reads."""
    seen = {(port, bit): set() for port in "ab" for bit in range(BITS)}
    for access in pattern.reads:
        for bit in range(BITS):
            seen[(access.port, bit)].add((access.value >> bit) & 1)
    return seen


def checkerboard(row, word):
    """Word of a checkerboard; bit k of word w lies in column 4k + w, so all four bits share its parity."""
    return 0xF if (row + word) % 2 else 0x0


def power_pattern(warm_up=2, cycles=8):
    """Port a writes a checkerboard over its inverse while port b reads one back, each word moving every bit."""
    content = initial_content()
    for row in range(ROWS):
        for word in range(WORDS):
            content[(row, word)] = checkerboard(row, word) ^ (0xF if row >= ROWS // 2 else 0x0)
    pattern = Pattern(content, trim=7, start_ns=POWER_UP_NS)
    for index in range(warm_up + cycles):
        row, word = divmod(index, WORDS)
        pattern.cycle(write(ROWS // 2 + row, word, checkerboard(ROWS // 2 + row, word)), read(row, word))
    return pattern


def iref_pattern(cycles=10):
    """Back-to-back reads on both ports from the first edge, each moving every bit of its port's Q."""
    content = initial_content()
    content[(6, 0)], content[(6, 1)] = 0x5, 0xA
    content[(11, 2)], content[(11, 3)] = 0x3, 0xC
    pattern = Pattern(content, trim=7, start_ns=POWER_UP_NS)
    for index in range(cycles):
        pattern.cycle(read(6, index % 2), read(11, 2 + index % 2))
    return pattern


def leakage_pattern():
    """A checkerboard held in standby from power-up, then woken for t_wake with no access."""
    content = {(row, word): checkerboard(row, word) for row in range(ROWS) for word in range(WORDS)}
    pattern = Pattern(content)
    pattern.wake_from_standby(LEAKAGE_WINDOWS_NS[-1][-1], WAKE_NS)
    return pattern


# reads of the model bench's read path slice, one clock period apart from the first edge;
# vbn drops from its preload to about 0.05 V at the uic start, and with a filter for each port
# the mirror takes it back to within 1 mV of 0.473 V only after 45 ns at ss, where a code 0 read
# at 30 ns had fired SAE 14 ps late, so the first edge waits as long as the macro's power-up
CODES_FIRST_NS = 50.0
SLICE_NEAR_ROW, SLICE_FAR_ROW = 0, ROWS - 1


def sense_codes_reads():
    """(row, code) of each read of word 3: a first read that is not measured, then row 0 and
    row 15 at every code from 0 to 7.

    The first read after the bench's power-up fired SAE 110 ps (tt) to 230 ps (ss) later than
    the same read a cycle on, so it only settles the slice.
    """
    return [(SLICE_FAR_ROW, 0)] + [(row, code) for code in range(8) for row in (SLICE_NEAR_ROW, SLICE_FAR_ROW)]
