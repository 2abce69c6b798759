#!/usr/bin/env bash
# Make sure every tool ITSEL runs is on this machine; install from Debian what is
# missing (apt-get works as root).  OpenROAD/OpenSTA have no Debian package: they
# come with the machine image, and their absence is an error here.
set -euo pipefail
declare -A pkg=( [ngspice]=ngspice [magic]=magic [netgen]=netgen-lvs [klayout]=klayout
                 [iverilog]=iverilog [yosys]=yosys )
missing=()
for t in "${!pkg[@]}"; do command -v "$t" >/dev/null 2>&1 || missing+=("${pkg[$t]}"); done
if [ ${#missing[@]} -gt 0 ]; then
  echo "tools: installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
for t in openroad sta; do
  command -v "$t" >/dev/null 2>&1 || { echo "tools: $t not found (comes with the machine image)"; exit 1; }
done
: "${PDK_ROOT:?tools: PDK_ROOT is not set (nokit)}"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "tools: nokit: no ihp-sg13g2 under $PDK_ROOT"; exit 1; }
echo "tools: ngspice magic netgen klayout iverilog yosys openroad sta present; kit $PDK_ROOT/ihp-sg13g2"
