"""Access patterns of both ports and the stimulus that drives them into the macro."""

PERIOD_NS = 10.0
EDGE_PS = 50
SOURCE_OHMS = 100
IREF_OHMS = "10meg"
# a pad and its wire, as the trim, coupling and leakage benches have
IREF_PIN_FF = 1000
Q_LOAD_FF = 10
# a uic start holds every internal gate node of the kit's transistors at 0 V for its first
# tens of ps, which discharges the wake ramps, so power-up replays the wake and the
# first edge waits t_wake
POWER_UP_NS = 50.0
# a port reset released by the replayed ramp1 (about 10 ns in at ss, a 1 ns edge with no
# breakpoint) stopped the whole macro on a time step too small, so rst_n is held until the
# ramps are up and the release follows the pad's own edge
RESET_LEAD_NS = 15.0
RESET_EARLIEST_NS = 2.0
# near the mirror diode at 10 uA; each vbn loses its preload to the internal gate nodes on it at
# the uic start and comes back through its filter within about 45 ns at ss
BIAS_PRELOAD_V = 0.5
ROWS, WORDS, BITS = 16, 4, 4
COLUMNS = WORDS * BITS


def column(bit, word):
    return BITS * bit + word


class Access:
    """One port's operation in one cycle."""

    def __init__(self, kind, row, word, data=None):
        if kind not in ("read", "write"):
            raise ValueError(f"unknown access {kind!r}")
        if not (0 <= row < ROWS and 0 <= word < WORDS):
            raise ValueError(f"no word {word} in row {row}")
        if kind == "write" and not (data is not None and 0 <= data < 1 << BITS):
            raise ValueError(f"write data {data!r} is not a {BITS}-bit word")
        self.kind, self.row, self.word, self.data = kind, row, word, data

    @property
    def address(self):
        return self.row * WORDS + self.word


def read(row, word):
    return Access("read", row, word)


def write(row, word, data):
    return Access("write", row, word, data)


class Read:
    """A read whose word is checked, with the cycle that made it."""

    def __init__(self, port, edge_ns, row, word, value, trim):
        self.port, self.edge_ns, self.row, self.word = port, edge_ns, row, word
        self.value, self.trim = value, trim


class Pattern:
    """Cycles of both ports, in phase unless port B is delayed, standby windows, and the words expected."""

    def __init__(self, content, trim=7, start_ns=10.0):
        self.initial = dict(content)
        self.words = dict(content)
        self.trim = trim
        self.trim_steps = [(0.0, trim)]
        self.cycles = []
        self.delays_b = []
        self.reads = []
        self.collisions = []
        self.sleep_windows = []
        self.time_ns = start_ns

    def set_trim(self, code):
        if not 0 <= code < 8:
            raise ValueError(f"trim code {code} out of range")
        self.trim = code
        # mid-way through the idle half cycle before the next edge
        self.trim_steps.append((self.time_ns - PERIOD_NS / 4, code))

    def cycle(self, access_a=None, access_b=None, delay_b=0.0):
        """One cycle of both ports, port B's clock and inputs delay_b ns after port A's."""
        if isinstance(delay_b, bool) or not isinstance(delay_b, (int, float)):
            raise ValueError(f"port B delay {delay_b!r} is not a number")
        if not abs(delay_b) < PERIOD_NS / 4:
            raise ValueError(f"port B delay of {delay_b} ns is not within a quarter period")
        edge = self.time_ns
        for port, access, other in (("a", access_a, access_b), ("b", access_b, access_a)):
            if access is not None and access.kind == "read":
                value = self.words[(access.row, access.word)]
                port_edge = edge + delay_b if port == "b" else edge
                read = Read(port, port_edge, access.row, access.word, value, self.trim)
                # a read of the word that the other port writes returns undefined data
                if other is not None and other.kind == "write" and other.address == access.address:
                    self.collisions.append(read)
                else:
                    self.reads.append(read)
        for access in (access_a, access_b):
            if access is not None and access.kind == "write":
                self.words[(access.row, access.word)] = access.data
        self.cycles.append((edge, access_a, access_b))
        self.delays_b.append(float(delay_b))
        self.time_ns += PERIOD_NS

    def idle(self, count=1):
        for _ in range(count):
            self.cycle()

    def standby(self, sleep_ns, wake_ns):
        begin = self.time_ns
        self.sleep_windows.append((begin + PERIOD_NS / 2, begin + PERIOD_NS / 2 + sleep_ns))
        self.time_ns = begin + PERIOD_NS / 2 + sleep_ns + wake_ns

    def wake_from_standby(self, sleep_ns, wake_ns):
        """Asleep from power-up, then awake for wake_ns before the first edge."""
        if self.cycles or self.sleep_windows:
            raise ValueError("a pattern can start asleep only before its first cycle")
        self.sleep_windows.append((0.0, sleep_ns))
        self.time_ns = sleep_ns + wake_ns

    @property
    def stop_ns(self):
        return self.time_ns

    @property
    def first_edges(self):
        """The first clock edge, and the first after each standby, where wake must be complete."""
        edges = [edge for edge, _, _ in self.cycles]
        first = edges[:1]
        for _, end in self.sleep_windows:
            first += [edge for edge in edges if edge > end][:1]
        return first


def pwl(points):
    """Steps (time_ns, level) as a PWL body with real edges."""
    text, last = [], None
    for time_ns, level in points:
        if level == last:
            continue
        if last is None:
            text.append(f"0 {level}")
        else:
            text.append(f"{time_ns:.3f}n {last}")
            text.append(f"{time_ns + EDGE_PS / 1000:.3f}n {level}")
        last = level
    return " ".join(text)


def level(bit, supply="{vdd}"):
    return supply if bit else "0"


def port_stimulus(pattern, port, supply="{vdd}"):
    """Registered inputs change at the falling edge ahead of their rising edge."""
    signals = {f"ce{port}": [(0.0, "0")], f"we{port}": [(0.0, "0")]}
    signals.update({f"addr{port}{bit}": [(0.0, "0")] for bit in range(6)})
    signals.update({f"d{port}{bit}": [(0.0, "0")] for bit in range(BITS)})
    clock = [(0.0, "0")]
    for (edge, access_a, access_b), delay_b in zip(pattern.cycles, pattern.delays_b):
        access = access_a if port == "a" else access_b
        if port == "b":
            edge += delay_b
        setup = edge - PERIOD_NS / 2
        signals[f"ce{port}"].append((setup, level(access is not None, supply)))
        if access is not None:
            signals[f"we{port}"].append((setup, level(access.kind == "write", supply)))
            for bit in range(6):
                signals[f"addr{port}{bit}"].append((setup, level((access.address >> bit) & 1, supply)))
            if access.kind == "write":
                for bit in range(BITS):
                    signals[f"d{port}{bit}"].append((setup, level((access.data >> bit) & 1, supply)))
        clock += [(edge, supply), (edge + PERIOD_NS / 2, "0")]
    signals[f"clk{port}"] = clock
    return signals


def source(name, points):
    return [f"v{name} {name}_src 0 pwl({pwl(points)})", f"r{name} {name}_src {name} {SOURCE_OHMS}"]


def macro_instance():
    pins = []
    for port in "ab":
        pins += [f"clk{port}", f"ce{port}", f"we{port}"] + [f"addr{port}{b}" for b in range(5, -1, -1)]
        pins += [f"d{port}{b}" for b in range(BITS - 1, -1, -1)]
        pins += [f"q{port}{b}" for b in range(BITS - 1, -1, -1)]
    pins += ["trim2", "trim1", "trim0", "iref", "sleep", "rst_n", "vdd", "0", "twinport"]
    lines, current = ["xmacro"], "+"
    for pin in pins:
        if len(current) + len(pin) > 95:
            lines.append(current)
            current = "+"
        current += " " + pin
    lines.append(current)
    return lines


def preload(content, supply="{vdd}", low="0"):
    """.ic lines for every storage node, since the cells otherwise start metastable."""
    lines = []
    for (row, word), value in sorted(content.items()):
        for bit in range(BITS):
            # the extracted array is flat, so a cell's nodes are named xrNcM_q and xrNcM_qb
            cell = f"xmacro.xarray.xr{row}c{column(bit, word)}"
            stored = (value >> bit) & 1
            q, qb = (supply, low) if stored else (low, supply)
            lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")
    return lines


def precharged_nodes():
    """Bitlines and sense datalines of both ports, which sit at VDD whenever no access runs."""
    nodes = set()
    for port in "ab":
        nodes |= {f"{line}_{port}{index}" for line in ("bl", "blb") for index in range(COLUMNS)}
        nodes |= {f"{line}_{port}{bit}" for line in ("dl", "dlb") for bit in range(BITS)}
    return nodes


def idle_nodes():
    """Wordlines, precharge gates and access enables of both ports, low whenever no access runs."""
    nodes = set()
    for port in "ab":
        nodes |= {f"wl_{port}{row}" for row in range(ROWS)} | {f"pre_n_{port}", f"wlen_{port}", f"wren_{port}"}
    return nodes


def driver_inputs():
    """Inputs of the wordline drivers, at vddp whenever their row is shut."""
    return {f"xrowdec_{port}.{name}" for port in "ab" for name in [f"wl{row}_n" for row in range(ROWS)] + ["dummy_n"]}


def power_up(supply="{vdd}", bias=BIAS_PRELOAD_V):
    """.ic lines that start the periphery awake and idle under uic.

    Every node without one starts at 0 V, which would raise every wordline onto
    empty bitlines until its nand output has charged. The kit's transistors
    still start their own internal nodes at 0 V, so the wake ramps replay and
    the first edge must wait POWER_UP_NS.
    """
    lines = [f".ic v(xmacro.{node})={supply}" for node in sorted(
        precharged_nodes() | driver_inputs() | {"vddp", "xsleep.head_mid", "xsleep.awake", "xsleep.ramp1",
                                                "xsleep.ramp2", "xsleep.foot_on"})]
    lines += [f".ic v(xmacro.{node})=0" for node in sorted(
        idle_nodes() | {"vssa", "clamp", "xsleep.head_off", "xsleep.ramp2_off"})]
    lines += [f".ic v(iref)={bias}", f".ic v(xmacro.vbn_a)={bias}", f".ic v(xmacro.vbn_b)={bias}"]
    return lines


def asleep(supply="{vdd}", vddp="0", vssa="0.25"):
    """.ic lines for a macro that has been in standby long enough for vddp and vssa to settle."""
    lines = [f".ic v(xmacro.{node})={supply}" for node in sorted(
        precharged_nodes() | {"clamp", "xsleep.head_off", "xsleep.ramp2_off", "xsleep.head_mid"})]
    lines += [f".ic v(xmacro.{node})=0" for node in sorted(
        idle_nodes() | {"rst_n_int", "xsleep.awake", "xsleep.foot_on", "xsleep.ramp1", "xsleep.ramp2", "vbn_a", "vbn_b"})]
    lines += [f".ic v(xmacro.{node})={vddp}" for node in sorted(driver_inputs() | {"vddp"})]
    lines += [f".ic v(xmacro.vssa)={vssa}", ".ic v(iref)=0"]
    return lines


def reset_release_ns(pattern):
    """When the pad reset rises: RESET_LEAD_NS ahead of the first input change, never before RESET_EARLIEST_NS."""
    if not pattern.cycles:
        return RESET_EARLIEST_NS
    first_setup = pattern.cycles[0][0] + min(0.0, pattern.delays_b[0]) - PERIOD_NS / 2
    return max(RESET_EARLIEST_NS, first_setup - RESET_LEAD_NS)


def stimulus(pattern, supply="{vdd}", iref="dc 10u", iref_pin_ff=IREF_PIN_FF):
    """Supplies, reference, trim, reset, sleep, both ports and the Q loads, then the macro."""
    # the reference leaves through its own output resistance and pin capacitance; a bare
    # current source with no current leaves the diode node without a defined level
    lines = [f"vdd vdd 0 {supply}", f"iref 0 iref {iref}", f"riref iref 0 {IREF_OHMS}",
             f"ciref iref 0 {iref_pin_ff:g}f"]
    for bit in range(3):
        points = [(time_ns, level((code >> bit) & 1, supply)) for time_ns, code in pattern.trim_steps]
        lines += source(f"trim{bit}", points)
    lines += source("rst_n", [(0.0, "0"), (reset_release_ns(pattern), supply)])
    sleep = [(0.0, "0")]
    for begin, end in pattern.sleep_windows:
        sleep += [(begin, supply), (end, "0")]
    if pattern.sleep_windows and pattern.sleep_windows[0][0] <= 0:
        sleep = sleep[1:]
    lines += source("sleep", sleep)
    for port in "ab":
        for name, points in port_stimulus(pattern, port, supply).items():
            lines += source(name, points)
        for bit in range(BITS):
            lines.append(f"cq{port}{bit} q{port}{bit} 0 {Q_LOAD_FF}f")
    lines.append("")
    lines += macro_instance()
    return lines
