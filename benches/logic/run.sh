#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/benches/logic
rtl=$root/rtl/code_logic.sv
netlist=$root/build/logic/code_logic.v
kit_verilog=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

for tool in verilator iverilog vvp awk; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for file in "$rtl" "$netlist" "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v"; do
    [[ -s $file ]] || fail "$file is missing"
done
[[ $netlist -ot $rtl ]] && fail "$netlist is older than $rtl, so run make logic first"

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
else
    mkdir -p "$root/build"
    work=$(mktemp -d "$root/build/logic_bench.XXXXXX")
fi
cd "$work"

# self-checking bench on the RTL
# one translation unit at -O0 halves the compile time, and the run itself takes a second
verilator --binary --timing --build-jobs 1 -Mdir verilator --top-module logic_tb -o logic_tb \
    -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    "$bench/code_model.sv" "$bench/logic_tb.sv" "$rtl" >verilator.log 2>&1 \
    || { tail -30 verilator.log; fail "verilator could not build the bench"; }
./verilator/logic_tb >logic_tb.log 2>&1 \
    || { tail -30 logic_tb.log; fail "the bench did not finish"; }
grep -v '^- ' logic_tb.log || true
grep -Eq '^failures = [0-9]+$' logic_tb.log || fail "the bench printed no failure count"

# reset test on the RTL and the gate netlist
# Icarus can't parse the kit's specify blocks, and the timing checks there are what drive
# the delayed_ pins, so the copy drops the blocks and ties each delayed_ wire to its pin.
mkdir -p cells
awk '
/^[ \t]*specify/ { skip = 1 }
skip { if (/^[ \t]*endspecify/) skip = 0; next }
{ print }
/^[ \t]*wire[ \t]+delayed_/ {
    names = $0
    gsub(/wire|;|[ \t]/, "", names)
    count = split(names, wires, ",")
    for (k = 1; k <= count; k++) {
        pin = wires[k]
        sub(/^delayed_/, "", pin)
        printf "\tassign %s = %s;\n", wires[k], pin
    }
}' "$kit_verilog/sg13g2_stdcell.v" >cells/sg13g2_stdcell.v
cp "$kit_verilog/sg13g2_udp.v" cells/

reset_unknowns=0
for view in rtl gate; do
    if [[ $view == rtl ]]; then
        sources=("$rtl")
    else
        sources=("$netlist" cells/sg13g2_stdcell.v cells/sg13g2_udp.v)
    fi
    iverilog -g2012 -o "reset_$view.vvp" "$bench/code_model.sv" "$bench/reset_tb.sv" \
        "${sources[@]}" >"iverilog_$view.log" 2>&1 \
        || { cat "iverilog_$view.log"; fail "iverilog could not compile the $view reset test"; }
    vvp -n "reset_$view.vvp" >"reset_$view.log" 2>&1 \
        || { tail -30 "reset_$view.log"; fail "the $view reset test did not finish"; }
    count=$(sed -n 's/^reset test: \([0-9][0-9]*\) outputs unknown or wrong$/\1/p' "reset_$view.log")
    [[ -n $count ]] || { tail -30 "reset_$view.log"; fail "the $view reset test printed no count"; }
    grep -v '\$finish' "reset_$view.log" | sed "s/^/$view: /"
    reset_unknowns=$((reset_unknowns + count))
done
echo "reset_unknowns = $reset_unknowns"
