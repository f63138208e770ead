#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# stock flow of the kit from a clean start, two cores, into build/flow
rm -rf build/flow
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/build/flow" NUM_CORES=2
