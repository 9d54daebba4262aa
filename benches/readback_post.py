"""Wrong read bits of a whole-macro bench, from the Q pins that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twinport import benches  # noqa: E402
from twinport.readback import check_awake, load_pins, misses  # noqa: E402
from twinport.sense_timing import bench_nodes, sae_pulse_errors, wordline_precharge_gaps  # noqa: E402
from twinport.waveform import WaveformError, value_at  # noqa: E402

PATTERNS = {"function": benches.function_pattern, "power": benches.power_pattern, "iref_ramp": benches.iref_pattern}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in PATTERNS:
        print(f"usage: readback_post.py {'|'.join(PATTERNS)}", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    pattern = PATTERNS[bench]()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = load_pins(folder / f"{bench}.data", bench_nodes(bench))
        supply = value_at(waves["time"], waves["vdd"], 1e-9)
        check_awake(waves, pattern.first_edges, supply)
        wrong = misses(waves, pattern.reads, supply)
        gaps = wordline_precharge_gaps(waves, pattern, supply) if bench == "function" else []
        pulses = sae_pulse_errors(waves, pattern, supply) if bench == "iref_ramp" else []
    except WaveformError as error:
        print(f"readback_post: {error}", file=sys.stderr)
        return 1

    for access, bit, expected, level in wrong:
        print(f"miss: port {access.port} edge {access.edge_ns:g} ns row {access.row} word {access.word} "
              f"bit {bit} expected {expected} at {level:.3f} V", file=sys.stderr)
    print(f"errors = {len(wrong)}")
    print(f"bits_checked = {4 * len(pattern.reads)}")
    if gaps:
        port, edge, kind, gap = min(gaps, key=lambda entry: entry[3])
        print(f"least gap: port {port} {kind} at {edge:g} ns", file=sys.stderr)
        print(f"wl_pre_gap_ps = {gap:.1f}")
    for port, edge, kind, rises in pulses:
        print(f"sae: port {port} {kind} at {edge:g} ns rose {rises} times", file=sys.stderr)
    if bench == "iref_ramp":
        print(f"sae_pulse_errors = {len(pulses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
