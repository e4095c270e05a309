#!/usr/bin/env bash
# usage: benches/ctrl_icarus.sh tb|reset rtl|gl
# compiles the control block's Icarus bench on the RTL or on the routed netlist (make ctrl)
# with the kit's cell models, runs it in $SIGNOFF_DIR (or a temporary folder) and prints its figures
set -euo pipefail
cd "$(dirname "$0")/.."

bench=${1:-}
view=${2:-}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/ctrl/wealdamp_ctrl.v

case "$bench" in
    tb)    sources=(benches/ctrl_tb.sv model/wealdamp.sv) ;;
    reset) sources=(benches/ctrl_reset.sv) ;;
    *)     echo "ctrl_icarus: first argument must be tb or reset, got '$bench'" >&2; exit 2 ;;
esac
case "$view" in
    rtl) sources+=(rtl/wealdamp_ctrl.sv); defines=() ;;
    gl)  [ -s "$netlist" ] || { echo "ctrl_icarus: no routed netlist $netlist (make ctrl)" >&2; exit 1; }
         sources+=("$netlist"); defines=(-DGATE_LEVEL) ;;
    *)   echo "ctrl_icarus: second argument must be rtl or gl, got '$view'" >&2; exit 2 ;;
esac
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -s "$file" ] || { echo "ctrl_icarus: no cell models $file" >&2; exit 1; }
done
command -v iverilog >/dev/null && command -v vvp >/dev/null \
    || { echo "ctrl_icarus: Icarus Verilog (iverilog, vvp) is not installed" >&2; exit 1; }

dir=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$dir"
# the cell models' specify blocks warn once a cell; keep the log, print what is not that
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 "${defines[@]}" -o "$dir/$bench.vvp" \
        "${sources[@]}" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" >"$dir/iverilog.log" 2>&1; then
    grep -v 'Choosing typ expression' "$dir/iverilog.log" >&2
    echo "ctrl_icarus: iverilog failed on $bench ($view)" >&2
    exit 1
fi
grep -v 'Choosing typ expression' "$dir/iverilog.log" >&2 || true
vvp -n "$dir/$bench.vvp" | tee "$dir/vvp.log"
