#!/usr/bin/env python3
"""trim: production trim of the sense delay on transistors, then a read at the kept code.

Whole macro from a preloaded power-up (uic). The search is one transient at
1.08 V that steps TRIM up from code 0, five cycles on row 15 word 3 for each
code, and is stopped after the first code without a wrong bit. The kept code
is that one plus one step. A second transient at the corner's VDD reads both
values on both ports at the kept code and prints code, read_access_ns,
split_mv, split_balance, history_balance and pattern_errors. A failed trim
prints none of them and exits with 1. One ngspice run at a time. Every
corner, one sample each. With code 0 passing, the search took 6.4 CPU minutes
and the read 11.8 at ss, and 6.9 and 14.4 at tt (signoff sim -j 1 trim
--corner ss and --corner tt, 2026-12-24, beside other runs on the machine).
Each further code adds about 4.5 minutes to the search at ss.

Nearly all of the read's time goes into its eleven cycles, 1,500 to 2,000
Newton iterations each at ss, against 1,330 for the power-up and 12 s for
the deck load. Starting the read from the search's end state saves only
those two and lowered history_balance at ss by 0.015, and trtol 10 or 14 in
place of 7 moved splits by up to 1.3 mV (hand runs at ss, 2026-12-24), so
the read keeps its own power-up, pattern and tolerances.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.benches import initial_content  # noqa: E402
from twinport.paused import PausedRun  # noqa: E402
from twinport.pattern import (BITS, POWER_UP_NS, ROWS, Pattern, power_up,  # noqa: E402
                              preload, read, stimulus, write)
from twinport.read_timing import read_timing, sae_splits, stale_rows  # noqa: E402
from twinport.readback import SAMPLE_AFTER_NS, check_awake, misses  # noqa: E402
from twinport.trim import CODES, TrimFailure, keep_code  # noqa: E402
from twinport.waveform import WaveformError, load_wrdata, worst_split  # noqa: E402

TRIM_VDD = 1.08
WORST_ROW, WORST_WORD = 15, 3
# every address bit differs between the two rows, so a late deselect of either shows
OTHER_ROW = WORST_ROW ^ (ROWS - 1)
NEIGHBOUR_WORD = 2
PATTERN = 0x5

# At reltol=1e-3, SAE came 20 to 35 ps late against reltol=1e-4 or a 10 ps step,
# about one trim code. At 1e-4 a maximum step of 50 ps to 0.5 ns moves no figure
# by 1 ps or 1 mV, while 3e-4 raised the split at ss by 1 mV, so the tolerance stays
OPTIONS = ".option klu method=gear reltol=1e-4"
MAX_STEP = "0.5n"

# the search at ss stopped on a too-small time step at the reference pin 10 ns into the
# power-up with 200 fF there (CI run of commit 1b2e2f3), as the leakage bench's wake did;
# with 1 pF, a pad and its wire, as that bench has, the same stretch ran through
IREF_PIN_FF = 1000


def content(value):
    words = initial_content()
    words[(WORST_ROW, WORST_WORD)] = value
    words[(WORST_ROW, 0)] = value ^ 0xF
    words[(OTHER_ROW, WORST_WORD)] = value ^ 0xF
    return words


def search_group(pattern, value):
    """Both values on both ports at one code, each read straight after its port was on the other row.

    The other row's word in the same column holds the opposite data at every
    read, so a wordline that is slow to close pulls the read the wrong way.
    The first reads of the group take both words of that column in turn, so
    each port also reads one value straight after reading the other, the
    case that the read at the kept code found the weakest.
    """
    inverse = value ^ 0xF
    pattern.cycle(read(OTHER_ROW, WORST_WORD), read(OTHER_ROW, WORST_WORD))
    pattern.cycle(read(WORST_ROW, WORST_WORD), read(WORST_ROW, WORST_WORD))
    pattern.cycle(write(OTHER_ROW, WORST_WORD, value), write(WORST_ROW, WORST_WORD, inverse))
    pattern.cycle(read(WORST_ROW, WORST_WORD), write(OTHER_ROW, WORST_WORD, value))
    pattern.cycle(write(WORST_ROW, NEIGHBOUR_WORD, value), read(WORST_ROW, WORST_WORD))
    return inverse


def search_pattern():
    pattern = Pattern(content(PATTERN), trim=0, start_ns=POWER_UP_NS)
    value = PATTERN
    for code in range(CODES):
        if code:
            pattern.set_trim(code)
        value = search_group(pattern, value)
    return pattern


def read_pattern(code):
    """Reads of row 15 word 3 at one code, each straight after its port was on row 0, which holds the other value.

    Returns the pattern and its judged reads by history: both ports reading
    one word in one cycle, after a read of the other value (balance) and
    after a write (after_write), and each port beside the other port's write
    of another word of the row (beside_write). The balance reads take both
    values, so every bitline of both ports is judged after a read that swung
    its amplifier the other way.
    """
    pattern = Pattern(content(PATTERN), trim=code, start_ns=POWER_UP_NS)
    value, inverse = PATTERN, PATTERN ^ 0xF
    groups = {"balance": [], "after_write": [], "beside_write": []}

    def both_read(group):
        pattern.cycle(read(WORST_ROW, WORST_WORD), read(WORST_ROW, WORST_WORD))
        groups[group] += pattern.reads[-2:]

    # both values, each after a read of the other
    pattern.cycle(read(OTHER_ROW, WORST_WORD), read(OTHER_ROW, WORST_WORD))
    both_read("balance")
    pattern.cycle(write(WORST_ROW, WORST_WORD, inverse), write(OTHER_ROW, WORST_WORD, value))
    pattern.cycle(read(OTHER_ROW, WORST_WORD), read(OTHER_ROW, WORST_WORD))
    both_read("balance")

    # the same value after a write, for the history spread
    pattern.cycle(write(OTHER_ROW, 1, value), write(OTHER_ROW, NEIGHBOUR_WORD, inverse))
    both_read("after_write")

    # each port beside the other port's write of the same row
    pattern.cycle(read(OTHER_ROW, WORST_WORD), write(OTHER_ROW, 1, inverse))
    pattern.cycle(read(WORST_ROW, WORST_WORD), write(WORST_ROW, NEIGHBOUR_WORD, value))
    groups["beside_write"].append(pattern.reads[-1])
    pattern.cycle(write(OTHER_ROW, 1, value), read(OTHER_ROW, WORST_WORD))
    pattern.cycle(write(WORST_ROW, NEIGHBOUR_WORD, inverse), read(WORST_ROW, WORST_WORD))
    groups["beside_write"].append(pattern.reads[-1])
    return pattern, groups


def judged(pattern):
    return [access for access in pattern.reads if (access.row, access.word) == (WORST_ROW, WORST_WORD)]


def check_pattern(pattern):
    stale = stale_rows(pattern, judged(pattern))
    if stale:
        edges = ", ".join(f"{access.port} at {access.edge_ns:g} ns" for access in stale)
        raise RuntimeError(f"judged reads without a row change before them: {edges}")


def probes(with_lines):
    names = [f"q{port}{bit}" for port in "ab" for bit in range(BITS)]
    names += ["clka", "clkb", "xmacro.sae_a", "xmacro.sae_b", "xmacro.rst_n_int", "xmacro.clamp"]
    if with_lines:
        names += [f"xmacro.{line}_{port}{bit}" for port in "ab" for bit in range(BITS) for line in ("dl", "dlb")]
    return names


def saved(with_lines):
    return " ".join(f"v({name})" for name in probes(with_lines))


def deck(title, notes, pattern, supply, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [title] + [f"* {note}" for note in notes] + [
        f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'twinport.spice'}", ""]
    lines += stimulus(pattern, supply=supply, iref_pin_ff=IREF_PIN_FF)
    lines.append("")
    lines += preload(pattern.initial, supply=supply)
    lines += power_up(supply=supply)
    lines += ["", OPTIONS, f".tran 50p {pattern.stop_ns:.1f}n 0 {MAX_STEP} uic"]
    lines += control + [".end"]
    return "\n".join(lines) + "\n"


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def waves_of(data_file, with_lines):
    names = [f"v({name})" for name in probes(with_lines)]
    waves = load_wrdata(data_file, names)
    return {"time": waves["time"]} | {
        probe.removeprefix("xmacro."): waves[name] for probe, name in zip(probes(with_lines), names)}


def check_reached(waves, stop_ns, name):
    # ngspice goes on to wrdata after a transient that gave up
    end = waves["time"][-1] * 1e9
    if end < stop_ns - 1e-3:
        raise RuntimeError(f"{name} transient ended at {end:.2f} ns, short of {stop_ns:.1f} ns, see {name}.log")


def group_end_ns(pattern, code):
    last = max(access.edge_ns for access in pattern.reads if access.trim == code)
    return last + SAMPLE_AFTER_NS + 0.5


def search(folder):
    """Wrong bits per code, from one transient that ngspice pauses after each code's group.

    The transient goes on to the next code only while no code has passed, the
    way a tester steps the code, so a die that passes early costs one group.
    """
    pattern = search_pattern()
    check_pattern(pattern)
    text = deck("trim search: sense delay codes from 0 up at 1.08 V",
                ["wrong Q bits per code, TRIM stepped up between groups on row 15 word 3, both ports",
                 "run by benches/trim.py in ngspice -p, paused after each code and stopped at the first pass",
                 "every corner, one sample; 6.4 CPU minutes to code 0 and about 4.5 more a code at ss"],
                pattern, f"{TRIM_VDD}", [])
    (folder / "search.sp").write_text(text)
    errors = {}
    before = cpu_minutes()
    with PausedRun(folder, "search", saved(False)) as run:
        for code in range(CODES):
            stop = group_end_ns(pattern, code)
            waves = waves_of(run.segment(stop, "search.data"), False)
            check_reached(waves, stop, "search")
            check_awake(waves, [edge for edge, _, _ in pattern.cycles if edge < stop], TRIM_VDD)
            reads = [access for access in pattern.reads if access.trim == code]
            errors[code] = len(misses(waves, reads, TRIM_VDD))
            if errors[code] == 0:
                break
    print(f"search: {cpu_minutes() - before:.1f} CPU minutes", file=sys.stderr)
    return errors


def simulate_read(folder, code):
    pattern, groups = read_pattern(code)
    check_pattern(pattern)
    data = "read.data"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {saved(True)}", "run", f"wrdata {data} {saved(True)}", ".endc"]
    text = deck(f"trim read: both values on both ports at code {code}",
                ["clock to Q, split at the StrongARM gates at SAE and wrong Q bits, at the corner's VDD",
                 "benches/trim.py prints read_access_ns, split_mv, split_balance, history_balance and",
                 "pattern_errors; every corner, one sample"], pattern, "{vdd}", control)
    (folder / "read.sp").write_text(text)
    (folder / data).unlink(missing_ok=True)
    before = cpu_minutes()
    with open(folder / "read.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "read.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    print(f"read: {cpu_minutes() - before:.1f} CPU minutes", file=sys.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on read.sp (exit {result.returncode}), see read.log")
    waves = waves_of(folder / data, True)
    check_reached(waves, pattern.stop_ns, "read")
    return pattern, groups, waves


def run(folder, supply):
    errors = search(folder)
    print("search errors per code: " + " ".join(str(errors.get(code, "-")) for code in range(CODES)),
          file=sys.stderr)
    # codes above the first pass are not run, and keep_code never looks at them
    passes = [errors.get(code) == 0 for code in range(CODES)]
    try:
        code = keep_code(passes)
    except TrimFailure as failure:
        print(f"trim failed: {failure}", file=sys.stderr)
        return 1
    print(f"first pass at code {code - 1}, kept code {code}", file=sys.stderr)

    pattern, groups, waves = simulate_read(folder, code)
    check_awake(waves, [edge for edge, _, _ in pattern.cycles], supply)
    pattern_errors = len(misses(waves, pattern.reads, supply))
    if pattern_errors:
        print(f"pattern_errors = {pattern_errors}")
        print(f"the read at code {code} missed {pattern_errors} bits, so no timing was taken", file=sys.stderr)
        return 1
    access_s, splits = read_timing(waves, judged(pattern), supply)
    balanced = sae_splits(waves, groups["balance"], supply)
    for name, found in (("all judged reads", splits), ("balance reads", balanced)):
        print(f"splits at SAE, {name}: " + ", ".join(f"{line} {value * 1e3:.1f} mV"
                                                    for line, value in sorted(found.items())), file=sys.stderr)
    spread = history_spread(waves, groups, supply)

    # the reads can be right with no line split the right way at SAE, when the amplifier
    # resolves on what forms while it decides; the lowest split is then printed as it is,
    # and a ratio to a highest that is not above 0 is not
    split_v = min(splits.values())
    try:
        _, balance = worst_split(balanced)
    except WaveformError as error:
        balance = None
        print(f"no split_balance: {error}", file=sys.stderr)

    print(f"code = {code}")
    print(f"read_access_ns = {access_s * 1e9:.4f}")
    print(f"split_mv = {split_v * 1e3:.2f}")
    if balance is not None:
        print(f"split_balance = {balance:.4f}")
    if spread is not None:
        print(f"history_balance = {spread:.4f}")
    print(f"pattern_errors = {pattern_errors}")
    return 0


def history_spread(waves, groups, supply):
    """Lowest over highest, of each port's least split after a read and after a write of the same value.

    The second balance read and the read after a write take the same word on
    both ports, so only the access before them differs. None where a split is
    not above 0.
    """
    after_read = groups["balance"][-2:]
    after_write = groups["after_write"]
    ratios = []
    for port in "ab":
        least = []
        for group in (after_read, after_write):
            reads = [access for access in group if access.port == port]
            if len(reads) != 1:
                raise RuntimeError(f"port {port} has {len(reads)} reads in a history group, not one")
            least.append(min(sae_splits(waves, reads, supply).values()))
        print(f"port {port} least split after a read {least[0] * 1e3:.1f} mV, after a write {least[1] * 1e3:.1f} mV",
              file=sys.stderr)
        if max(least) <= 0:
            return None
        ratios.append(min(least) / max(least))
    return min(ratios)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        return run(folder, supply)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
