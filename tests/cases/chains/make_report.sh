#!/usr/bin/env bash
# Canned OpenSTA report
set -euo pipefail
cd "$(dirname "$0")/../../.."
tests=${1:-build/cmake/opcorner_tests}

# Rerun the end-to-end test, which copies the report of its ring-slew run here
echo "timing the canned chain with $tests"
OPCORNER_CHAINS_FIXTURE=$PWD/tests/cases/chains/report.txt "$tests" --gtest_filter=Chains.PassesWithinBound
echo "wrote tests/cases/chains/report.txt"
