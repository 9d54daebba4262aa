#!/usr/bin/env python3
"""logic: the port logic's self-checking bench in Verilator and its reset test in Icarus.

Builds tests/logic/port_bench.cpp around rtl/twinport_port.sv with Verilator
and runs it (directed cases, then random cycles from a fixed seed, each
output compared with a reference model), then runs tests/logic/port_reset.sv
on the same RTL in Icarus. Prints what the two simulations print, each
failure on its own line, and then

    failures = N          comparisons of the bench that failed
    unknown_outputs = N   output bits that were x or z at some point after reset was asserted

A missing tool, a compile error, a crashed simulation or a summary line that
is not found exits with 2 and prints no figure. Otherwise the exit code is 0,
so that the sign-off judges the figures; --strict exits with 1 when either
is above 0, for make logic-test.

Works in $SIGNOFF_DIR under the sign-off, else in build/logic (--out).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "twinport_port.sv"
BENCH = ROOT / "tests" / "logic" / "port_bench.cpp"
RESET = ROOT / "tests" / "logic" / "port_reset.sv"

SEED = 20261223
CYCLES = 10000

BENCH_SUMMARY = re.compile(r"(?m)^logic bench: (\d+) checks \(.*\), (\d+) failures$")
RESET_SUMMARY = re.compile(r"(?m)^logic reset: (\d+) checks of (\d+) output bits, (\d+) unknown sightings, (\d+) output bits unknown$")


class BenchError(Exception):
    pass


def tool(name, variable):
    """The tool from $VARIABLE, else from PATH."""
    path = os.environ.get(variable) or shutil.which(name)
    if not path or not os.access(path, os.X_OK):
        raise BenchError(f"{name} is not on PATH (or set {variable})")
    return path


def run(command, log, timeout, cwd=None, ok=(0,)):
    """Run a command with its output in log; a non-zero exit outside ok or a time-out raises BenchError."""
    try:
        done = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=timeout, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} took over {timeout} s; see {log}") from None
    except OSError as error:
        raise BenchError(f"{Path(command[0]).name} did not start: {error}") from None
    log.write_text(done.stdout)
    if done.returncode not in ok:
        tail = "\n".join(done.stdout.splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}\n{tail}")
    return done


def version(path, flag):
    done = subprocess.run([path, flag], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    return (done.stdout.splitlines() or ["unknown version"])[0].strip()


def logic_bench(out, seed, cycles):
    verilator = tool("verilator", "VERILATOR")
    print(f"# {version(verilator, '--version')}, seed {seed}, {cycles} random cycles", flush=True)
    objects = out / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    # default warnings only: a lint warning of -Wall, such as a bit left unused, is no reason to judge nothing
    run([verilator, "--cc", "--exe", "--build", "-j", "2", "--prefix", "Vtwinport_port", "--top-module", "twinport_port",
         "--x-assign", "unique", "--x-initial", "unique", "--Mdir", objects, "-o", "port_bench", RTL, BENCH],
        out / "verilator_build.log", timeout=600)
    done = run([objects / "port_bench", "--seed", seed, "--cycles", cycles], out / "port_bench.log", timeout=300, ok=(0, 1))
    print(done.stdout, end="", flush=True)
    found = BENCH_SUMMARY.search(done.stdout)
    if not found:
        raise BenchError(f"the bench printed no summary line; see {out / 'port_bench.log'}")
    failures = int(found[2])
    if (failures > 0) != (done.returncode == 1):
        raise BenchError(f"the bench exited with {done.returncode} after {failures} failures")
    return failures


def logic_reset(out):
    iverilog = tool("iverilog", "IVERILOG")
    # the vvp of the same installation, since a compiled file suits only its own runtime
    vvp = os.environ.get("VVP") or str(Path(iverilog).with_name("vvp"))
    if not os.access(vvp, os.X_OK):
        raise BenchError(f"no vvp beside {iverilog} (or set VVP)")
    print(f"# {version(iverilog, '-V')}", flush=True)
    compiled = out / "port_reset.vvp"
    compiled.unlink(missing_ok=True)
    run([iverilog, "-g2012", "-Wall", "-s", "port_reset", "-o", compiled, RESET, RTL], out / "iverilog_build.log", timeout=120)
    done = run([vvp, "-n", compiled], out / "port_reset.log", timeout=120)
    print(done.stdout, end="", flush=True)
    found = RESET_SUMMARY.search(done.stdout)
    if not found:
        raise BenchError(f"the reset test printed no summary line; see {out / 'port_reset.log'}")
    if int(found[2]) != 14 or int(found[1]) == 0:
        raise BenchError(f"the reset test checked {found[1]} times over {found[2]} output bits, not over all 14")
    return int(found[4])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    default_out = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    parser.add_argument("--out", type=Path, default=default_out, help="working folder (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the random cycles and of the power-up state")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="random cycles after the directed cases")
    parser.add_argument("--strict", action="store_true", help="exit with 1 when a figure is above 0")
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        failures = logic_bench(out, arguments.seed, arguments.cycles)
        unknown = logic_reset(out)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2
    # the figures come last, and only when both simulations ran and were read
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 1 if arguments.strict and (failures or unknown) else 0


if __name__ == "__main__":
    sys.exit(main())
