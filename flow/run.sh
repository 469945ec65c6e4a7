#!/usr/bin/env bash
# islant_ctrl through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, default /opt/orfs/flow),
# platform ihp-sg13g2, then its sign-off figures from the routed design, one Liberty corner at a time:
#     bash flow/run.sh            (from the repository's root; signoff's bench flow runs it)
# Work, logs, reports and results go to build/flow (ORFS's WORK_HOME), never inside $FLOW_HOME.
# Prints, as "name = number" (signoff's bench flow names them flow.NAME): setup_slack_slow_ns,
# hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, route_violations, output_skew_ps
# (flow/report.py, which fails on any report it cannot read). Exits non-zero if the flow fails or a
# figure can't be read. Two threads (NUM_CORES = 2, openroad -threads 2): the machine is shared.
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
WORK="$ROOT/build/flow"
PY="${PY:-$ROOT/.venv/bin/python}"
for f in "$FLOW_HOME/Makefile" "$ROOT/flow/config.mk" "$ROOT/flow/report.tcl" "$ROOT/flow/report.py"; do
    [ -f "$f" ] || { echo "flow/run.sh: missing $f" >&2; exit 1; }
done
command -v openroad >/dev/null || { echo "flow/run.sh: openroad is not on PATH" >&2; exit 1; }

# A fresh run each time: the figures never come from an earlier run's files.
rm -rf "$WORK"
mkdir -p "$WORK"
export ISLANT_ROOT="$ROOT"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 \
        > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "flow/run.sh: the ORFS flow failed; see $WORK/flow.log" >&2
    exit 1
fi
echo "flow/run.sh: ORFS flow took $(( $(date +%s) - start )) s on NUM_CORES=2 (log: build/flow/flow.log)" >&2

RES="$WORK/results/ihp-sg13g2/islant_ctrl/base"
LOGS="$WORK/logs/ihp-sg13g2/islant_ctrl/base"
PLAT="$FLOW_HOME/platforms/ihp-sg13g2/lib"
# Static timing of the routed design with its extracted parasitics, one corner loaded at a time.
for corner in slow fast; do
    case $corner in
        slow) lib="$PLAT/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$PLAT/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    ISLANT_CORNER=$corner ISLANT_LIB="$lib" ISLANT_ODB="$RES/6_final.odb" ISLANT_SPEF="$RES/6_final.spef" \
        ISLANT_SDC="$ROOT/flow/islant_ctrl.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$ROOT/flow/report.tcl" > "$WORK/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$WORK/sta_$corner.log" >&2; echo "flow/run.sh: STA at $corner failed" >&2; exit 1; }
done

"$PY" "$ROOT/flow/report.py" --sta-slow "$WORK/sta_slow.log" --sta-fast "$WORK/sta_fast.log" \
    --route-log "$LOGS/5_2_route.log"
