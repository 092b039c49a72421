#!/usr/bin/env bash
# Installs what the build and the tests use; the README's set-up command and .ci/run both call it.
set -euo pipefail
cd "$(dirname "$0")/.."

# preinstalled EDA tools: checked, not fetched
for tool in ngspice iverilog vvp signoff make python3 magic netgen klayout openroad yosys; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool $tool" >&2; exit 1; }
done
[ -r "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder" >&2; exit 1; }

# Debian packages (patch applies the planted test bugs to copies); apt's own candidate version
missing=()
for package in patch; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi

python3 -m pip install -q --disable-pip-version-check -r requirements.txt
