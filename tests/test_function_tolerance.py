import importlib.util
from pathlib import Path

from twinport.benches import function_pattern
from twinport.pattern import PERIOD_NS, Pattern, read, write

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_benches", ROOT / "scripts" / "make_benches.py")
make_benches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_benches)


def tight_at(windows, time_ns):
    return any(begin <= time_ns <= end for begin, end in windows)


def test_every_access_is_tight_where_its_wordline_shuts():
    pattern = function_pattern()
    windows = make_benches.tight_windows(pattern)
    for edge, access_a, access_b in pattern.cycles:
        for access in (access_a, access_b):
            if access is not None:
                begin, end = make_benches.TIGHT_AFTER_EDGE_NS[access.kind]
                assert tight_at(windows, edge + begin) and tight_at(windows, edge + end)


def test_power_up_and_standby_to_the_next_edge_are_tight():
    pattern = function_pattern()
    windows = make_benches.tight_windows(pattern)
    assert windows[0] == (0.0, pattern.cycles[0][0])
    (sleep, wake), = pattern.sleep_windows
    next_edge = min(edge for edge, _, _ in pattern.cycles if edge > wake)
    assert (sleep, next_edge) in windows


def test_idle_half_cycles_are_loose():
    pattern = Pattern({(0, 0): 0, (1, 0): 0}, start_ns=50.0)
    pattern.cycle(read(0, 0), read(1, 0))
    pattern.cycle(write(0, 0, 0x5))
    windows = make_benches.tight_windows(pattern)
    assert windows == [(0.0, 50.0), (51.0, 53.5), (65.3, 67.3)]
    assert not tight_at(windows, 50.0 + PERIOD_NS - 0.5)


def test_steps_alternate_and_the_deck_stops_at_each():
    pattern = function_pattern()
    steps = make_benches.tolerance_steps(pattern)
    times = [time for time, _ in steps]
    assert times == sorted(times) and times[-1] < pattern.stop_ns
    tolerances = [tolerance for _, tolerance in steps]
    assert tolerances[0::2] == [make_benches.LOOSE_RELTOL] * len(tolerances[0::2])
    assert tolerances[1::2] == [make_benches.TIGHT_RELTOL] * len(tolerances[1::2])
    deck = make_benches.function_deck()
    assert deck.count("stop when time gt ") == len(steps)
    assert deck.count("\nrun\n") == 1
    assert f"reltol={make_benches.TIGHT_RELTOL}\n.tran" in deck


def test_other_decks_run_in_one_piece():
    for deck in (make_benches.power_deck(), make_benches.iref_ramp_deck()):
        assert "stop when" not in deck and deck.count("\nrun\n") == 1
