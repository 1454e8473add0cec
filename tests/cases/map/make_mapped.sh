#!/usr/bin/env bash
# Mapped netlist fixture
set -euo pipefail
cd "$(dirname "$0")/../../.."
tests=${1:-build/cmake/opcorner_tests}

# Rerun the whole-flow test, which copies its mapped netlist here with a title line
echo "mapping the seven-cell test library with $tests"
OPCORNER_MAP_FIXTURE=$PWD/tests/cases/map/mapped.v "$tests" --gtest_filter=MapFlow.TestLibraryMapsAndProves
echo "wrote tests/cases/map/mapped.v"
echo "check that tests/cases/map/wrong_connection.patch still applies before you commit"
