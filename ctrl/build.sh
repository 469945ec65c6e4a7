#!/usr/bin/env bash
# Build the controller: rtl/islant_ctrl.sv -> Yosys (ctrl/synth.ys) on the kit's sg13g2 cells ->
# <dir>/islant_ctrl.v -> Yosys's write_spice (ctrl/write_spice.py, ctrl/spice.tcl) ->
# <dir>/islant_ctrl.sp and <dir>/islant_go.sp.
# Usage: bash ctrl/build.sh OUTDIR      (the Makefile uses build/ctrl)
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: bash ctrl/build.sh OUTDIR" >&2
    exit 2
fi
HERE="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
ROOT="$(dirname "$HERE")"
mkdir -p "$1"
OUT="$(cd "$1" && pwd)"
: "${PDK_ROOT:?PDK_ROOT is not set}"
STD="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIB="$STD/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SPICE="$STD/spice/sg13g2_stdcell.spice"
RTL="$ROOT/rtl/islant_ctrl.sv"
PY="${PY:-$ROOT/.venv/bin/python}"
for f in "$LIB" "$SPICE" "$RTL" "$HERE/synth.ys" "$HERE/write_spice.py" "$HERE/spice.tcl"; do
    [ -f "$f" ] || { echo "build.sh: missing $f" >&2; exit 1; }
done
case "$LIB$RTL$OUT" in
    *@*|*' '*|*"|"*) echo "build.sh: paths may not hold @, | or spaces (they go into a Yosys script)" >&2; exit 1 ;;
esac

# abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp

# The script with its paths filled in; kept beside the netlist so the run can be repeated.
sed -e "s|@LIB@|$LIB|g" -e "s|@RTL@|$RTL|g" -e "s|@OUT@|$OUT|g" "$HERE/synth.ys" > "$OUT/synth.ys"
rm -f "$OUT/islant_ctrl.v" "$OUT/islant_ctrl.sp" "$OUT/islant_go.sp"
yosys -q -l "$OUT/yosys.log" -s "$OUT/synth.ys"

"$PY" "$HERE/write_spice.py" "$OUT/islant_ctrl.v" --kit-spice "$SPICE" --rtl "$RTL" \
    --outdir "$OUT" --module islant_ctrl --module islant_go
echo "build.sh: wrote $OUT/islant_ctrl.sp and $OUT/islant_go.sp"
