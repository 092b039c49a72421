#!/usr/bin/env bash
set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
THREADS=2

die() { echo "seq_flow.sh: ERROR: $*" >&2; exit 1; }

# WORK FOLDER
# The stock flow is run from here with its outputs under WORK_HOME, so nothing is written
# into $FLOW_HOME or the repository.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    WORK=$SIGNOFF_DIR
    mkdir -p "$WORK" || die "cannot make $WORK"
    rm -rf "$WORK"/{logs,objects,reports,results} "$WORK"/sky130hd.lydrc "$WORK"/flow.log
else
    WORK=$ROOT/build/flow
    rm -rf "$WORK" && mkdir -p "$WORK" || die "cannot make a fresh $WORK"
fi
[ -n "${FLOW_HOME:-}" ] && [ -r "$FLOW_HOME/Makefile" ] || die "FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || die "PDK_ROOT holds no sky130A"

# KLAYOUT DRC ON ONE THREAD
# The platform's deck asks for four threads: a run-time copy asks for one.
DECK=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$DECK" >"$WORK/sky130hd.lydrc" || die "cannot copy $DECK"
grep -qx 'threads(1)' "$WORK/sky130hd.lydrc" || die "no threads() line to set in $DECK"

# SYNTHESIS TO DETAILED ROUTE, GDS AND DRC
export SEQ_ROOT=$ROOT SEQ_WORK=$WORK
(cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" NUM_CORES=$THREADS finish drc) >"$WORK/flow.log" 2>&1 \
    || { tail -30 "$WORK/flow.log" >&2; die "the flow failed (log $WORK/flow.log)"; }

# FIGURES
# violations adds the detailed router's DRC count (logs/.../5_2_route.json), the antenna
# checker's violating nets and pins after routing (reports/.../drt_antennas.log) and KLayout's
# DRC count on the final GDS (reports/.../6_drc_count.rpt). The slacks come from
# reports/.../seq_corner_slack.rpt, written by flow/corner_slack.tcl on the routed and
# extracted layout.
python3 "$ROOT/flow/figures.py" "$WORK" || die "the flow's reports could not be read"
