#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic.sh : compile and run the ctrl bench or reset test
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
# under signoff the run folder keeps the compiled benches
build="${SIGNOFF_DIR:-$(mktemp -d)}"
mode="${1:-bench}"
mkdir -p "$build"

case "$mode" in
  bench)
    iverilog -g2012 -o "$build/tb_ctrl.vvp" "$root"/model/*.sv "$root"/rtl/*.sv "$root/tb/tb_ctrl.sv"
    # an own +cases= ahead of the project's table wins
    vvp -n "$build/tb_ctrl.vvp" "${@:2}" +cases="$root/tests/cases/logic_scenarios.txt"
    ;;
  reset)
    iverilog -g2012 -o "$build/reset_test.vvp" "$root"/rtl/*.sv "$root/tb/reset_test.sv"
    vvp -n "$build/reset_test.vvp"
    ;;
  *)
    echo "usage: run_logic.sh [bench [+first=N +last=N +cases=FILE] | reset]" >&2
    exit 2
    ;;
esac
