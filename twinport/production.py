"""Production trim of model dies: a march at each code from the fastest, as a tester runs it."""

import re

import numpy as np

from .pattern import BITS, ROWS, WORDS
from .trim import CODES, TrimFailure, keep_code

PORTS = 2
ADDRESSES = ROWS * WORDS
ALL_ONES = (1 << BITS) - 1

# march C-: (ascending, operations), each operation a read or a write of the background
MARCH_C_MINUS = [
    (True, [("w", 0)]),
    (True, [("r", 0), ("w", 1)]),
    (True, [("r", 1), ("w", 0)]),
    (False, [("r", 0), ("w", 1)]),
    (False, [("r", 1), ("w", 0)]),
    (True, [("r", 0)]),
]

OFFSET_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class ProductionError(ValueError):
    """An input of the production trim that is missing or garbled."""


def offset_from_log(text):
    """The one offset_mv that an sa_offset run printed, in V."""
    found = OFFSET_LINE.findall(text)
    if len(found) != 1:
        raise ProductionError(f"an sa_offset log must print offset_mv once, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ProductionError(f"offset_mv = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise ProductionError(f"offset_mv = {found[0]} is not finite")
    return value * 1e-3


def offset_sigma(offsets_v, least=20):
    values = np.asarray(offsets_v, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ProductionError(f"{len(values)} offset samples, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise ProductionError("an offset sample is not finite")
    sigma = float(values.std(ddof=1))
    if sigma <= 0:
        raise ProductionError("the offset samples do not spread")
    return sigma


def draw_offsets(dies, sigma_v, seed):
    """Amplifier offsets of each die, (dies, port, bit), in V; positive when dl must sit above dlb to read 1."""
    if dies < 1:
        raise ProductionError(f"{dies} dies")
    return np.random.default_rng(seed).normal(0.0, sigma_v, (dies, PORTS, BITS))


def halves():
    """Port A's and port B's addresses for each step, the same row and the other half of its words.

    Each port marches over half the words while the other port works on the
    other half of the same row in the same cycle, and the two swap in the
    second pass, so every word is read on both ports.
    """
    rows = np.repeat(np.arange(ROWS), 2)
    low = rows * WORDS + np.tile([0, 1], ROWS)
    high = low + 2
    return [(low, high), (high, low)]


def march(split_v, offsets_v):
    """Pass or fail of each die under march C- on both ports at once, for one split at SAE.

    A read of bit value 1 is right while the split exceeds the amplifier's
    offset, and a read of 0 while it exceeds the offset's negative.
    """
    offsets = np.asarray(offsets_v, dtype=float)
    if offsets.ndim != 3 or offsets.shape[1:] != (PORTS, BITS):
        raise ProductionError(f"offsets of shape {offsets.shape} are not (dies, {PORTS}, {BITS})")
    if not np.isfinite(split_v) or not np.all(np.isfinite(offsets)):
        raise ProductionError("the split and the offsets must be finite")
    dies = len(offsets)
    memory = np.zeros((dies, ADDRESSES), dtype=np.int64)
    failed = np.zeros(dies, dtype=bool)
    bits = np.arange(BITS)
    # a bit reads right when the split beats the offset in its own direction
    right_one = split_v > offsets
    right_zero = split_v > -offsets

    for addresses in halves():
        for ascending, operations in MARCH_C_MINUS:
            order = range(len(addresses[0])) if ascending else range(len(addresses[0]) - 1, -1, -1)
            for step in order:
                for kind, background in operations:
                    word = ALL_ONES if background else 0
                    for port in range(PORTS):
                        address = addresses[port][step]
                        if kind == "w":
                            memory[:, address] = word
                            continue
                        stored = (memory[:, address][:, None] >> bits) & 1
                        right = np.where(stored == 1, right_one[:, port, :], right_zero[:, port, :])
                        value = np.where(right, stored, 1 - stored)
                        read_word = (value << bits).sum(axis=1)
                        failed |= read_word != word
    return ~failed


def search(run_code, dies):
    """First passing code and kept code of each die, both -1 where there is none.

    run_code(code, dies) gives pass or fail of the listed dies at one code. The
    code steps up from 0, and each die stops at its first pass.
    """
    results = np.zeros((dies, CODES), dtype=bool)
    searching = np.arange(dies)
    for code in range(CODES):
        if not len(searching):
            break
        passed = np.asarray(run_code(code, searching))
        if passed.shape != searching.shape or passed.dtype != bool:
            raise ProductionError(f"code {code} gave {passed.shape} results for {len(searching)} dies")
        results[searching, code] = passed
        searching = searching[~passed]
    first = np.where(results.any(axis=1), results.argmax(axis=1), -1)
    kept = np.full(dies, -1)
    for die in range(dies):
        try:
            kept[die] = keep_code([bool(value) for value in results[die]])
        except TrimFailure:
            pass
    return first, kept


def histogram(first, kept):
    """Dies kept at each code, then those whose first pass was at the last code and those that never passed."""
    counts = {code: int(np.sum(kept == code)) for code in range(1, CODES)}
    last = int(np.sum(first == CODES - 1))
    never = int(np.sum(first == -1))
    if sum(counts.values()) + last + never != len(kept):
        raise ProductionError("dies kept and failed do not add up")
    return counts, last, never
