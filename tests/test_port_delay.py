import math

import pytest

from twinport.pattern import Pattern, port_stimulus, pwl, read, stimulus, write


def rising_edges(points, high="1.2"):
    return [round(time, 6) for time, level in points[1:] if level == high]


def steps(points):
    return [(round(time, 6), level) for time, level in points]


def delayed(delay_b):
    pattern = Pattern({(15, 3): 0x5, (0, 3): 0xA}, start_ns=20.0)
    pattern.cycle(read(15, 3), write(0, 3, 0x3), delay_b=delay_b)
    pattern.cycle(write(15, 3, 0x6), read(0, 3), delay_b=delay_b)
    return pattern


def test_port_b_clock_and_inputs_move_by_the_delay():
    pattern = delayed(0.4)
    port_a = port_stimulus(pattern, "a", supply="1.2")
    port_b = port_stimulus(pattern, "b", supply="1.2")
    assert rising_edges(port_a["clka"]) == [20.0, 30.0]
    assert rising_edges(port_b["clkb"]) == [20.4, 30.4]
    assert steps(port_b["clkb"])[1:3] == [(20.4, "1.2"), (25.4, "0")]
    assert steps(port_b["web"])[1:3] == [(15.4, "1.2"), (25.4, "0")]
    assert steps(port_b["db0"])[1] == (15.4, "1.2")
    assert steps(port_a["wea"])[1:3] == [(15.0, "0"), (25.0, "1.2")]


@pytest.mark.parametrize("delay_b", [0.7, -0.7])
def test_either_port_may_lead(delay_b):
    pattern = delayed(delay_b)
    edge_a = rising_edges(port_stimulus(pattern, "a", supply="1.2")["clka"])
    edge_b = rising_edges(port_stimulus(pattern, "b", supply="1.2")["clkb"])
    assert [b - a for a, b in zip(edge_a, edge_b)] == pytest.approx([delay_b] * 2)
    reads = {access.port: access for access in pattern.reads}
    assert reads["a"].edge_ns == 20.0 and reads["a"].value == 0x5
    assert reads["b"].edge_ns == pytest.approx(30.0 + delay_b) and reads["b"].value == 0x3


def test_no_delay_leaves_the_stimulus_in_phase():
    plain = Pattern({(2, 1): 0x9}, start_ns=20.0)
    plain.cycle(read(2, 1), write(3, 1, 0x4))
    zero = Pattern({(2, 1): 0x9}, start_ns=20.0)
    zero.cycle(read(2, 1), write(3, 1, 0x4), delay_b=0.0)
    assert stimulus(plain, supply="1.2") == stimulus(zero, supply="1.2")
    assert zero.delays_b == [0.0]


def test_changing_delays_keep_every_source_in_time_order():
    pattern = Pattern({(15, 3): 0x5}, start_ns=20.0)
    for delay_b in (0.0, 1.9, 1.9, -1.2, 0.0):
        pattern.cycle(read(15, 3), write(0, 3, 0xA), delay_b=delay_b)
    for points in port_stimulus(pattern, "b", supply="1.2").values():
        body = pwl(points).split()[2:]
        times = [float(word.removesuffix("n")) for word in body[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("garbled", [math.nan, math.inf, 2.5, -3.0, "0.5", None, True])
def test_garbled_delay_raises(garbled):
    pattern = Pattern({(0, 0): 0})
    with pytest.raises(ValueError):
        pattern.cycle(read(0, 0), write(1, 0, 1), delay_b=garbled)
    assert pattern.cycles == [] and pattern.delays_b == []
