#!/usr/bin/env bash
set -u -o pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
cores=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS AND KIT
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "the flow in $FLOW_HOME has no ihp-sg13g2 platform"
for corner in slow_1p08V_125C fast_1p32V_m40C typ_1p20V_25C; do
  [ -f "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib" ] \
    || fail "no ihp-sg13g2 standard-cell Liberty for $corner under $PDK_ROOT"
done
for tool in openroad yosys klayout tclsh; do
  command -v $tool >/dev/null || fail "$tool is not on the PATH"
done

# SYNTHESIS
make --no-print-directory -s gates || fail "make gates failed"

# STOCK FLOW
# The kit's minimal DRC deck runs on the final GDS beside the flow's own checks.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES=$cores finish drc >"$work/make.log" 2>&1 \
  || { tail -30 "$work/make.log"; fail "the flow stopped, see build/flow/make.log"; }
echo "flow: finished in $((SECONDS - start)) s on $cores cores"

# FIGURES
tclsh flow/figures.tcl "$work" || fail "the flow's reports could not be read"
