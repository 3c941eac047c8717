#!/usr/bin/env bash
# Install build and test packages
set -euo pipefail
cd "$(dirname "$0")/.."

# Add system tools
if command -v apt-get >/dev/null; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync coreutils patch python3-venv >/dev/null
fi

# Add Python packages to a virtual environment under build/
# The system Python may be externally managed, where pip refuses to install, so the project keeps its own.
venv=build/venv
if [ ! -x "$venv/bin/python" ]; then
  python3 -m venv "$venv"
fi
"$venv/bin/python" -m pip install -q --disable-pip-version-check numpy scipy pytest gdstk matplotlib

# Check the tools that come with the machine
for tool in ngspice iverilog vvp signoff openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "missing OpenROAD-flow-scripts: FLOW_HOME is '${FLOW_HOME:-}'" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" >&2; exit 1; }
echo "install: done"
