#!/usr/bin/env bash
# A signoff command bench: builds the ring NAME of tests/cases/rings.txt on LIB in $SIGNOFF_DIR and
# runs unripple check on it with signoff's model header and netlist, printing the figures that the
# spec rows judge. It exits non-zero when a run fails, and 0 whatever the figures.
set -u
[ $# -eq 2 ] || { echo "usage: ring_bench.sh NAME LIB"; exit 2; }
name=$1 lib=$2
list=tests/cases/rings.txt
for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!variable:-}" ] || { echo "ring_bench: $variable is not set; signoff sets it for a command bench"; exit 2; }
done
[ -f "$lib" ] || { echo "ring_bench: missing library $lib"; exit 1; }
row=$(awk -v name="$name" '$1 == name' "$list")
[ -n "$row" ] || { echo "ring_bench: $list has no ring $name"; exit 1; }
read -r _ cell _ options <<< "$row"

# ro takes the cell of a library on extracted netlists from BUILD/netlists/extracted
mkdir -p "$SIGNOFF_DIR/netlists/extracted"
cp "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/netlists/extracted/$cell.spice" || exit 1

# shellcheck disable=SC2086
build/unripple ro --cell "$cell" --stages 13 --name "$name" --lib "$lib" --emit sdf,specify,spice \
  --build "$SIGNOFF_DIR" $options || exit 1
build/unripple check "$name" --build "$SIGNOFF_DIR" --header "$SIGNOFF_HEADER" --netlist-file "$SIGNOFF_NETLIST" \
  --workdir "$SIGNOFF_DIR/run" --report-only
