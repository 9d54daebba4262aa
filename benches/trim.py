#!/usr/bin/env python3
"""trim: production trim of the sense delay on transistors, then a read at the kept code.

Whole macro from a preloaded power-up (uic). The search is one transient at
1.08 V that steps TRIM up from code 0, five cycles on row 15 word 3 for each
code, and is stopped after the first code without a wrong bit. The kept code
is that one plus one step. A second transient at the corner's VDD reads both
values on both ports at the kept code and prints code, read_access_ns,
split_mv, split_balance and pattern_errors. A failed trim prints none of them
and exits with 1. A third transient, at the same VDD and code, has port B
write the inverse word into port A's read column while port A reads, with
port B's bitline fall swept across port A's sensing window as the read
transient measured it, and prints coupling_errors and coupling_split_mv;
its seven delays are dealt out to three transients run side by side.
Every corner, one sample each. CPU with code 0 passing is 5 minutes for the
search and 7 for the read at tt, 5 and 8 at ss, and each further code adds
about 4.5 minutes to the search at ss. The coupling in one transient took 15 CPU
minutes at tt and 16 at ss, which brought the whole bench at ss to 35
minutes on a shared machine; in three side by side, it takes the wall time
of the longest.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.benches import initial_content  # noqa: E402
from twinport.paused import PausedRun  # noqa: E402
from twinport.pattern import (BITS, PERIOD_NS, POWER_UP_NS, ROWS, Pattern, column, power_up,  # noqa: E402
                              preload, read, stimulus, write)
from twinport.read_timing import read_timing, sae_splits, stale_rows, wave  # noqa: E402
from twinport.readback import SAMPLE_AFTER_NS, check_awake, flipped_cells, misses  # noqa: E402
from twinport.trim import CODES, TrimFailure, keep_code  # noqa: E402
from twinport.waveform import WaveformError, crossing, load_wrdata, value_at, worst_split  # noqa: E402

TRIM_VDD = 1.08
WORST_ROW, WORST_WORD = 15, 3
# every address bit differs between the two rows, so a late deselect of either shows
OTHER_ROW = WORST_ROW ^ (ROWS - 1)
NEIGHBOUR_WORD = 2
PATTERN = 0x5

# At reltol=1e-3, SAE came 20 to 35 ps late against reltol=1e-4 or a 10 ps step,
# about one trim code, and the search at ss stopped on a timestep too small at
# iref. At 1e-4 a maximum step of 50 ps to 0.5 ns moves no figure by 1 ps or 1 mV.
OPTIONS = ".option klu method=gear reltol=1e-4"
MAX_STEP = "0.2n"
SEARCH_MAX_STEP = "0.5n"

# the search at ss stopped on a too-small time step at the reference pin 10 ns into the
# power-up with 200 fF there (CI run of commit 1b2e2f3), as the leakage bench's wake did;
# with 1 pF, a pad and its wire, as that bench has, the same stretch ran through
IREF_PIN_FF = 1000

# port B's bitline fall is placed from one step before port A's precharge release to one
# step after its SAE, in quarters of that window, so five of the seven land inside it; with
# the five inside alone, the falls at ss came early enough to miss the late half
COUPLING_STEPS = range(-1, 6)

# the seven delays in one transient took 15 CPU minutes at tt and made the trim at the last
# corners the end of the CI run; dealt out to three transients run side by side (each with
# its own power-up), the coupling takes the wall time of its longest, three delays
COUPLING_RUNS = 3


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


def coupling_pattern(code, delays):
    """Port A reads word 3 of rows 15 and 0 in turn while port B writes the inverse into word 3 of a third row.

    Rows 15 and 0 hold opposite words, so each of port A's reads follows one
    of the other value and every bit is judged both ways at every delay of
    port B's edge. Each delay has a row of its own, whose word port B flips
    at both of its writes.
    """
    if len(set(delays)) != len(delays) or len(delays) > ROWS - 2:
        raise ValueError(f"coupling delays {delays} must be distinct and at most {ROWS - 2}")
    rows = [row for row in range(ROWS) if row not in (WORST_ROW, OTHER_ROW)][:len(delays)]
    pattern = Pattern(content(PATTERN) | {(row, WORST_WORD): PATTERN for row in rows},
                      trim=code, start_ns=POWER_UP_NS)
    pattern.cycle(read(OTHER_ROW, WORST_WORD), delay_b=delays[0])

    coupled = []
    for delay, row in zip(delays, rows):
        for accessed in (WORST_ROW, OTHER_ROW):
            inverse = pattern.words[(accessed, WORST_WORD)] ^ 0xF
            pattern.cycle(read(accessed, WORST_WORD), write(row, WORST_WORD, inverse), delay_b=delay)
            coupled.append((delay, pattern.reads[-1]))
    return pattern, coupled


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
        names += ["xmacro.pre_n_a"] + word_lines("b")
    return names


def word_lines(port):
    return [f"xmacro.{line}_{port}{column(bit, WORST_WORD)}" for bit in range(BITS) for line in ("bl", "blb")]


def storage_nodes(row, word):
    """The node of each bit of a word that sits high while the bit holds 1, as the preload names it."""
    empty = set(preload({(row, word): 0}, supply="high", low="low"))
    nodes = []
    for bit in range(BITS):
        changed = [line for line in preload({(row, word): 1 << bit}, supply="high", low="low") if line not in empty]
        found = [node for line in changed for node in re.findall(r"v\(([^)]+)\)=high", line)]
        if len(found) != 1:
            raise RuntimeError(f"the preload of row {row} word {word} bit {bit} names {found} as its storage node")
        nodes.append(found[0])
    return nodes


def saved(with_lines):
    return " ".join(f"v({name})" for name in probes(with_lines))


def deck(title, notes, pattern, supply, control, max_step=MAX_STEP):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [title] + [f"* {note}" for note in notes] + [
        f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'twinport.spice'}", ""]
    lines += stimulus(pattern, supply=supply, iref_pin_ff=IREF_PIN_FF)
    lines.append("")
    lines += preload(pattern.initial, supply=supply)
    lines += power_up(supply=supply)
    lines += ["", OPTIONS, f".tran 50p {pattern.stop_ns:.1f}n 0 {max_step} uic"]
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
                 "every corner, one sample; 5 CPU minutes to code 0 and about 4.5 more a code at ss"],
                pattern, f"{TRIM_VDD}", [], SEARCH_MAX_STEP)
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


def port_b_fall(waves, edge_ns, data, supply):
    """Port B's clock edge and the first of its word-3 bitlines that its write data pulls below half supply, in s."""
    time = wave(waves, "time")
    half = supply / 2
    edge = edge_ns * 1e-9
    end = edge + PERIOD_NS / 2 * 1e-9
    clock = crossing(time, wave(waves, "clkb"), half, True, edge - 1e-9, end)
    falls = []
    for bit in range(BITS):
        # a written 0 pulls the true line
        line = "blb_b" if (data >> bit) & 1 else "bl_b"
        falls.append(crossing(time, wave(waves, f"{line}{column(bit, WORST_WORD)}"), half, False, clock, end))
    return clock, min(falls)


def coupling_delays(pattern, waves, supply):
    """Delays of port B's edge that place its bitline fall across port A's sensing window, in ns.

    The window runs from port A's precharge release to its SAE on the judged
    reads of the read at the kept code, and port B's fall is taken on its
    write of the same word there.
    """
    windows = [port_a_window(waves, access.edge_ns, supply) for access in judged(pattern) if access.port == "a"]
    falls = [port_b_fall(waves, edge + delay_b, access_b.data, supply)
             for (edge, _, access_b), delay_b in zip(pattern.cycles, pattern.delays_b)
             if access_b is not None and access_b.kind == "write" and access_b.word == WORST_WORD]
    if not windows or not falls:
        raise RuntimeError("the read pattern has no port A read or port B write of the judged word")
    release = sum(opened - clock for clock, opened, _ in windows) / len(windows)
    sense = sum(fired - clock for clock, _, fired in windows) / len(windows)
    fall = sum(low - clock for clock, low in falls) / len(falls)
    print(f"port A window after CLKA: precharge release {release * 1e9:.3f} ns, SAE {sense * 1e9:.3f} ns; "
          f"port B bitline fall after CLKB {fall * 1e9:.3f} ns", file=sys.stderr)
    if not 0 < release < sense:
        raise RuntimeError(f"port A's precharge release at {release:g} s does not precede its SAE at {sense:g} s")
    step = (sense - release) / 4
    return [round((release - fall + index * step) * 1e9, 3) for index in COUPLING_STEPS]


def coupling_probes(cells):
    names = [f"q{port}{bit}" for port in "ab" for bit in range(BITS)]
    names += ["clka", "clkb", "xmacro.sae_a", "xmacro.rst_n_int", "xmacro.clamp", "xmacro.pre_n_a"]
    names += [f"xmacro.{line}_a{bit}" for bit in range(BITS) for line in ("dl", "dlb")]
    names += word_lines("a") + word_lines("b") + list(cells.values())
    return names


def coupling_groups(delays):
    """The delays dealt out to COUPLING_RUNS transients, each run beside the others."""
    return [delays[index::COUPLING_RUNS] for index in range(COUPLING_RUNS) if delays[index::COUPLING_RUNS]]


def coupling_deck(folder, name, code, delays):
    pattern, coupled = coupling_pattern(code, delays)
    check_pattern(pattern)
    cells = {}
    for (row, word) in {(access.row, access.word) for _, _, access in pattern.cycles if access is not None}:
        for bit, node in enumerate(storage_nodes(row, word)):
            cells[f"r{row}c{column(bit, word)}"] = node
    names = coupling_probes(cells)
    vectors = " ".join(f"v({name})" for name in names)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {vectors}", "run", f"wrdata {name}.data {vectors}", ".endc"]
    text = deck(f"trim coupling: port A reads while port B writes the inverse in the same column, code {code}",
                ["port B's edge delayed so its bitline fall crosses port A's sensing window, both values",
                 "delays of port B's edge (ns): " + " ".join(f"{delay:.3f}" for delay in delays),
                 f"one of {COUPLING_RUNS} such transients, which benches/trim.py runs side by side and",
                 "judges together, printing coupling_errors and coupling_split_mv",
                 "every corner, one sample; 17.7 CPU minutes for the three at tt"], pattern, "{vdd}", control)
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.data").unlink(missing_ok=True)
    return pattern, coupled, names, cells


def simulate_coupling(folder, code, delays):
    """Each group of delays in a transient of its own, all run at once; their patterns, judged reads and waves."""
    runs = []
    for index, group in enumerate(coupling_groups(delays), start=1):
        name = f"coupling_{index}"
        runs.append((name, *coupling_deck(folder, name, code, group)))
    before = cpu_minutes()
    sessions = []
    for name, *_ in runs:
        log = open(folder / f"{name}.log", "w")
        sessions.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                     stderr=subprocess.STDOUT)))
    failed = []
    for name, log, session in sessions:
        if session.wait() != 0:
            failed.append(f"{name}.sp (exit {session.returncode}, see {name}.log)")
        log.close()
    print(f"coupling: {cpu_minutes() - before:.1f} CPU minutes in {len(runs)} transients", file=sys.stderr)
    if failed:
        raise RuntimeError("ngspice failed on " + ", ".join(failed))
    results = []
    for name, pattern, coupled, names, cells in runs:
        loaded = load_wrdata(folder / f"{name}.data", [f"v({probe})" for probe in names])
        waves = {"time": loaded["time"]} | {probe.removeprefix("xmacro."): loaded[f"v({probe})"] for probe in names}
        waves |= {label: loaded[f"v({node})"] for label, node in cells.items()}
        check_reached(waves, pattern.stop_ns, name)
        results.append((pattern, coupled, waves))
    return results


def coupled_read(waves, access, delay, supply):
    """Port B's bitline fall, port A's precharge release and SAE after CLKA (s), and the least split at SAE (V)."""
    clock, release, sense = port_a_window(waves, access.edge_ns, supply)
    _, fall = port_b_fall(waves, access.edge_ns + delay, access.value ^ 0xF, supply)
    split = float("inf")
    for bit in range(BITS):
        dl = value_at(waves["time"], wave(waves, f"dl_a{bit}"), sense)
        dlb = value_at(waves["time"], wave(waves, f"dlb_a{bit}"), sense)
        split = min(split, dl - dlb if (access.value >> bit) & 1 else dlb - dl)
    return fall - clock, release - clock, sense - clock, split


def wrong_writes(pattern, waves, supply):
    """Cells of port B's writes off the rail of the written bit, one cycle's sample time after each write."""
    found = []
    for (edge, _, access), delay_b in zip(pattern.cycles, pattern.delays_b):
        if access is not None and access.kind == "write":
            when = (edge + delay_b + SAMPLE_AFTER_NS) * 1e-9
            found += flipped_cells(waves, {(access.row, access.word): access.data}, supply, when)
    return found


def coupling(folder, code, delays, supply):
    print("coupling delays of port B (ns): " + " ".join(f"{delay:.3f}" for delay in delays), file=sys.stderr)
    halves, least = set(), float("inf")
    wrong_reads, wrong_cells, all_coupled = [], [], []
    for pattern, coupled, waves in simulate_coupling(folder, code, delays):
        check_awake(waves, [edge for edge, _, _ in pattern.cycles], supply)
        wrong_reads += misses(waves, pattern.reads, supply)
        wrong_cells += wrong_writes(pattern, waves, supply)
        all_coupled += coupled
        for delay, access in coupled:
            fall, release, sense, split = coupled_read(waves, access, delay, supply)
            least = min(least, split)
            if release <= fall <= sense:
                halves.add((access.row, fall >= (release + sense) / 2))
            print(f"coupling delay {delay:.3f} ns, word {access.value:#x}: B's bitline fall {fall * 1e9:.3f} ns, "
                  f"A's precharge release {release * 1e9:.3f} ns, SAE {sense * 1e9:.3f} ns, "
                  f"least split {split * 1e3:.1f} mV", file=sys.stderr)
    for access, bit, expected, level in wrong_reads:
        print(f"coupling: port {access.port} read row {access.row} word {access.word} at {access.edge_ns:g} ns, "
              f"bit {bit} at {level:.3f} V for {expected}", file=sys.stderr)
    for row, index in wrong_cells:
        print(f"coupling: port B's write left cell r{row}c{index} off its rail", file=sys.stderr)

    # a sweep that missed part of the window has not tested the case, so it can show
    # wrong bits but cannot show that there are none
    errors = len(wrong_reads) + len(wrong_cells)
    missed = [row for row in sorted({access.row for _, access in all_coupled})
              if {(row, False), (row, True)} - halves]
    for row in missed:
        print(f"port B's bitline fall did not land in both halves of port A's window on the reads of row {row}",
              file=sys.stderr)
    if missed and not errors:
        print("coupling not judged: no wrong bit in a sweep that missed part of the window", file=sys.stderr)
        return
    print(f"coupling_errors = {errors}")
    print(f"coupling_split_mv = {least * 1e3:.2f}")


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
