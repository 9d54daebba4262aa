#!/usr/bin/env python3
"""The port logic through the stock OpenROAD flow on ihp-sg13g2, at its slow and fast corners.

The run goes in FOLDER, build/flow unless signoff gives the bench a folder of its own.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.flow import (CORNERS, FlowError, clock_period, order_checks, read_text, route_violations,  # noqa: E402
                          worst_slacks)

CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
NETLIST = ROOT / "build" / "rtl" / "twinport_port.v"
STAGE = Path("ihp-sg13g2") / "twinport_port" / "base"


def run_make(flow_home, folder, targets, log_name, extra=()):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"PORT_NETLIST={NETLIST}", "NUM_CORES=1", *extra, *targets]
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed with {result.returncode}, see {folder / log_name}")
    return read_text(folder / log_name)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("folder", nargs="?", type=Path, default=default)
    folder = parser.parse_args().folder.resolve()

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        if not NETLIST.is_file():
            raise FlowError(f"{NETLIST.relative_to(ROOT)} is missing, run make logic")

        # a fresh run each time
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(folder / part, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)

        run_make(flow_home, folder, ["finish"], "flow.log")
        timing = run_make(flow_home, folder, ["run"], "timing.log",
                          [f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=7_timing"])

        logs = folder / "logs" / STAGE
        reports = folder / "reports" / STAGE
        violations = route_violations(read_text(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))
        setup, hold, slacks = worst_slacks(timing)
        period = clock_period(timing)
        order = {corner: order_checks(read_text(reports / f"7_order_{corner}.json"), period) for corner in CORNERS}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        latest = min(order[corner], key=lambda register: order[corner][register]["slack"])
        check = order[corner][latest]
        print(f"{corner}: setup {slacks[(corner, 'setup')]:.3f} ns, hold {slacks[(corner, 'hold')]:.3f} ns, "
              f"register {latest.removesuffix('/CLK')} settles {1e3 * check['lag']:.1f} ps after go "
              f"with {1e3 * check['allowed']:.0f} ps allowed")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    least = min(check["slack"] for checks in order.values() for check in checks.values())
    print(f"row_order_slack_ps = {1e3 * least:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
