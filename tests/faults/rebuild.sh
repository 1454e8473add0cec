#!/usr/bin/env bash
# Rebuild opcorner in a fault copy and rerun one stage
set -euo pipefail

# Build only the tool, in a folder of its own, through the ccache that the copy carries
export CCACHE_DIR=$PWD/build/ccache CCACHE_BASEDIR=$PWD
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/fault --target opcorner -j 2 >/dev/null

# Rerun the stage that the patch touches
build/fault/opcorner "$@"
