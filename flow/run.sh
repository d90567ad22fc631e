#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 2
fi

exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  ELERIN_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
