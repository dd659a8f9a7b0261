#!/usr/bin/env bash
# The stock ORFS flow on the Maucap sequencer, into WORK: flow/run.sh WORK [TARGET...]
set -euo pipefail
[ $# -ge 1 ] || { echo "usage: flow/run.sh WORK [TARGET...]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(finish)
case "$work/" in
  "$root/"|"$root"/rtl/*|"$root"/flow/*) echo "flow/run.sh: WORK must not be the source tree" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: '$tool' is not on PATH" >&2; exit 1; }
done
# the tools' own settings and caches stay in WORK, also with an empty HOME
mkdir -p "$work/home"
export HOME="$work/home" MAUCAP_ROOT="$root"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" "${targets[@]}"
