#!/usr/bin/env bash
# Proves the skip controller's cells (cells/skipctl.spice) sequentially equal to rtl/skipctl.sv.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out="${SIGNOFF_DIR:-build/equivalence}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

for tool in python3 yosys sby yosys-abc; do
    command -v "$tool" >/dev/null || { echo "equivalence: $tool is not on PATH" >&2; exit 1; }
done
liberty="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
[ -f "$liberty" ] || { echo "equivalence: $liberty is missing" >&2; exit 1; }

# one proof: RTL as gold, a cell netlist as gate, both clock edges and the asynchronous resets
# through clk2fflogic, from any state of either side with EN low at the first step
prove() {
    local name=$1 netlist=$2
    cat >"$out/$name.sby" <<EOF
[options]
mode prove
multiclock on

[engines]
abc pdr

[script]
read_slang skipctl.sv
rename skipctl gold
read_liberty -ignore_miss_func $(basename "$liberty")
read_verilog $(basename "$netlist")
rename skipctl gate
setattr -mod -unset top gold
proc
miter -equiv -flatten -make_assert gold gate miter
read_verilog -formal -sv equivalence_start.sv
hierarchy -top equivalence_start
proc
flatten
opt_clean

[files]
$root/rtl/skipctl.sv
$root/rtl/equivalence_start.sv
$liberty
$netlist
EOF
    (cd "$out" && sby -f "$name.sby" >"$name.log" 2>&1) || true
    if grep -q 'DONE (PASS, rc=0)' "$out/$name.log"; then
        echo pass
    elif grep -q 'DONE (FAIL, rc=2)' "$out/$name.log"; then
        echo fail
    else
        echo undecided
    fi
}

# netlist of the cells that the circuit benches simulate
python3 rtl/netlist.py cells/skipctl.spice skipctl "$out/skipctl_cells.v"
result=$(prove skipctl "$out/skipctl_cells.v")

# the same with one gate changed, which the proof must reject
python3 rtl/netlist.py cells/skipctl.spice skipctl "$out/planted_cells.v" --swap xdsp=sky130_fd_sc_hd__xor2_1
planted=$(prove planted "$out/planted_cells.v")

case "$result" in
    pass) echo "mismatches = 0" ;;
    fail) echo "mismatches = 1"; grep -E 'failed assertion|Assert failed' "$out/skipctl.log" || true ;;
    *) echo "equivalence: the proof was not decided, see $out/skipctl.log" >&2; exit 1 ;;
esac
if [ "$planted" != fail ]; then
    echo "equivalence: the planted one-gate change was not rejected ($planted), see $out/planted.log" >&2
    exit 1
fi
echo "planted one-gate change (xdsp as xor2_1): rejected"
