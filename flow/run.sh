#!/bin/sh
# usage: flow/run.sh [WORK_FOLDER], by default $SIGNOFF_DIR
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
  "$FLOW_HOME"/*) echo "flow: refusing to run inside $FLOW_HOME" >&2; exit 1 ;;
esac
cd "$work"

# a calling make's flags stay out of the flow's own make
orfs() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

# the flow keeps finished stages, so every run starts clean
rm -rf logs objects reports results

# the flow's own lvs target fails as installed and is not run
if ! orfs >flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# worst slack per corner on the routed, extracted design
if ! orfs run RUN_SCRIPT="$root/flow/slack.tcl" >slack.log 2>&1; then
  tail -n 30 slack.log >&2
  echo "flow: timing of the routed design failed, see $work/slack.log" >&2
  exit 1
fi

cd "$root"
python3 -m flow.report "$work/logs/ihp-sg13g2/phase_acc/base" "$work/reports/ihp-sg13g2/phase_acc/base"
