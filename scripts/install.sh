#!/usr/bin/env bash
# Install build and test packages
set -euo pipefail

# Add system tools
if command -v apt-get >/dev/null; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync coreutils patch >/dev/null
fi

# Add Python packages
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy pytest gdstk matplotlib

# Check the tools that come with the machine
for tool in ngspice iverilog vvp signoff openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "missing OpenROAD-flow-scripts: FLOW_HOME is '${FLOW_HOME:-}'" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" >&2; exit 1; }
echo "install: done"
