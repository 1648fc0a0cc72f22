#!/usr/bin/env bash
# Copies the short reports of a test run (build/reports) into reports/, with a summary of each
# configuration's energy and scaling benches and signoff's kit median. Run it after make test, in
# the tree that ran it. reports/CORNER/char_plain.md and char_extracted.md are written by make lib
# and are left alone.
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${CORNER:-tt_025C_1v80}
source_folder=build/reports/$corner
for file in "$source_folder/char_ci_sample.md" "$source_folder/mapping.md" \
            build/signoff/unripple/report.json build/signoff/unripple_extracted/report.json; do
  [ -f "$file" ] || { echo "write_reports: missing $file; run make test first"; exit 1; }
done
mkdir -p "reports/$corner"
cp "$source_folder"/*.md "reports/$corner/"
# the energy tables of signoff's benches on plain netlists
for table in build/signoff/unripple/spec/energy_*/"$corner"/energy.md; do
  bench=$(basename "$(dirname "$(dirname "$table")")")
  cp "$table" "reports/$corner/$bench.md"
done

# the figures are those of the test run, so each summary names that run's commit
commit=$(sed -n 's/^Made by .* at commit \([^ ]*\)\.$/\1/p' "$source_folder/char_ci_sample.md" | head -n 1)
[ -n "$commit" ] || { echo "write_reports: $source_folder/char_ci_sample.md names no commit"; exit 1; }

# summary CONFIGURATION KIND BOUND OUTPUT
summary() {
  local report_json=build/signoff/$1/report.json kind=$2 bound=$3 output=$4
  local median verdict
  median=$(python3 -c "import json,sys; print(format(json.load(open(sys.argv[1]))['figures']['kit_median_error_${corner}_${kind}_pct'], '.3g'))" "$report_json")
  verdict=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['verdict'])" "$report_json")
  {
    echo "# Summary at $corner, $kind netlists"
    echo
    echo "Made by \`make test\` at commit $commit and \`scripts/write_reports.sh\`, from signoff/$1.toml. The energy and scaling figures are those of signoff's benches in that run, on the netlists that signoff simulates with its own models. The tables beside this file were written by the commands they name."
    echo
    echo "| figure | value | bound |"
    echo "| --- | --- | --- |"
    python3 - "$report_json" <<'END'
import json, sys
figures = json.load(open(sys.argv[1]))["figures"]
for key in sorted(figures):
    if key.startswith("spec.energy_"):
        cell = key[len("spec.energy_"):]
        print(f"| energy at unseen points, {cell}, every triggered group added | {figures[key]:.3g} % | 5 % or 2 fJ |")
for key in sorted(figures):
    if key.startswith("spec.scaling_"):
        cell = key[len("spec.scaling_"):]
        print(f"| scaling rule at unseen transitions, {cell}, points not closer than unscaled and events left out unlisted | {figures[key]:.0f} | 0 |")
END
    echo "| median against the kit's tables (signoff reference) | $median % | $bound % |"
    echo "| signoff verdict | $verdict | PASS, or OPEN with pending rows only |"
  } > "$output"
}
summary unripple plain 25 "reports/$corner/summary.md"
summary unripple_extracted extracted 10 "reports/$corner/summary_extracted.md"
echo "write_reports: reports/$corner written"
