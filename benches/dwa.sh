#!/usr/bin/env bash
# ==========================================================================
# dwa.sh  DWA testbench in Verilator and reset test in Icarus
# ==========================================================================
set -euo pipefail

work="${SIGNOFF_DIR:-build/dwa_bench}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/verilator" "$work/dwa_reset"
trap 'echo "dwa.sh: step at line $LINENO failed, logs in $work" >&2' ERR

# Self-checking testbench
verilator --binary --timing --top-module dwa_tb -Mdir "$work/verilator" -o dwa_tb \
    tb/dwa_tb.sv rtl/dwa.sv > "$work/verilator_build.log" 2>&1
"$work/verilator/dwa_tb" > "$work/dwa_tb.log" 2>&1

# Reset test
iverilog -g2012 -o "$work/dwa_reset" tb/dwa_reset_tb.sv rtl/dwa.sv > "$work/iverilog_build.log" 2>&1
vvp -n "$work/dwa_reset" > "$work/dwa_reset.log" 2>&1

# Figures
# Each must appear exactly once in its log, so a run that stopped early
# cannot pass.
figure() {
    local name="$1" log="$2" lines
    lines="$(grep -E "^$name = [0-9]+$" "$log" || true)"
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "dwa.sh: no single '$name' line in $log" >&2
        return 1
    fi
    echo "$lines"
}

failures="$(figure failures "$work/dwa_tb.log")"
checked="$(figure checked "$work/dwa_tb.log")"
unknown="$(figure unknown_outputs "$work/dwa_reset.log")"
printf '%s\n' "$failures" "$checked" "$unknown"
