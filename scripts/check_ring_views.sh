#!/usr/bin/env bash
# The views of one ring folder that unripple ro wrote, against their library: OpenSTA and Yosys
# read ring_cells.lib, OpenSTA reads the chain with its SPEF and SDF and must take every net from
# the SPEF and annotate every cell arc from the ring pin, and Icarus runs the ring with specify and
# its SDF and must give 8 rising edges of stage 0. Any warning or error fails.
set -u
[ $# -eq 2 ] || { echo "usage: check_ring_views.sh RING_FOLDER LIB"; exit 2; }
folder=$1 lib=$2
for file in ring.json chain.v ring.v ring.spef ring.sdf ring_cells.lib ring_cells.v ring_tb.v; do
  [ -f "$folder/$file" ] || { echo "check_ring_views: missing $folder/$file"; exit 1; }
done
[ -f "$lib" ] || { echo "check_ring_views: missing library $lib"; exit 1; }
read -r name pin < <(python3 -c 'import json, sys; ring = json.load(open(sys.argv[1])); print(ring["name"], ring["pin"])' \
  "$folder/ring.json" 2> /dev/null)
[ -n "${pin:-}" ] || { echo "check_ring_views: $folder/ring.json does not read as ro wrote it"; exit 1; }
status=0

# OpenSTA and Yosys: the cell library of report_power, as every Liberty written
scripts/read_views.sh "$folder/ring_cells.lib" > "$folder/read_views.log" 2>&1 ||
  { echo "check_ring_views: ring_cells.lib of $name is not read cleanly:"; cat "$folder/read_views.log"; status=1; }

# OpenSTA: the chain, its SPEF and its SDF
UNRIPPLE_LIB=$lib UNRIPPLE_RING=$folder UNRIPPLE_TOP=${name}_chain \
  sta -no_init -no_splash -exit tcl/read_ring.tcl > "$folder/sta.log" 2>&1 < /dev/null
code=$?
if [ $code -ne 0 ] || grep -Eiq 'warning|error' "$folder/sta.log"; then
  echo "check_ring_views: OpenSTA did not read $name cleanly:"; cat "$folder/sta.log"; status=1
fi
if ! grep -q '^Found 0 partially unannotated drivers' "$folder/sta.log"; then
  echo "check_ring_views: OpenSTA did not take every net of $name from ring.spef"; status=1
fi
annotated=$(awk '$1 == "cell" && $2 == "arcs" { print $4 }' "$folder/sta.log")
missed=$(awk -v pin="$pin" '$1 == "delay" { split($2, from, "/"); if (from[2] == pin) print }' "$folder/sta.log")
if [ -z "$annotated" ] || [ "$annotated" -eq 0 ] || [ -n "$missed" ]; then
  echo "check_ring_views: arcs from $pin of $name are not all annotated (cell arcs annotated: ${annotated:-none}):"
  echo "$missed"; status=1
fi

# Icarus: the ring with specify and its SDF; vvp exits 0 after dropping an SDF it cannot read
if ! iverilog -gspecify -o "$folder/ring.vvp" "$folder/ring_tb.v" "$folder/ring.v" "$folder/ring_cells.v" \
    > "$folder/icarus.log" 2>&1 || ! (cd "$folder" && vvp -n ring.vvp >> icarus.log 2>&1 < /dev/null); then
  echo "check_ring_views: Icarus failed on $name:"; cat "$folder/icarus.log"; status=1
elif grep -Eq 'SDF ERROR|SDF WARNING|[Ww]arning|[Ee]rror' "$folder/icarus.log"; then
  echo "check_ring_views: Icarus reported on $name:"; grep -E 'SDF|[Ww]arning|[Ee]rror' "$folder/icarus.log"; status=1
else
  rises=$(grep -c '^edge n0 1 ' "$folder/icarus.log")
  if [ "$rises" -lt 8 ]; then
    echo "check_ring_views: the Icarus ring $name gave $rises rising edges of stage 0, fewer than 8"; status=1
  fi
fi
[ $status -eq 0 ] && echo "check_ring_views: $name read by OpenSTA and run by Icarus"
exit $status
