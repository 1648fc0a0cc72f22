#!/usr/bin/env bash
# The project's test command: unit tests, the CI sample characterised afresh on plain and on
# extracted netlists and merged with the committed files of the other cells, every Liberty and
# macro library read by OpenSTA and Yosys, the small design mapped with the plain library, the
# rings of every inverting cell, a plot of each sample cell, the kit median of each extracted
# cell, and the whole sign-off of both configurations (with their energy, scaling and ring benches)
# and the pending list.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-2}
corner=tt_025C_1v80

cmake -S . -B build -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build build -j "$jobs"
# A unit test that fails and stays in stands on signoff/pending as plan:test:SUITE.NAME. It runs
# apart, is printed as a listed miss, and fails this script once it passes, so that its row goes.
listed=$(sed -n 's/^plan:test:\([A-Za-z0-9_]*\.[A-Za-z0-9_]*\)[[:space:]].*/\1/p' signoff/pending)
if [ -n "$listed" ]; then
  (cd build && ctest -j "$jobs" --output-on-failure -E "^($(echo $listed | tr ' ' '|'))\$")
  for name in $listed; do
    if build/unripple_tests --gtest_filter="$name" > "build/listed_miss_$name.log" 2>&1; then
      echo "test: $name passes now; remove its plan:test row from signoff/pending"
      exit 1
    fi
    grep -q "^\[  FAILED  \] $name" "build/listed_miss_$name.log" ||
      { echo "test: listed miss $name did not run"; cat "build/listed_miss_$name.log"; exit 1; }
    echo "test: listed miss $name still fails (build/listed_miss_$name.log)"
  done
else
  (cd build && ctest -j "$jobs" --output-on-failure)
fi

# characterised afresh: no cache, database, library or report of an earlier run is kept
rm -rf build/cache build/char build/lib build/runs build/reports build/check build/netlists build/ro build/verilog
build/unripple char --cells tests/cases/ci_cells.txt --corner $corner --netlist plain -j "$jobs" \
  --report build/reports/$corner/char_ci_sample.md --scaling-report build/reports/$corner/scaling_ci_sample.md \
  --compact-report build/reports/$corner/compact_ci_sample.md
build/unripple lib --cells tests/cases/ci_cells.txt --release lib/cells.txt --committed lib/unripple_tt.lib \
  --corner $corner -o build/lib/unripple_tt.lib --macro build/lib/unripple_tt_macro.lib
scripts/read_views.sh build/lib/unripple_tt.lib build/lib/$corner/*.lib build/lib/unripple_tt_macro.lib
scripts/map_design.py tests/cases/small_design.v build/lib/unripple_tt.lib build/reports/$corner/mapping.md
# a 13-stage ring of every inverting cell on that library: OpenSTA reads each chain with its SPEF
# and SDF and Icarus runs each ring with its SDF; the ring benches of signoff/unripple.toml run
# unripple check on every ring
scripts/read_rings.sh build/lib/unripple_tt.lib tests/cases/rings.txt build/reports/$corner/rings_ci.md

for cell in $(grep -v '^#' tests/cases/ci_cells.txt); do
  build/unripple plot --cell "$cell" --arc A
done

# the sample on extracted netlists; signoff's energy and scaling benches check it at unseen points
build/unripple char --cells tests/cases/ci_cells_extracted.txt --corner $corner --netlist extracted -j "$jobs" \
  --report build/reports/$corner/char_ci_sample_extracted.md \
  --scaling-report build/reports/$corner/scaling_ci_sample_extracted.md \
  --compact-report build/reports/$corner/compact_ci_sample_extracted.md
build/unripple lib --netlist extracted --cells tests/cases/ci_cells_extracted.txt --release lib/cells_extracted.txt \
  --committed lib/unripple_tt_extracted.lib --corner $corner -o build/lib/unripple_tt_extracted.lib \
  --macro build/lib/unripple_tt_extracted_macro.lib
# signoff simulates the netlist of every cell of its configuration, those left out of the library too
build/unripple extract --cells lib/cells.txt
scripts/read_views.sh build/lib/unripple_tt_extracted.lib build/lib/${corner}_extracted/*.lib \
  build/lib/unripple_tt_extracted_macro.lib
# each cell's kit median on extracted netlists is held to the specification's 10 percent
build/unripple report netlists --plain build/lib/unripple_tt.lib --extracted build/lib/unripple_tt_extracted.lib \
  --corner $corner --kit-limit 10 --release lib/cells_extracted.txt -o build/reports/$corner/netlists_ci_sample.md

set +e
signoff run signoff/unripple.toml | tee build/signoff.txt
signoff run signoff/unripple_extracted.toml | tee build/signoff_extracted.txt
set -e
pending_status=0
scripts/check_pending.sh signoff/pending || pending_status=1
verdicts=""
for run in build/signoff.txt build/signoff_extracted.txt; do
  verdict=$(tail -n 1 "$run")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "test: signoff did not pass ($run): $verdict"; exit 1;;
  esac
  verdicts="$verdicts; $(basename "$run" .txt): $verdict"
done
[ $pending_status -eq 0 ] || { echo "test: the pending list excuses a check it may not"; exit 1; }
echo "test: passed$verdicts"
