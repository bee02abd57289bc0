#!/usr/bin/env bash
# Runs the self-checking testbench of seq in Icarus and prints its failure count.
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/seq/tb
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/seq_tb.vvp" -s seq_tb rtl/seq.sv tests/seq/seq_tb.sv
vvp -n "$out/seq_tb.vvp" > "$out/seq_tb.log"
grep '^FAIL' "$out/seq_tb.log" | head -20 || true

# A run that never reached its summary did not run.
grep -E '^(checks|failures) = [0-9]+$' "$out/seq_tb.log" || { echo "seq_tb: no summary, see $out/seq_tb.log" >&2; exit 1; }
