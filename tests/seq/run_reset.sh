#!/usr/bin/env bash
# Runs the reset test of seq in Icarus on the RTL and on the kit-cell netlist, and prints the
# number of outputs left unknown (both views added).
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/seq/reset
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
make -s -f mk/seq.mk build/seq/seq_hd.v

iverilog -g2012 -o "$out/rtl.vvp" -s seq_reset rtl/seq.sv tests/seq/seq_reset.sv
# The kit's models without timing, so that a flop's X comes from its state alone.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY='#0.1' -I "$kit" -o "$out/netlist.vvp" -s seq_reset \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" build/seq/seq_hd.v tests/seq/seq_reset.sv

total=0
for view in rtl netlist; do
  vvp -n "$out/$view.vvp" > "$out/$view.log"
  grep '^UNKNOWN' "$out/$view.log" | sed "s/^/$view: /" || true
  count=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$out/$view.log")
  [[ -n $count ]] || { echo "seq_reset: the $view run gave no count, see $out/$view.log" >&2; exit 1; }
  echo "unknown_outputs_$view = $count"
  total=$((total + count))
done
echo "unknown_outputs = $total"
