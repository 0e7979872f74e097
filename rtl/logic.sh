#!/usr/bin/env bash
# The skip controller's bench around the model (Icarus, and Verilator on the same sources), then
# its reset test in Icarus.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

for tool in iverilog vvp verilator make; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done
bench=(rtl/skipctl.sv model/withy_pump.sv rtl/skipctl_tb.sv)
reset=(rtl/skipctl.sv rtl/skipctl_reset_tb.sv)
for file in "${bench[@]}" "${reset[@]}"; do
    [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done

# the one figure that a log must print, exactly once
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
        echo "logic: no single '$name' in $log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
    echo "$value"
}

# bench in Icarus
iverilog -g2012 -s skipctl_tb -o "$out/bench.vvp" "${bench[@]}"
vvp -n "$out/bench.vvp" >"$out/bench_icarus.log"
icarus=$(figure failures "$out/bench_icarus.log")
grep -v '^failures = ' "$out/bench_icarus.log" | sed 's/^/icarus: /'

# bench in Verilator
# ZERODLY is the bench's own delay taken from a task argument
verilator --binary --timing -j 2 -Wno-fatal -Wno-ZERODLY --top-module skipctl_tb \
    -Mdir "$out/verilator" -o skipctl_tb "${bench[@]}" >"$out/verilator_build.log" 2>&1 ||
    { tail -n 30 "$out/verilator_build.log" >&2; echo "logic: Verilator did not compile the bench" >&2; exit 1; }
"$out/verilator/skipctl_tb" >"$out/bench_verilator.log"
verilated=$(figure failures "$out/bench_verilator.log")
grep -vE '^failures = |^- ' "$out/bench_verilator.log" | sed 's/^/verilator: /'

# reset test in Icarus
iverilog -g2012 -s skipctl_reset_tb -o "$out/reset.vvp" "${reset[@]}"
vvp -n "$out/reset.vvp" >"$out/reset.log"
unknown=$(figure unknown_outputs "$out/reset.log")
grep -v '^unknown_outputs = ' "$out/reset.log" | sed 's/^/reset: /'

echo "failures = $((icarus + verilated))"
echo "unknown_outputs = $unknown"
