"""Production trim of model dies: a march at each code from the fastest, as a tester runs it."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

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

TRIM_SUPPLY = 1.08

OFFSET_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SUPPLY_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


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


def deck_supply(text):
    """The supply that a deck's .param vdd sets, in V.

    The sign-off repeats the bench's .param vdd at the end of the deck, so
    every one must give the same value.
    """
    found = set(SUPPLY_PARAM.findall(text))
    if len(found) != 1:
        raise ProductionError(f"a deck must set one .param vdd, found {sorted(found)}")
    value = found.pop()
    try:
        supply = float(value)
    except ValueError:
        raise ProductionError(f".param vdd={value} is not a number") from None
    if not np.isfinite(supply) or supply <= 0:
        raise ProductionError(f".param vdd={value} is not a supply")
    return supply


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ProductionError(f"cannot read {path}: {error.strerror}") from None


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


# run folders

def load_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProductionError(f"cannot read the limits from {path}: {error}") from None


def corners(limits):
    """{name: supply} of every corner of the limits, in their order."""
    found = {}
    for corner in limits.get("corner", []):
        try:
            found[corner["name"]] = float(corner["vdd"])
        except (KeyError, TypeError, ValueError):
            raise ProductionError(f"corner {corner.get('name', '?')} has no supply") from None
    if not found:
        raise ProductionError("the limits name no corner")
    return found


def sample_count(limits, bench, corner):
    """Mismatch samples that the statistic rows of a bench ask for at a corner."""
    counts = {spec["samples"] for spec in limits.get("spec", [])
              if str(spec.get("figure", "")).startswith(f"{bench}.") and corner in spec.get("corners", [])
              and "samples" in spec}
    if len(counts) != 1:
        raise ProductionError(f"the limits ask for {sorted(counts) or 'no'} {bench} samples at {corner}, not one count")
    return int(counts.pop())


def sample_folders(folder, corner, count):
    """The run folders CORNER_sample_1 to CORNER_sample_COUNT of a bench, every one present and no other."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ProductionError(f"no run folder {folder}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for entry in folder.iterdir():
        match = pattern.fullmatch(entry.name)
        if match and entry.is_dir():
            found[int(match[1])] = entry
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise ProductionError(f"{folder} at {corner}: samples {missing} missing, {extra} beyond {count}")
    return [found[number] for number in range(1, count + 1)]


def offset_samples(folder, corner, count):
    """Offsets of a corner's sa_offset samples in V, and the one supply that they ran at."""
    offsets = []
    supplies = set()
    for sample in sample_folders(folder, corner, count):
        try:
            offsets.append(offset_from_log(read_text(sample / "run.log")))
            supplies.add(deck_supply(read_text(sample / "run.sp")))
        except ProductionError as error:
            raise ProductionError(f"{sample.name}: {error}") from None
    if len(supplies) != 1:
        raise ProductionError(f"the sa_offset samples at {corner} ran at {sorted(supplies)} V")
    return offsets, supplies.pop()


def model_folder(runs, corner, supply):
    """The model bench's run at TRIM_SUPPLY at a corner whose own supply is given."""
    name = corner if abs(supply - TRIM_SUPPLY) < 1e-6 else f"{corner}_vdd_{TRIM_SUPPLY:g}"
    folder = Path(runs) / "model" / name
    if not folder.is_dir():
        raise ProductionError(f"no model run {folder}")
    return folder


# production trim logs

@dataclass
class TrimSummary:
    corner: str
    supply: float
    dies: int
    sigma_v: float
    samples: int
    offset_supply: float
    counts: dict
    last: int
    never: int
    good: int

    @property
    def yield_pct(self):
        return 100 * self.good / self.dies


def trim_summary(text):
    """The corner, offsets, kept codes and yield that production_trim.py printed."""

    def one(pattern, label):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise ProductionError(f"a production trim log must give its {label} once, found {len(found)}")
        return found[0]

    corner, supply, dies = one(r"^production trim at (\w+), ([\d.]+) V, on (\d+) model dies", "corner")
    sigma, samples, offset_corner, offset_supply = one(
        r"^amplifier offset sigma ([\d.]+) mV from (\d+) sa_offset samples at (\w+), ([\d.]+) V$", "offset sigma")
    if offset_corner != corner:
        raise ProductionError(f"the trim at {corner} took its offsets at {offset_corner}")
    table = one(r"^kept code  dies\n((?:\s*\d+  \d+\n)*)", "kept codes")
    counts = {int(code): int(number) for code, number in re.findall(r"^\s*(\d+)  (\d+)$", table, re.MULTILINE)}
    if sorted(counts) != list(range(1, CODES)):
        raise ProductionError(f"the trim log keeps codes {sorted(counts)}, not 1 to {CODES - 1}")
    last = int(one(rf"^failed, first pass at code {CODES - 1}: (\d+)$", "last code failures"))
    never = int(one(r"^failed, no passing code: (\d+)$", "failures"))
    good, total = one(r"^yield = [\d.]+ % \((\d+) of (\d+)\)$", "yield")
    summary = TrimSummary(corner, float(supply), int(dies), float(sigma) * 1e-3, int(samples), float(offset_supply),
                          counts, last, never, int(good))
    if int(total) != summary.dies or sum(counts.values()) != summary.good \
            or summary.good + last + never != summary.dies:
        raise ProductionError(f"the dies of the trim log at {corner} do not add up")
    return summary


def trim_summaries(folder, names):
    """{corner: TrimSummary} from FOLDER/CORNER.log for every corner named."""
    summaries = {}
    for corner in names:
        path = Path(folder) / f"{corner}.log"
        try:
            summary = trim_summary(read_text(path))
        except ProductionError as error:
            raise ProductionError(f"{path}: {error}") from None
        if summary.corner != corner:
            raise ProductionError(f"{path} holds the trim at {summary.corner}")
        summaries[corner] = summary
    return summaries
