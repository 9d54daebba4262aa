from twinport.pattern import (PERIOD_NS, POWER_UP_NS, RESET_EARLIEST_NS, RESET_LEAD_NS, Pattern, read,
                              reset_release_ns, stimulus)


def rst_n_source(pattern):
    return next(line for line in stimulus(pattern, supply="1.2") if line.startswith("vrst_n "))


def test_whole_macro_patterns_release_the_reset_after_the_wake_ramps():
    pattern = Pattern({(0, 0): 0}, start_ns=POWER_UP_NS)
    pattern.cycle(read(0, 0), read(0, 0))
    assert reset_release_ns(pattern) == POWER_UP_NS - PERIOD_NS / 2 - RESET_LEAD_NS == 30.0
    assert rst_n_source(pattern) == "vrst_n rst_n_src 0 pwl(0 0 30.000n 0 30.050n 1.2)"


def test_an_early_port_b_edge_moves_the_release():
    pattern = Pattern({(0, 0): 0}, start_ns=POWER_UP_NS)
    pattern.cycle(read(0, 0), read(0, 0), delay_b=-2.0)
    assert reset_release_ns(pattern) == 28.0


def test_short_patterns_keep_the_earliest_release():
    pattern = Pattern({(0, 0): 0}, start_ns=10.0)
    pattern.cycle(read(0, 0))
    assert reset_release_ns(pattern) == RESET_EARLIEST_NS


def test_a_pattern_without_cycles_releases_at_the_earliest():
    pattern = Pattern({(0, 0): 0})
    pattern.wake_from_standby(100.0, 50.0)
    assert reset_release_ns(pattern) == RESET_EARLIEST_NS
