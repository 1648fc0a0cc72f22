#!/usr/bin/env bash
# OpenSTA and Yosys read every Liberty given; any warning or error fails
set -u
status=0
logs=$(mktemp -d)
for library in "$@"; do
  [ -f "$library" ] || { echo "read_views: missing file $library"; status=1; continue; }
  name=$(basename "$library" .lib)

  UNRIPPLE_LIBS="$library" sta -no_init -no_splash -exit tcl/read_liberty.tcl > "$logs/$name.sta" 2>&1
  code=$?
  if [ $code -ne 0 ] || grep -Eiq 'warning|error' "$logs/$name.sta" || ! grep -q "^read $library" "$logs/$name.sta"; then
    echo "read_views: OpenSTA did not read $library cleanly:"; cat "$logs/$name.sta"; status=1
  fi

  TMPDIR=/tmp yosys -p "read_liberty -lib $library" > "$logs/$name.yosys" 2>&1
  code=$?
  if [ $code -ne 0 ] || grep -Eiq 'warning|error' "$logs/$name.yosys"; then
    echo "read_views: Yosys did not read $library cleanly:"; grep -Ei 'warning|error' "$logs/$name.yosys"; status=1
  fi
  [ $status -eq 0 ] && echo "read_views: OpenSTA and Yosys read $library with no warning"
done
rm -rf "$logs"
exit $status
