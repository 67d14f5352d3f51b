#!/usr/bin/env bash
# Packages the build, the tests and the benches use. The EDA tools and the PDK come with the machine.
set -euo pipefail

if command -v apt-get >/dev/null; then
  sudo_cmd=""
  [ "$(id -u)" -eq 0 ] || sudo_cmd="sudo"
  $sudo_cmd apt-get update -qq
  $sudo_cmd apt-get install -y -qq make rsync
fi
python3 -m pip install -q numpy pytest matplotlib

# xschem exits without a netlist when HOME has no .xschem
mkdir -p "$HOME/.xschem"

for tool in xschem ngspice iverilog yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT"; exit 1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no d_cosim library for Icarus"; exit 1; }
