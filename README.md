# unripple

unripple characterises sky130_fd_sc_hd standard cells from their transistor netlists with ngspice and writes Liberty timing and power views that OpenSTA and Yosys read. Every figure in a written library comes from the project's own ngspice runs. Only header values (units, thresholds, slew derate, operating conditions, voltage map) and the index grids are taken from the corner's kit Liberty, and no table value is ever copied. It also writes the supply-current macro models of the reference paper (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, sections 2 and 4): each event's pg current waveforms with a fitted amplitude-time scaling rule, and the capacitances between the supply pins of each state, in a macro library in Liberty's composite current source power syntax. `unripple ro` writes the views of a ring oscillator of one cell (structural Verilog, an opened chain for OpenSTA, SDF, SPEF, the cell's Verilog model with specify, an Icarus testbench and the transistor ring for ngspice), with each stage loaded by the next stage's own input charge in the ring's event and the slews that repeat around the ring. `unripple check NAME` predicts a ring's period and average supply current with OpenSTA (with the SDF, and with its own delay calculation) and with Icarus, times the ring's period in OpenSTA from the Liberty alone as a design without parasitics is timed, and holds each to the transistor ring in ngspice within the specification's 10 percent for whole timed paths. The eight rings of tests/cases/rings.txt are within 6.2 percent (reports/tt_025C_1v80/rings.md, made by `make rings` at 1fb554d).

This release characterises the eight sky130_fd_sc_hd cells of the first release at tt_025C_1v80: inv_8, nand3_2, a2bb2o_1, mux2i_1, xnor2_1, fa_1, nand2_1 and buf_1 (lib/cells.txt). Each is characterised twice, on the kit's plain netlist (lib/unripple_tt.lib) and on the netlist that Magic extracts from the kit's layout with its junction areas and capacitors. The library of extracted netlists (lib/unripple_tt_extracted.lib) holds the six cells of lib/cells_extracted.txt, whose kit median meets the specification's 10 percent for extracted netlists. a2bb2o_1 (10.68 percent) and buf_1 (10.15 percent) are left out of it and stand on signoff/pending. reports/tt_025C_1v80/netlists.md compares the two kinds, and each with the kit's tables. An arc that more than one side state sensitises has a timing group per state, with `when` and `sdf_cond`, beside the group without a condition that holds the slowest state, so that OpenSTA times a circuit with tied side inputs from that state's tables (reports/tt_025C_1v80/states.md gives each cell's groups and its largest spread from the slowest state). fa_1 has two outputs, and the energy of an event that switches both is split between their internal_power groups so that the groups add up to the event. Yosys maps a small design with the plain library. What is not built yet is listed row by row in signoff/pending.

## Set-up and test

Two commands do all the set-up on a fresh Debian machine that has the EDA tools of the chip image (ngspice 45, OpenSTA, Yosys, Magic, Icarus Verilog, the sky130A PDK in $PDK_ROOT and the `signoff` command):

    make          # installs the Debian packages, builds, characterises lib/cells.txt on both netlist kinds and writes lib/
    make test     # unit tests, the CI sample characterised afresh, views read, a design mapped, rings read and run, own checks, signoff run

`make` needs root, or sudo, for its apt-get step. CI characterises the sample in tests/cases/ci_cells.txt (inv_8, nand3_2 and the non-unate xnor2_1) and takes every other cell of lib/cells.txt from its committed per-cell file, so that each landing signs off the whole library within CI's time. The sample was chosen from the per-cell wall times on two workers in reports/tt_025C_1v80/char_plain.md, and reports/tt_025C_1v80/char_ci_sample.md gives the CI run's own. On extracted netlists CI characterises a fixed subset of that sample, inv_8 and nand3_2 (tests/cases/ci_cells_extracted.txt), and takes the rest of the extracted library from lib/tt_025C_1v80_extracted/. With xnor2_1 as well, a CI run pinned to two cores (taskset -c 0,1) at 4ce5847 had spent 43 minutes when it reached the two sign-off runs, which leaves too little of CI's 60 minutes. The two faults of the sign-off break code that both netlist kinds share, so they are planted in signoff/unripple.toml only, the hidden-power fault in nand3_2 and the scaling fault judged on inv_8. `make test` is what .ci/run calls after installing the same packages. The build goes through Debian's ccache when it is installed, with its cache in build/ccache, so that each fault build in signoff's copy of the project compiles afresh only what its patch touches and the five files that hold the source folder's path. `JOBS=N` sets the number of ngspice processes (two by default).

## Sign-off

The project is signed off by the machine's `signoff` command, which the project needs and does not ship. `make test` runs `signoff run signoff/unripple.toml` and `signoff run signoff/unripple_extracted.toml` whole on what it has just built. The second configuration names the extracted netlists with signoff's `netlist` key, so that signoff simulates the very circuits that char used, and holds the kit median to the specification's 10 percent for extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which CI prints, and a release is never cut while that list holds a row. CI fails when signoff fails, or when a pending row would excuse an accuracy check (an arc, the kit median or an own spec row). An event that the scaling rule's gate leaves out of the macro library stands there as `macro:CELL/PIN_EDGE_SIDE/present` (`macro_extracted:` for extracted netlists) with its measured figures, and the scaling bench fails on an event left out without such a row.

## Commands

    unripple char --cells FILE --corner tt_025C_1v80 --netlist plain|extracted [-j 2] [--scaling-report FILE] [--compact-report FILE]
    unripple lib [--netlist plain|extracted] [-o FILE] [--cells FILE] [--release FILE --committed LIB] [--macro FILE] [--ref-slew T] [--verilog DIR]
    unripple check energy --cell CELL --lib LIB --points tests/cases/energy_unseen.txt
    unripple check scaling --cell CELL --macro MACRO --lib LIB --points tests/cases/beta_unseen.txt
    unripple plot --cell sky130_fd_sc_hd__fa_1 --arc CIN
    unripple ro --cell sky130_fd_sc_hd__mux2i_1 --stages 13 [--pin PIN] [--state A1=0,S=0] [--wire-cap PF] [--name NAME] [--lib LIB] [--emit sdf,specify,spice]
    unripple check ro13_mux2i [--build build] [--header FILE --netlist-file FILE] [--workdir DIR] [--report-only]
    unripple report rings --ring build/ro/ro13_mux2i ... [--histogram NAME] -o FILE
    unripple report netlists --plain LIB --extracted LIB --corner tt_025C_1v80 [--build build] [--kit-limit 10 --release lib/cells_extracted.txt] -o FILE
    unripple report change --before LIB --after LIB -o FILE
    unripple report states --lib LIB -o FILE
    unripple extract --cells FILE [--build build]
    scripts/map_design.py tests/cases/small_design.v LIB REPORT

| command | reads | writes |
| --- | --- | --- |
| char | cell list, kit netlist (plain) or kit GDS and magicrc through Magic (extracted) and device models, the corner's kit Liberty header and index grids, tests/cases/beta_unseen.txt | build/char/CORNER/NETLIST/CELL.json (figures, reduced pg and side-input waveforms of the grid points, scaling fits, charge closure, compact parameters) and CELL.status.json, build/cache, build/netlists/NETLIST/CELL.spice; with `--scaling-report` and `--compact-report` the reports of the scaling rule and closure and of C_cir and C_well |
| lib | characterisation database, kit LEF for area | the merged library (build/lib/unripple_CORNER.lib, or unripple_CORNER_extracted.lib on extracted netlists, unless `-o` names another file), one whole library a cell in CORNER/ beside it (CORNER_extracted/ for extracted netlists) with the cell's charge file (CELL.charge.json, the input charge of each switching event at its grid points, which `ro` reads), and the macro library of current waveforms (build/lib/unripple_CORNER_macro.lib, or unripple_CORNER_extracted_macro.lib on extracted netlists, unless `--macro` names another file), whose waveforms are taken at grid transition T with `--ref-slew T`, and a Verilog model of each cell (build/verilog/CORNER/CELL.v, or CORNER_extracted/ on extracted netlists, unless `--verilog` names another folder) with the function and a specify path per timing group at 0.05 ns and 0.005 pF. `make lib` writes the committed models to verilog/ and verilog/extracted/ |
| lib --release | as lib, and the committed per-cell files of release cells outside --cells, each read and checked, with the inputs hash that char would use now | the library of the whole release, fresh cells and committed files merged, each committed file with its committed charge file, with a Verilog model of every cell; a committed file that holds another cell, a value that is not a number, a table of another shape or another inputs hash is refused by name |
| check energy | a written Liberty, the unseen points, the kit's or signoff's netlist and models | worst energy error over every event and point, an optional markdown table; one line naming the event when a point leaves an output unloaded or an event's groups are missing or doubled |
| check scaling | a macro library and its timing library, the unseen transitions, signoff/pending, the kit's or signoff's netlist and models | per cell, the unseen points at which the scaled waveform is not closer to the direct run than the unscaled one and the events left out without a pending row, an optional markdown table |
| ro | a Liberty with its charge files beside it (lib/unripple_tt.lib by default), the kit's netlist or the extracted one and the corner's device models | build/ro/NAME/: ring.v, chain.v, ring.spef, ring_cells.lib and ring.json, and with `--emit` ring.sdf, ring_cells.v with ring_tb.v, and ring.sp; NAME is ro{N}_{cell} unless `--name` gives another |
| check | build/ro/NAME/ (ring.json, chain.v, ring.v, ring.spef, ring.sdf, ring_cells.lib, ring_cells.v, ring_tb.v, ring.sp), OpenSTA with tcl/ring_sta.tcl, Icarus, ngspice | the period and average supply current of OpenSTA with the SDF, OpenSTA's own delay calculation and Icarus, and the period of OpenSTA from the Liberty alone, each with its error against the transistor ring, a histogram of the SDF stage delay errors, and check.json beside ring.json; exit 1 when an error is above 10 percent |
| report rings | the ring.json and check.json of each folder | a markdown table of pin, side state, Liberty and ring load, slew pair, SDF delays and periods, the predictions with their errors, and one ring's stage delay histogram (reports/tt_025C_1v80/rings.md) |
| report change | two versions of a library of the same cells | the largest change per cell in delay, slew and energy at the index points that both hold (reports/tt_025C_1v80/gmin_change.md); a library without cells, and two libraries that share no timing or internal_power table (a timing library against a macro library), are refused |
| report states | a written Liberty | reports/tt_025C_1v80/states.md: per cell, the conditional timing groups and the largest spread of a state's delay from the slowest state's at the index points, with its arc, state and point |
| report netlists | the plain and extracted libraries, the corner's kit Liberty, both kinds of database in BUILD/char/CORNER | a markdown report of delay, slew, energy and C_cir per cell, plain against extracted and each against the kit, and each cell's kit median, with its command and commit; exit 1 when a cell of the release list is above `--kit-limit` or the list leaves out a cell within it |
| extract | a cell list, the kit's GDS and magicrc | build/netlists/extracted/CELL.spice for each cell, from one Magic run |
| plot | characterisation database | build/plots/CELL_PIN.csv and CELL_PIN.png (CELL_PIN_extracted with `--netlist extracted`), drawn by scripts/plot_currents.py with Debian's matplotlib |
| map_design.py | a Verilog design and a Liberty, through Yosys and ABC | cell counts and areas by kind; fails on a library without an inverter, a buffer or a two-input AND-type gate (judged by function), a Yosys warning or error, a foreign cell or unmapped logic |

Every command exits 2 with a one-line reason on bad input and leaves earlier results untouched, while a check that runs and misses exits 1. A Liberty that cannot be read (a syntax error, a when that does not parse, a garbled table) is bad input, named by file, line and group, also under `--report-only`. A `char` run stopped by SIGINT or SIGTERM ends its ngspice processes, writes no status or database, and exits 130 or 143. One `char` run at a time may work on a corner in a build folder, and a second one on that corner is refused. The reference manual is doc/manual.rst, and the design review with the test that covers each finding is doc/design_review.rst. reports/tt_025C_1v80/summary.md gives the energy error of every cell at its unseen points, the kit median and the verdict of the last recorded test run, and mapping.md beside it the mapped design's cells.
