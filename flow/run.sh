#!/usr/bin/env bash
# pll_ctrl through OpenROAD-flow-scripts (asap7) into a work folder of its own
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-${SIGNOFF_DIR:-$ROOT/build}/flow}
CORES=${NUM_CORES:-2}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME is not a flow folder"; exit 2; }
case $(realpath -m "$WORK") in
    $(realpath "$FLOW_HOME")*) echo "flow: the work folder must lie outside FLOW_HOME"; exit 2 ;;
esac

# The final report saves pictures through OpenROAD's GUI, which crashes with no display.
export QT_QPA_PLATFORM=offscreen

rm -rf "$WORK"
mkdir -p "$WORK"

# GDS for the picture only; lvs is not a step of this flow
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" PROJECT_DIR="$ROOT" WORK_HOME="$WORK" \
    NUM_CORES="$CORES" \
    finish
