#!/bin/sh
# Usage: flow/run.sh [WORK_DIR]   (default build/flow/orfs)
set -eu
: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow/orfs}

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

exec make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" finish
