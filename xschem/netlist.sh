#!/usr/bin/env bash
set -euo pipefail

leaves=${LEAVES:-leaves}
schdir=${SCHDIR:-xschem}
out=${OUT:-build/xschem}
pdk=${PDK_ROOT:-/opt/pdk}
rc=$pdk/sky130A/libs.tech/xschem/xschemrc
gen=$(dirname "$0")/sch_from_spice.py

die() { echo "netlist.sh: $*" >&2; exit 1; }

[ $# -ge 1 ] || die "usage: xschem/netlist.sh CELL..."
[ -f "$rc" ] || die "$rc: no xschemrc (is PDK_ROOT right?)"
command -v xschem >/dev/null || die "xschem is not installed"
[ -n "${HOME:-}" ] || die "HOME is not set"
for cell in "$@"; do
    [ -f "$leaves/$cell.spice" ] || die "$leaves/$cell.spice: no such leaf"
done
# without ~/.xschem some runs exit 1 and write no netlist
mkdir -p "$HOME/.xschem" "$schdir" "$out"
export PDK_ROOT=$pdk

for cell in "$@"; do
    leaf=$leaves/$cell.spice
    python3 "$gen" "$leaf" "$schdir" || die "$leaf: no schematic written"
    net=$out/$cell.spice
    log=$out/$cell.log
    rm -f "$net" "$out/$cell.sub.spice"
    if ! xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory' \
            -o "$(cd "$out" && pwd)" "$schdir/$cell.sch" >"$log" 2>&1; then
        cat "$log" >&2
        die "$cell: xschem failed (log in $log)"
    fi
    [ -s "$net" ] || { cat "$log" >&2; die "$cell: xschem wrote no netlist $net"; }
    python3 "$gen" --check "$leaf" "$net" || die "$cell: $net differs from $leaf"
    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$/.ends/' -e '/^\.end$/d' \
        "$net" >"$out/$cell.sub.spice"
    rm -f "$log"
    echo "netlist.sh: $net, $out/$cell.sub.spice"
done
