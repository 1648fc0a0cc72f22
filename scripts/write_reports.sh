#!/usr/bin/env bash
# Copies the short reports of a test run (build/reports) into reports/, with a summary of the
# energy checks and of signoff's kit median. Run it after make test, in the tree that ran it.
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${CORNER:-tt_025C_1v80}
source_folder=build/reports/$corner
report_json=build/signoff/unripple/report.json
for file in "$source_folder/char_plain.md" "$report_json"; do
  [ -f "$file" ] || { echo "write_reports: missing $file; run make test first"; exit 1; }
done
mkdir -p "reports/$corner"
cp "$source_folder"/*.md "reports/$corner/"

commit=$(git describe --always --dirty --abbrev=12)
median=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['figures']['kit_median_error_${corner}_plain_pct'])" "$report_json")
verdict=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['verdict'])" "$report_json")
{
  echo "# Summary at $corner, plain netlists"
  echo
  echo "Made by \`make test\` and \`scripts/write_reports.sh\` at commit $commit. The per-cell tables beside this file were written by the commands they name."
  echo
  echo "| figure | value | bound |"
  echo "| --- | --- | --- |"
  for report in "$source_folder"/energy_*.md; do
    cell=$(basename "$report" .md); cell=${cell#energy_}
    worst=$(grep -h "^worst_error_pct" "build/reports/$corner/energy_$cell.txt" | awk '{print $3}')
    echo "| energy at unseen points, $cell | $worst % | 5 % or 2 fJ |"
  done
  echo "| median against the kit's tables (signoff reference) | $median % | 25 % |"
  echo "| signoff verdict | $verdict | PASS, or OPEN with pending rows only |"
} > "reports/$corner/summary.md"
echo "write_reports: reports/$corner written"
