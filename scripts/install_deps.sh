#!/bin/sh
# python packages of the measurement code and its tests, then the tools that the machine provides
set -eu

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

missing=""
for tool in yosys ngspice klayout magic netgen verilator iverilog openroad signoff make; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    echo "install_deps: not on PATH:$missing" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "install_deps: PDK_ROOT does not hold ihp-sg13g2" >&2
    exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "install_deps: FLOW_HOME does not hold OpenROAD-flow-scripts with ihp-sg13g2" >&2
    exit 1
fi
