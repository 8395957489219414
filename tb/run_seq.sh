#!/usr/bin/env bash
# The sequencer's bench in Icarus: the self-checking bench against the model of the sequence
# (prints failures = N) and the reset test from unknown registers (prints unknowns = N).
# Exits non-zero when either bench fails to compile, to run, or to print its figure.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/seq
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "run_seq: iverilog is not on PATH" >&2; exit 1; }
for top in dapple_seq_tb dapple_seq_reset_tb; do
    iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" rtl/dapple_seq.sv tb/dapple_seq_tb.sv
    vvp -n "$out/$top.vvp" | tee "$out/$top.log"
done
grep -q '^failures = [0-9]\+$' "$out/dapple_seq_tb.log" || { echo "run_seq: no failures figure" >&2; exit 1; }
grep -q '^unknowns = [0-9]\+$' "$out/dapple_seq_reset_tb.log" || { echo "run_seq: no unknowns figure" >&2; exit 1; }
