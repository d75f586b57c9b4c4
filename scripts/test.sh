#!/usr/bin/env bash
# The README's test command (`make test`, which .ci/run calls).
# 1. The main job exactly as the README runs it, `make flow BUILD=build/ci`, its output
#    on the terminal and in build/ci.log; beside it, the tests that do not read its
#    outputs (kit DRC/LVS of planted layouts, the gates' edge cases, unit tests), so
#    that both cores work through the main job's serial stretches and the tests'
#    single process does not run alone at the end (doc/adr/0014).
# 2. Once both ended: their output, then the tests of the main job's outputs.
# The exit status is non-zero if any test failed (the main job's own status is a test).
set -uo pipefail
cd "$(dirname "$0")/.."
PY="${PY:-.venv/bin/python}"
BUILD_REL="${NECSA_CI_BUILD:-build/ci}"
mkdir -p build
rm -rf "$BUILD_REL" build/ci.status
start=$(date +%s)
(
    make --no-print-directory flow BUILD="$BUILD_REL" 2>&1 | tee build/ci.log
    echo "${PIPESTATUS[0]} $(( $(date +%s) - start ))" > build/ci.status
) &
job=$!
"$PY" -m pytest -q -ra --durations=15 -m "not mainjob" tests > build/tests-beside.log 2>&1
beside=$?
wait "$job"
echo "== the tests beside the main job (build/tests-beside.log)"
cat build/tests-beside.log
echo "== the tests of the main job's outputs"
NECSA_MAIN_JOB_RAN=build/ci.status NECSA_CI_BUILD="$BUILD_REL" "$PY" -m pytest -q -ra -m mainjob tests
after=$?
exit $(( beside != 0 || after != 0 ))
