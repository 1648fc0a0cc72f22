#!/usr/bin/env bash
# cases for the shell checks of scripts/: each must pass good input and fail bad or missing input
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
expect() {
  local want=$1 name=$2; shift 2
  "$@" > "$work/out" 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
    echo "FAIL $name (exit $got)"; cat "$work/out"; failures=$((failures + 1))
  else
    echo "ok   $name"
  fi
}

# pending list
printf 'unripple:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present  not characterised yet\nplan:ro  the ro command is not built yet\n' > "$work/good"
expect pass "pending: missing cells and plan rows" scripts/check_pending.sh "$work/good"
printf 'unripple:arcs:sky130_fd_sc_hd__inv_8/tt_025C_1v80/delay/A-Y/rise  tool: signoff reads the wrong table\n' > "$work/tool"
expect pass "pending: a tool row" scripts/check_pending.sh "$work/tool"
printf 'unripple:spec:energy_inv_8  the energy is off by 6 percent\n' > "$work/spec"
expect fail "pending: an accuracy row" scripts/check_pending.sh "$work/spec"
printf 'unripple:reference  the median is 26 percent\n' > "$work/reference"
expect fail "pending: the kit median" scripts/check_pending.sh "$work/reference"
printf 'unripple:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/pins  pins disagree here\n' > "$work/pins"
expect fail "pending: a liberty item other than present" scripts/check_pending.sh "$work/pins"
printf 'macro:sky130_fd_sc_hd__nand3_2/A_rise_B=1_C=1/present  left out: slope -0.0006 at Y 260 fF\n' > "$work/macro"
expect pass "pending: an event left out of the macro library" scripts/check_pending.sh "$work/macro"
printf 'macro:sky130_fd_sc_hd__nand3_2/A_rise_B=1_C=1/nrmse  the scaled waveform is 3 percent worse\n' > "$work/macro_gate"
expect fail "pending: a macro row that is not a left-out part" scripts/check_pending.sh "$work/macro_gate"
printf 'macro_extracted:sky130_fd_sc_hd__buf_1/A_fall/present  left out: slope -0.005 at X 130 fF\n' > "$work/macro_extracted"
expect pass "pending: an event left out of the extracted macro library" scripts/check_pending.sh "$work/macro_extracted"
printf 'macro_extracted:sky130_fd_sc_hd__buf_1/A_fall/nrmse  the scaled waveform is worse\n' > "$work/macro_extracted_gate"
expect fail "pending: an extracted macro row that is not a left-out part" scripts/check_pending.sh "$work/macro_extracted_gate"
printf 'plan:ro\n' > "$work/bare"
expect fail "pending: a row without its reason" scripts/check_pending.sh "$work/bare"
expect fail "pending: a missing file" scripts/check_pending.sh "$work/absent"

# Liberty reads
printf 'library (good) {\n  cell (x) {\n    area : 1;\n    pin (A) {\n      direction : input;\n      capacitance : 0.001;\n    }\n  }\n}\n' > "$work/good.lib"
expect pass "read_views: a clean library" scripts/read_views.sh "$work/good.lib"
printf 'library (bad) {\n  cell (x) {\n    area : 1;\n    pin (A) {\n      direction : sideways;\n    }\n  }\n}\n' > "$work/bad.lib"
expect fail "read_views: an unknown direction" scripts/read_views.sh "$work/bad.lib"
printf 'library (cut) {\n  cell (x) {\n' > "$work/cut.lib"
expect fail "read_views: a cut-short library" scripts/read_views.sh "$work/cut.lib"
expect fail "read_views: a missing file" scripts/read_views.sh "$work/absent.lib"

# current plots
printf 'panel,event,pg_pin,curve,transition_ns,load_pf,time_ns,current_ma\nloads,A rise,VPWR,direct,0.01,0.0005,-0.01,0\nloads,A rise,VPWR,direct,0.01,0.0005,0.02,0.4\nunseen,A rise,VPWR,direct,1.5,0.0005,0,0\nunseen,A rise,VPWR,project,1.5,0.0005,0.3,0.1\n' > "$work/good.csv"
expect pass "plot_currents: a small table" /usr/bin/python3 scripts/plot_currents.py "$work/good.csv" "$work/good.png"
[ -s "$work/good.png" ] || { echo "FAIL plot_currents: no picture"; failures=$((failures + 1)); }
printf 'panel,event,pg_pin,curve,transition_ns,load_pf,time_ns,current_ma\nloads,A rise,VPWR,direct,0.01,0.0005,x,0\n' > "$work/garbled.csv"
expect fail "plot_currents: a value that is not a number" /usr/bin/python3 scripts/plot_currents.py "$work/garbled.csv" "$work/garbled.png"
printf 'panel,event\nloads,A rise\n' > "$work/header.csv"
expect fail "plot_currents: a wrong header" /usr/bin/python3 scripts/plot_currents.py "$work/header.csv" "$work/header.png"
expect fail "plot_currents: a missing table" /usr/bin/python3 scripts/plot_currents.py "$work/absent.csv" "$work/absent.png"

# ring views: a three-stage inv_8 ring, and copies of it with one fault each
ring=$work/build/ro/r3
if build/unripple ro --cell sky130_fd_sc_hd__inv_8 --stages 3 --name r3 --build "$work/build" --lib lib/unripple_tt.lib \
    > "$work/ro.log" 2>&1; then
  expect pass "check_ring_views: a ring as ro wrote it" scripts/check_ring_views.sh "$ring" lib/unripple_tt.lib
  faulty() { rm -rf "$work/faulty"; cp -r "$ring" "$work/faulty"; }
  period=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["period_ns"])' "$ring/ring.json")
  run_for() { python3 -c 'import sys; print("%.6f" % (float(sys.argv[1]) * int(sys.argv[2])))' "$period" "$1"; }
  # the testbench runs 10 periods after its release and gives 11 rising edges; 7 periods give 8 and 6 give 7
  faulty; sed -i "s/^    #$(run_for 10);/    #$(run_for 7);/" "$work/faulty/ring_tb.v"
  expect pass "check_ring_views: 8 rising edges in Icarus" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; sed -i "s/^    #$(run_for 10);/    #$(run_for 6);/" "$work/faulty/ring_tb.v"
  expect fail "check_ring_views: 7 rising edges in Icarus" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; sed -i '/(IOPATH/d' "$work/faulty/ring.sdf"
  expect fail "check_ring_views: an SDF without the ring pin's IOPATH" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; sed -i 's/(IOPATH A Y/(COND !A (IOPATH A Y/; s/^\(        (COND .*\))$/\1))/' "$work/faulty/ring.sdf"
  expect fail "check_ring_views: an SDF with a COND" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; sed -i '/^\*RES$/,/^\*END$/{/^\*END$/!d}' "$work/faulty/ring.spef"
  expect fail "check_ring_views: a SPEF whose nets reach no load pin" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; sed -i '0,/internal_power () {/s//internal_power ( {/' "$work/faulty/ring_cells.lib"
  expect fail "check_ring_views: a garbled ring_cells.lib" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; rm "$work/faulty/ring.sdf"
  expect fail "check_ring_views: a missing SDF" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  faulty; printf '{"name": ' > "$work/faulty/ring.json"
  expect fail "check_ring_views: a garbled ring.json" scripts/check_ring_views.sh "$work/faulty" lib/unripple_tt.lib
  expect fail "check_ring_views: a missing library" scripts/check_ring_views.sh "$ring" "$work/absent.lib"
else
  echo "FAIL check_ring_views: unripple ro wrote no ring:"; cat "$work/ro.log"; failures=$((failures + 1))
fi
printf 'scripts_test_inv sky130_fd_sc_hd__inv_8 no\n' > "$work/rings.txt"
expect pass "read_rings: one ring" scripts/read_rings.sh lib/unripple_tt.lib "$work/rings.txt" "$work/rings.md"
grep -q '^| scripts_test_inv | sky130_fd_sc_hd__inv_8 | A to Y |' "$work/rings.md" ||
  { echo "FAIL read_rings: the report lacks the ring"; failures=$((failures + 1)); }
rm -rf build/ro/scripts_test_inv
printf 'scripts_test_inv sky130_fd_sc_hd__inv_8\n' > "$work/rings_short.txt"
expect fail "read_rings: a row without yes or no" scripts/read_rings.sh lib/unripple_tt.lib "$work/rings_short.txt" "$work/rings.md"
printf '# no ring\n' > "$work/rings_none.txt"
expect fail "read_rings: a list with no ring" scripts/read_rings.sh lib/unripple_tt.lib "$work/rings_none.txt" "$work/rings.md"
expect fail "read_rings: a missing list" scripts/read_rings.sh lib/unripple_tt.lib "$work/absent.txt" "$work/rings.md"
expect fail "read_rings: a missing library" scripts/read_rings.sh "$work/absent.lib" "$work/rings.txt" "$work/rings.md"
expect fail "read_rings: an unknown option" scripts/read_rings.sh lib/unripple_tt.lib "$work/rings.txt" "$work/rings.md" --all

# the ring bench of signoff: its variables, its ring, the library and signoff's netlist must be there
expect fail "ring_bench: no signoff variables" env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
  scripts/ring_bench.sh ro13_inv lib/unripple_tt.lib
printf '* no model\n' > "$work/header.spice"
printf '* no cell\n' > "$work/cells.spice"
bench() { env SIGNOFF_DIR="$work/bench" SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice" "$@"; }
expect fail "ring_bench: a ring not in the list" bench scripts/ring_bench.sh nosuch_ring lib/unripple_tt.lib
expect fail "ring_bench: a missing library" bench scripts/ring_bench.sh ro13_inv "$work/absent.lib"
expect fail "ring_bench: a netlist without the cell" bench scripts/ring_bench.sh ro13_inv lib/unripple_tt.lib
expect fail "ring_bench: one argument" bench scripts/ring_bench.sh ro13_inv
expect fail "ring_bench: a missing netlist" env SIGNOFF_DIR="$work/bench" SIGNOFF_HEADER="$work/header.spice" \
  SIGNOFF_NETLIST="$work/absent.spice" scripts/ring_bench.sh ro13_inv lib/unripple_tt.lib

# Yosys mapping on the committed library
library=lib/unripple_tt.lib
expect pass "map_design: the small design" scripts/map_design.py tests/cases/small_design.v $library "$work/map.md"
grep -q '^| total | ' "$work/map.md" || { echo "FAIL map_design: the report lacks its total"; failures=$((failures + 1)); }
printf 'earlier report\n' > "$work/earlier.md"
printf 'module broken (input a, output y);\n  assign y = ~a\nendmodule\n' > "$work/broken.v"
expect fail "map_design: a design Yosys cannot read" scripts/map_design.py "$work/broken.v" $library "$work/earlier.md"
[ "$(grep -c . "$work/out")" -eq 1 ] || { echo "FAIL map_design: not one line for an unreadable design"; cat "$work/out"; failures=$((failures + 1)); }
[ "$(cat "$work/earlier.md")" = "earlier report" ] || { echo "FAIL map_design: the earlier report changed"; failures=$((failures + 1)); }
printf 'module driven (input a, input b, output y);\n  wire x;\n  assign x = a;\n  assign x = b;\n  assign y = ~x;\nendmodule\n' > "$work/warns.v"
expect fail "map_design: a design over which Yosys warns" scripts/map_design.py "$work/warns.v" $library "$work/earlier.md"
printf '(* blackbox *)\nmodule foreign_cell (input a, output y);\nendmodule\nmodule uses (input a, output y);\n  foreign_cell u (.a(a), .y(y));\nendmodule\n' > "$work/foreign.v"
expect fail "map_design: a cell not in the library" scripts/map_design.py "$work/foreign.v" $library "$work/earlier.md"
printf 'module flop (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n' > "$work/flop.v"
expect fail "map_design: a flip-flop left unmapped" scripts/map_design.py "$work/flop.v" $library "$work/earlier.md"
expect fail "map_design: a missing design" scripts/map_design.py "$work/absent.v" $library "$work/earlier.md"
expect fail "map_design: a missing library" scripts/map_design.py tests/cases/small_design.v "$work/absent.lib" "$work/earlier.md"
printf 'library (empty) {\n}\n' > "$work/empty.lib"
expect fail "map_design: a library with no cell" scripts/map_design.py tests/cases/small_design.v "$work/empty.lib" "$work/earlier.md"

# ABC's default script needs an inverter, a buffer and a two-input AND-type gate whatever the
# design, and without one stops with a status that Yosys reports against the design. Each fixture
# is lib/unripple_tt.lib of commit 034a217 with every cell group removed but these:
#   map_inv_buf_nand2.lib      inv_8, buf_1, nand2_1 (maps)
#   map_no_two_input_gate.lib  inv_8, buf_1, nand3_2, xnor2_1 (ABC status 6 without the check)
#   map_no_inverter.lib        buf_1, nand2_1, xnor2_1 (ABC status B without the check)
# and lib/unripple_tt_extracted.lib, which holds no buffer, stops ABC with status B.
says() {
  local name=$1; shift
  if [ "$(grep -c . "$work/out")" -ne 1 ]; then
    echo "FAIL $name: not one line"; cat "$work/out"; failures=$((failures + 1)); return
  fi
  for text in "$@"; do
    case "$text" in
      -*) ! grep -qF -- "${text#-}" "$work/out" || { echo "FAIL $name: '${text#-}' in: $(cat "$work/out")"; failures=$((failures + 1)); };;
      *) grep -qF -- "$text" "$work/out" || { echo "FAIL $name: no '$text' in: $(cat "$work/out")"; failures=$((failures + 1)); };;
    esac
  done
}
design=tests/cases/small_design.v
minimal=tests/fixtures/map_inv_buf_nand2.lib
expect pass "map_design: an inverter, a buffer and a two-input NAND alone" scripts/map_design.py $design $minimal "$work/map.md"
expect fail "map_design: no two-input gate, only a three-input NAND and an xnor" \
  scripts/map_design.py $design tests/fixtures/map_no_two_input_gate.lib "$work/earlier.md"
says "map_design: no two-input gate" "tests/fixtures/map_no_two_input_gate.lib: ABC cannot map" "no two-input AND or OR" \
  -inverter -buffer -$design -status
expect fail "map_design: no inverter" scripts/map_design.py $design tests/fixtures/map_no_inverter.lib "$work/earlier.md"
says "map_design: no inverter" "tests/fixtures/map_no_inverter.lib: " "no inverter" -buffer -two-input
expect fail "map_design: the extracted release, which has no buffer" \
  scripts/map_design.py $design lib/unripple_tt_extracted.lib "$work/earlier.md"
says "map_design: the extracted release" "lib/unripple_tt_extracted.lib: ABC cannot map" "no buffer" -inverter -two-input \
  -$design

# cells are judged by function, never by name
sed 's/function : "(!A) | (!B)";/function : "!(A|B)";/' $minimal > "$work/nor.lib"
expect pass "map_design: a two-input NOR in place of the NAND" scripts/map_design.py $design "$work/nor.lib" "$work/map.md"
sed 's/function : "(!A) | (!B)";/function : "(A^B)";/' $minimal > "$work/xor.lib"
expect fail "map_design: nand2_1 with the function of an xor" scripts/map_design.py $design "$work/xor.lib" "$work/earlier.md"
says "map_design: nand2_1 with the function of an xor" "no two-input AND or OR" -buffer -inverter
sed 's/function : "(A)";/function : "(!A)";/' $minimal > "$work/buf_as_not.lib"
expect fail "map_design: buf_1 with the function of an inverter" \
  scripts/map_design.py $design "$work/buf_as_not.lib" "$work/earlier.md"
says "map_design: buf_1 with the function of an inverter" "no buffer" -inverter -two-input
sed '/cell ("sky130_fd_sc_hd__buf_1") {/a\    dont_use : true;' $minimal > "$work/dont_use.lib"
expect fail "map_design: a buffer marked dont_use" scripts/map_design.py $design "$work/dont_use.lib" "$work/earlier.md"
says "map_design: a buffer marked dont_use" "no buffer" -inverter -two-input
sed 's/function : "(!A) | (!B)";/function : "(A^B)";/' tests/fixtures/map_no_inverter.lib > "$work/two_missing.lib"
expect fail "map_design: no inverter and no two-input gate" scripts/map_design.py $design "$work/two_missing.lib" "$work/earlier.md"
says "map_design: no inverter and no two-input gate" "no inverter" "and no two-input AND or OR" -buffer
sed 's/function : "(!A) | (!B)";/function : "(!A) | (!B";/' $minimal > "$work/garbled.lib"
line=$(grep -n 'function : "(!A) | (!B";' "$work/garbled.lib" | cut -d: -f1)
expect fail "map_design: a function that does not parse" scripts/map_design.py $design "$work/garbled.lib" "$work/earlier.md"
says "map_design: a function that does not parse" "$work/garbled.lib:$line: cell (sky130_fd_sc_hd__nand2_1), pin (Y): " \
  "unclosed"
sed '0,/area : /s/area : [0-9.]*;/area : 3.7536/' $minimal > "$work/cut.lib"
expect fail "map_design: a library with a missing semicolon" scripts/map_design.py $design "$work/cut.lib" "$work/earlier.md"
says "map_design: a library with a missing semicolon" "$work/cut.lib:" "expected ';'"
[ "$(cat "$work/earlier.md")" = "earlier report" ] || { echo "FAIL map_design: a failed mapping changed the report"; failures=$((failures + 1)); }

[ $failures -eq 0 ]
