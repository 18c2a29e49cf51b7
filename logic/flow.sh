#!/usr/bin/env bash
# Durqan logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

[ -n "${FLOW_HOME:-}" ] || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }

work="${FLOW_WORK:-$PWD/build/flow}"
rm -rf "$work"
mkdir -p "$work"

# run every stage up to the final report
echo "flow: stock flow of $FLOW_HOME, work in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/logic/config.mk" WORK_HOME="$work" finish
