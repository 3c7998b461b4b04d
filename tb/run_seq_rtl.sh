#!/usr/bin/env bash
# Compile and run the sequencer's RTL bench (tb/st_seq_tb.sv) with Icarus Verilog.
# Run from anywhere (cd's to the project's root). Prints the bench's output; its last lines are
# "failures = N", "reset_unknowns = N" and "cycles = N". Compiled bench and log go to
# $SIGNOFF_DIR under signoff (the seq_rtl command bench), else to build/rtl.
# Exits non-zero if the bench cannot compile or run, or ends without those lines; a run with
# failures or unknown outputs exits 0 and the figures say so.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/st_seq_tb.vvp" rtl/st_seq.sv tb/st_seq_tb.sv
vvp -n "$out/st_seq_tb.vvp" | tee "$out/st_seq_tb.log"
tail -n 3 "$out/st_seq_tb.log" | head -n 1 | grep -q '^failures = [0-9]*$'      || { echo "error: bench ended without 'failures = N'" >&2; exit 1; }
tail -n 2 "$out/st_seq_tb.log" | head -n 1 | grep -q '^reset_unknowns = [0-9]*$' || { echo "error: bench ended without 'reset_unknowns = N'" >&2; exit 1; }
tail -n 1 "$out/st_seq_tb.log" | grep -q '^cycles = [0-9]*$'                    || { echo "error: bench ended without 'cycles = N'" >&2; exit 1; }
