#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Decoder through the stock flow, with its figures
# ----------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi

ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
WORK=$(cd "$1" && pwd)
PYTHON=${PYTHON:-$ROOT/build/venv/bin/python}
LOG=$WORK/flow.log
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

STAMP=$WORK/flow.done
INPUTS="rtl/lp_decode.sv flow/config.mk flow/lp_decode.sdc flow/io_pins.tcl flow/corner_slack.tcl flow/run.sh"

# ---------------------------------------------------------------- stock flow
# The flow runs in WORK_HOME and leaves FLOW_HOME as installed. The calling
# make's flags are dropped, so that its OUT never reaches the flow's make.
# abc hangs with a long TMPDIR, so Yosys gets /tmp.
orfs() {
    if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" "$@" >> "$LOG" 2>&1; then
        echo "flow: make $* failed, see $LOG" >&2
        tail -n 20 "$LOG" >&2
        exit 1
    fi
}

rm -rf "$STAMP" "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results"
: > "$LOG"
start=$SECONDS

orfs all
orfs drc
orfs run RUN_SCRIPT="$ROOT/flow/corner_slack.tcl" RUN_LOG_NAME_STEM=6_corner_slack

echo "flow: $((SECONDS - start)) s" >> "$LOG"

# ---------------------------------------------------------------- figures
# The stamp holds the digests of the run's inputs and is written last, so
# that a reader can tell a finished run of today's sources from any other.
cd "$ROOT"
sha256sum $INPUTS > "$STAMP.part"
mv "$STAMP.part" "$STAMP"
"$PYTHON" -m ladder_pulse.flow_report --run "$WORK"
