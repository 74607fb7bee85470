#!/usr/bin/env bash
# Project set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Install missing system packages
missing=""
for tool in rsync patch; do
  command -v "$tool" >/dev/null || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "installing$missing"
  apt-get update -qq
  apt-get install -y -qq $missing
fi

# Check the tools that come with the machine
for tool in ngspice yosys iverilog klayout signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

# Install the measurement package with its test and plot extras
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -e ".[test,plot]"
echo "set-up done"
