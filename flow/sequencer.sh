#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-$root/build/sequencer_flow}"         # run folder, never inside a tracked folder

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
for file in "$FLOW_HOME/Makefile" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"; do
  [[ -e "$file" ]] || { echo "sequencer.sh: $file not found" >&2; exit 2; }
done
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "sequencer.sh: $tool not found" >&2; exit 2; }
done

# Yosys's abc hangs with a long TMPDIR or with TERM unset or dumb.
export TMPDIR=/tmp
[[ -n "${TERM:-}" && "$TERM" != dumb ]] || export TERM=xterm

# More than two threads only add CPU time on a block this small.
cores="$(nproc)"
(( cores <= 2 )) || cores=2

# A run starts clean, because make does not see a changed config.mk or SDC.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores"
