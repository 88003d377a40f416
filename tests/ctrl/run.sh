#!/usr/bin/env bash
# Ready logic testbenches
set -euo pipefail
cd "$(dirname "$0")/../.."

root="$PWD"
out="$root/build/ctrl"
netlist="$root/build/flow/results/ihp-sg13g2/filtemp_ctrl/base/6_final.v"
kit_verilog="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

case "${1:-}" in
  "") gates=0 ;;
  --gates) gates=1 ;;
  *) echo "usage: tests/ctrl/run.sh [--gates]" >&2; exit 2 ;;
esac

mkdir -p "$out"
cd "$out"
start=$(date +%s%N)

# Run one compiled bench, showing its progress, and print its figures through a sed script
# Fails when the run lacks one of the named figures.
run_bench() {
  local name="$1" rename="$2"
  shift 2
  vvp -n "$name.vvp" | tee "$name.log" | grep --line-buffered -E "^(run|FAIL)" || true
  for figure in "$@"; do
    grep -qE "^$figure = " "$name.log" || { echo "run.sh: no $figure in build/ctrl/$name.log" >&2; exit 1; }
  done
  grep -E "^[a-z_]+ = [-0-9.]+$" "$name.log" | sed -nE "$rename"
}

if [ "$gates" = 0 ]; then
  # Run the random testbench at the planned count, then at an odd one for the count's width
  echo "run: random testbench on the RTL, COUNT = 16"
  iverilog -g2012 -o tb_16.vvp "$root/tests/ctrl/filtemp_ctrl_tb.sv" "$root/rtl/filtemp_ctrl.sv"
  run_bench tb_16 p failures checks

  echo "run: random testbench on the RTL, COUNT = 37"
  iverilog -g2012 -P filtemp_ctrl_tb.COUNT=37 -o tb_37.vvp \
    "$root/tests/ctrl/filtemp_ctrl_tb.sv" "$root/rtl/filtemp_ctrl.sv"
  run_bench tb_37 "s/^(failures|checks) = /\\1_count37 = /p" failures checks

  # Run the reset test
  echo "run: reset test on the RTL"
  iverilog -g2012 -o reset.vvp "$root/tests/ctrl/filtemp_ctrl_reset_tb.sv" "$root/rtl/filtemp_ctrl.sv"
  run_bench reset p unknown_outputs
else
  [ -s "$netlist" ] || { echo "run.sh: no routed netlist, run flow/ctrl.sh first" >&2; exit 1; }

  # Copy the kit's cell models without their timing
  # Icarus cannot read the specify blocks, which also drive the cells' delayed_ inputs.
  python3 - "$kit_verilog/sg13g2_stdcell.v" cells_functional.v <<'PYTHON'
import re
import sys

text = open(sys.argv[1]).read()
text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)
text = re.sub(r"^\s*wire\s+delayed_[^;]*;",
              lambda match: match.group(0) + "".join(f"\n\tassign delayed_{name} = {name};"
                                                     for name in re.findall(r"delayed_(\w+)", match.group(0))),
              text, flags=re.M)
open(sys.argv[2], "w").write(text)
PYTHON
  models=("$netlist" cells_functional.v "$kit_verilog/sg13g2_udp.v")

  echo "run: random testbench on the routed netlist"
  iverilog -g2012 -DGATE_LEVEL -o gate_tb.vvp "$root/tests/ctrl/filtemp_ctrl_tb.sv" "${models[@]}"
  run_bench gate_tb "s/^/gate_/p" failures checks

  echo "run: reset test on the routed netlist"
  iverilog -g2012 -DGATE_LEVEL -o gate_reset.vvp "$root/tests/ctrl/filtemp_ctrl_reset_tb.sv" "${models[@]}"
  run_bench gate_reset "s/^/gate_/p" unknown_outputs
fi

elapsed=$(( ($(date +%s%N) - start) / 1000000 ))
printf 'bench_seconds = %d.%03d\n' $((elapsed / 1000)) $((elapsed % 1000))
