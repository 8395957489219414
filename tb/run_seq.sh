#!/usr/bin/env bash
# ==============================================================================
# run_seq.sh: the sequencer's two benches in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/seq
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "run_seq: iverilog is not on PATH" >&2; exit 1; }

# ---- self-checking bench, then reset from unknown registers ----
for top in dapple_seq_tb dapple_seq_reset_tb; do
    iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" rtl/dapple_seq.sv tb/dapple_seq_tb.sv
    vvp -n "$out/$top.vvp" | tee "$out/$top.log"
done

# ---- each bench must print its figure ----
grep -q '^failures = [0-9]\+$' "$out/dapple_seq_tb.log" || { echo "run_seq: no failures figure" >&2; exit 1; }
grep -q '^unknowns = [0-9]\+$' "$out/dapple_seq_reset_tb.log" || { echo "run_seq: no unknowns figure" >&2; exit 1; }
