#!/usr/bin/env bash
# ==============================================================================
# setup.sh  --  installs the packages that the build and tests use
# ==============================================================================
set -euo pipefail

missing=""
for package in tcl8.6 tcllib make; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# scipy only serves the test that compares the evolution with scipy's. A
# distribution's python3 refuses pip, and Debian ships scipy as a package.
if ! python3 -c 'import scipy' 2>/dev/null; then
    if ! python3 -m pip install --quiet scipy 2>/dev/null; then
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-scipy
    fi
fi

for tool in ngspice xschem iverilog vvp klayout magic netgen yosys openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] \
    || { echo "setup: FLOW_HOME does not hold the stock flow's ihp-sg13g2 platform"; exit 1; }
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null \
    || { echo "setup: ${PYTHON_EXE:-python3} has no klayout module"; exit 1; }
mkdir -p "$HOME/.xschem"
