#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?usage: flow/run.sh RUN_FOLDER [ORFS target]}
target=${2:-finish}
run=$(realpath -m "$run")

case "$run/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow: run folder $run is inside the repository but not under build/" >&2; exit 2 ;;
esac
mkdir -p "$run"

# DESIGN FILES
# ORFS does not track its configuration, so every run starts from an empty folder.
rm -rf "$run/design" "$run/results" "$run/logs" "$run/reports" "$run/objects"
mkdir -p "$run/design/rtl"
cp "$root"/flow/{config.mk,constraint.sdc,post_cts.tcl,fastroute.tcl} "$run/design/"
cp "$root"/rtl/*.sv "$run/design/rtl/"

# FLOW
# abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp TERM=${TERM:-dumb}
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$run/design/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$run" \
  NUM_CORES=2 "$target" > "$run/flow.log" 2>&1 || {
  echo "flow: make $target failed, see $run/flow.log" >&2
  tail -n 30 "$run/flow.log" >&2
  exit 1
}
