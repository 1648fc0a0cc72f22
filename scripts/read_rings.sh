#!/usr/bin/env bash
# Builds every ring of a list with unripple ro on one library, checks each ring's views with
# check_ring_views.sh, runs unripple check (OpenSTA, Icarus and the transistor ring) on the rings
# that the list marks (all of them with --all-spice) and writes the rings report.
set -u
usage="usage: read_rings.sh LIB LIST REPORT [--all-spice]"
[ $# -ge 3 ] && [ $# -le 4 ] || { echo "$usage"; exit 2; }
lib=$1 list=$2 report=$3 all_spice=${4:-}
[ -z "$all_spice" ] || [ "$all_spice" = --all-spice ] || { echo "$usage"; exit 2; }
[ -f "$lib" ] || { echo "read_rings: missing library $lib"; exit 1; }
[ -f "$list" ] || { echo "read_rings: missing ring list $list"; exit 1; }
unripple=build/unripple
status=0
folders=()

while read -r name cell spice options <&3; do
  case "$name" in ""|"#"*) continue;; esac
  if [ -z "$cell" ] || { [ "$spice" != yes ] && [ "$spice" != no ]; }; then
    echo "read_rings: $list: the row of $name needs a cell and yes or no"; exit 1
  fi
  # shellcheck disable=SC2086
  if ! $unripple ro --cell "$cell" --stages 13 --name "$name" --lib "$lib" --emit sdf,specify,spice $options; then
    echo "read_rings: unripple ro failed on $name"; status=1; continue
  fi
  folders+=(--ring "build/ro/$name")
  scripts/check_ring_views.sh "build/ro/$name" "$lib" || status=1
  if [ "$spice" = yes ] || [ -n "$all_spice" ]; then
    $unripple check "$name" < /dev/null || { echo "read_rings: the ring check of $name failed"; status=1; }
  fi
done 3< "$list"

if [ ${#folders[@]} -eq 0 ]; then
  echo "read_rings: $list names no ring"; exit 1
fi
$unripple report rings "${folders[@]}" -o "$report" || status=1
exit $status
