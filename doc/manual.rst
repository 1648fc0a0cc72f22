unripple reference manual
=========================

unripple turns sky130_fd_sc_hd transistor netlists into Liberty views by simulating each cell with ngspice and measuring the results. The design follows the plan in the project's architecture, and the reference paper is High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies. This manual describes what is built: ``char`` and ``lib`` for the eight cells of the first release at tt_025C_1v80 on the kit's plain netlists and on netlists that Magic extracts from the kit's layout, the supply-current waveforms with their amplitude-time scaling rule and compact parameters, the macro library, ``plot``, the Verilog models, the ring views with their transistor ring, the energy and scaling checks, and the mapping of a small design with Yosys.

Characterisation
----------------

Cell and corner
~~~~~~~~~~~~~~~

A cell is named by its kit name, and the prefix selects the library (sky130_fd_sc_hd in sky130A under ``$PDK_ROOT``). A corner name such as tt_025C_1v80 gives the process section of libs.tech/combined/sky130.lib.spice, the temperature and the supply. The corner's own kit Liberty gives the header values and each cell's index grids. Signal ports are read from the cell's ``.subckt`` line, and a port that reaches a gate only is an input, while a port on a drain or source is an output.

A cell list (``--cells``, ``--release``) holds one kit name a line. ``#`` starts a comment, and blank lines are skipped. Every list that unripple reads (cell lists, the unseen transitions, the energy check's points and the pending list) may begin with a UTF-8 byte-order mark, which is skipped because some editors write one. A mark anywhere else is an error that names the file and line, and so is a list written in UTF-16.

A carriage return ends a line whether or not a newline follows it, so a list saved with Windows or classic Mac line ends reads as one saved with newlines.

Every command checks its option values and output paths before it reads or runs anything. A netlist kind other than plain or extracted, a corner not of the kit's form, a report or library path that names a folder or lies in a folder that cannot be written, two outputs given one path, and an output path that names one of the command's own inputs, links resolved (``report states --lib X.lib -o X.lib``), are each bad input. The command then exits 2 with one line that names the option or path, and writes nothing.

Netlists
~~~~~~~~

``--netlist plain`` takes each cell's ``.subckt`` from the kit's SPICE (libs.ref/sky130_fd_sc_hd/spice), which has transistors alone. ``--netlist extracted`` has Magic extract every cell of the run from the kit's GDS with the kit's magicrc, using ``extract all``, ``ext2spice lvs`` and ``ext2spice cthresh 0``. The result keeps the plain devices, adds their drain and source areas and perimeters, and adds the coupling and substrate capacitors of the layout, some of them of zero value and none of them resistors. Magic reads the GDS read-only and writes its .ext and .spice files into build/runs/extract.PID, which is removed after a good run and after a stop, so nothing is written beside the kit's files. Before Magic starts, every cell name is checked against the kit's tt_025C_1v80 Liberty in the same way as ``char`` checks it, so an unknown cell gets the same line from ``extract`` as from ``char``. One Magic run serves every cell of a ``char``, ``lib`` or ``extract`` run. Each netlist must have exactly the ports of the cell in the kit's own netlist, pg ports included, before any is copied to build/netlists/extracted/CELL.spice, and a missing or extra port stops the run with one line that names the cell and the port. ``check energy`` and ``check scaling`` hold a netlist given with ``--netlist-file`` to the same ports before their first run. A netlist enters the cache key by its content, like a plain one. ``UNRIPPLE_MAGIC`` names another Magic program.

Magic writes ports in its own order (``VNB VPB VGND VPWR C A Y B`` for nand3_2), so every deck connects a port to the node of its own name and never by position. Per-cell Liberty files of extracted netlists go to CORNER_extracted/ beside the library, and the database to build/char/CORNER/extracted/. The macro library and the scaling report carry the VNB and VPB currents (Ibulk) on extracted netlists only, where the junction areas are present.

Truth table and events
~~~~~~~~~~~~~~~~~~~~~~

One dc deck (decks/dc.sp) steps every input vector through an operating point with gmin at 1e-15. An output above 90 percent of the supply reads 1, one below 10 percent reads 0. A level between the two is bad input, because such a netlist is not a logic cell. ``char`` then stops before any transient runs, with one line naming the cell, the output, its level and the vector, and writes no status, database or report for any cell. The Liberty function is the minimal sum of products of that table. The same operating points give the leakage power of each state, summed over every source, supplies and inputs alike.

An event is one input pin, one edge and one assignment of the other inputs. An event that switches no output is a hidden event. In a cell with an inner stage (a2bb2o_1, buf_1) the output moves only after an inner node, and some hidden events of a2bb2o_1 and mux2i_1 move an inner node alone, so the event window is set by the pg currents and never by the output.

.. list-table::
   :header-rows: 1

   * - cell
     - switching events
     - hidden events
     - arcs
   * - inv_8
     - 2
     - 0
     - A to Y, negative unate
   * - nand3_2
     - 6
     - 18
     - A, B, C to Y, negative unate
   * - a2bb2o_1
     - 24
     - 40
     - A1_N, A2_N to X negative unate, B1, B2 to X positive unate
   * - mux2i_1
     - 12
     - 12
     - A0, A1 to Y negative unate, S to Y in both senses
   * - xnor2_1
     - 8
     - 0
     - A, B to Y in both senses
   * - nand2_1
     - 4
     - 4
     - A, B to Y, negative unate
   * - buf_1
     - 2
     - 0
     - A to X, positive unate
   * - fa_1
     - 24, of which 12 switch both outputs
     - 0
     - A, B, CIN to SUM in both senses, to COUT positive unate

Decks and runs
~~~~~~~~~~~~~~

decks/tran.sp is the transient template. It includes the cell netlist, feeds VPWR, VGND, VPB and VNB from their own ideal sources, drives every input from a piecewise-linear source whose levels and ramp are parameters, and loads each output with a capacitor to global ground, outside the measured VGND source. The driver is a straight ramp whose time between the slew thresholds is the index transition times slew_derate_from_library. A deck holds one cell and one worker's share of its points, and a ``.control`` block steps them with ``alterparam`` and ``reset``, so the device models are parsed once a deck. Each point writes its waveforms with ``wrdata``, and they are reduced as soon as they are read and then deleted.

The transient deck sets gmin to 1e-15, as the dc deck does. ngspice's default of 1e-12 S shunts the floating nodes between series transistors during a slow input edge. On nand3_2, with C rising, A and B high and Y falling at 0.65 ns and 1.42 fF, the delay is 71.88 ps at the default and 73.75 ps at 1e-15, and halving or doubling 1e-15 moves it by 0.02 ps at most. These figures were printed by `unripple_tests --gtest_filter=Gmin.*` (Gmin.Nand3StackDelayHasConvergedAtTheDeckGmin) at commit 3f06f12.

One ngspice process runs one thread. ``-j N`` sets the number of workers, two by default. Each ``char`` or energy check run makes a fresh folder of its own under build/runs (build/runs/run-XXXXXX), with a subfolder for each worker, so runs that share a build folder never read each other's decks or waveforms. The folder is removed when the run ends, and kept only when a deck failed, so that its log can be read. A run that ngspice reports as failed, or a point whose output is missing or garbled, is an error for its cell. The cell then keeps its earlier database, and its status file records the failure with its reason.

Only one ``char`` run at a time may write a corner's database in a build folder. It holds a lock on build/char/CORNER/NETLIST, and a second run on the same corner and netlist kind stops before it simulates anything, naming the process that holds the lock. Runs at other corners can share the build folder and the cache.

ngspice is started by fork and exec in a process group of its own, so a terminal's Ctrl-C reaches ``char`` alone. On SIGINT or SIGTERM, ``char``, ``extract`` and the energy check end every ngspice or Magic process they started (SIGTERM, then SIGKILL after 40 polls of 50 ms), write nothing more, and exit with 128 plus the signal number (130 for SIGINT, 143 for SIGTERM) and one line that names the signal. Every status file, database and netlist is left as it was, and ``extract`` removes its run folder. An ngspice process is also killed when ``char`` itself is killed outright.

ngspice writes the points of a deck one file each, in order. A point's file is whole once the next point's file has appeared or ngspice has ended without error, and the point is then measured and cached at once, while the deck runs on. The points finished before a stop therefore stay in the cache, and the file of the point that was running, which a stop can cut short, is never read. ``char`` then prints the true count of the stage, such as ``char: grid: 8/170 points run before the stop`` for inv_8 on one worker, and the next run takes those points from the cache. When ngspice fails on a deck, the points whose files are whole keep their results and the rest carry the failure.

Cache
~~~~~

Each point's reduced result is cached under the SHA-256 of the deck text, with the models and netlist replaced by digests of their content, the ngspice version, the thresholds and window rule, and the digest of the measurement sources (src/char/measure.cpp and .h, src/char/waveform.cpp and .h, src/spice/wrdata.cpp and .h, hashed at build time). A change to any of these runs the point again. The cache holds the reduced waveforms of each point and never a raw waveform file.

The fits and compact parameters (src/char/ibulk, scaling and compact) and the refinement with the interpolation it judges against (src/char/characterise and src/views/nldm) are made from cached points when ``char`` writes a database. Their sources are hashed at build time into the database's inputs hash and never into a point's key, so a change there makes every database stale for ``lib`` while its points are read back from the cache.

The cache lives in the build folder, BUILD/cache for ``char --build BUILD``. ``--cache`` names another folder, and ``UNRIPPLE_CACHE`` does so when ``--cache`` is not given. The energy and scaling checks have no build folder, so by default they use build/cache under the working folder, which is the cache of a ``char`` run with the default build folder. Their ``--workdir`` moves only their run folders and netlists, and ``--cache`` and ``UNRIPPLE_CACHE`` act on them as on ``char``.

``char`` and both checks test the cache folder before they run anything. An existing folder must take a file, which is written and removed at once. A folder that does not exist yet must have a writable folder as its nearest existing parent, and it is made by the first entry written. A folder that cannot be made (a file stands at its path or above it) or written is an error of one line that names it, and every status, database and report is left as it was. ``--no-cache`` skips the test. A cache write that fails later in a run never fails the point, whose result is kept and used. The run then prints one warning that names the folder and the first error, however many writes fail.

Measurements
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input crossing of input_threshold_pct to the output's last crossing of output_threshold_pct
   * - slew
     - output time between slew_lower and slew_upper thresholds, divided by slew_derate_from_library
   * - event energy
     - sum over pg pins of the pin voltage times the charge its source delivers over the event window, less leakage over the window
   * - internal energy
     - event energy less C_load times VDD squared for each output that rises
   * - pin capacitance
     - charge delivered by the input source over the event window, divided by VDD, at the smallest transition and the reference load, per edge, the largest over side states
   * - leakage
     - power of every source at the operating point of each state
   * - side-input charge
     - charge delivered by each static input's own source over the event window, kept in the database for the ring replay and never written into Liberty
   * - pg currents
     - I(VPWR), I(VGND), I(VPB) and I(VNB) into the cell's pins over the event window, time zero at the input's threshold crossing, reduced to a piecewise-linear waveform of at most 64 points
   * - side-input currents
     - the current into each static input over the event window, reduced the same way, kept beside the pg currents and never written into Liberty

The event window starts with the input ramp. It ends at the first sample after which every pg current stays within 0.1 percent of the event's largest pg peak. A current that is still above that share at the end of the run is an error for the event, never a truncated figure. The run length past the end of the ramp is the largest of a floor, a number of ramps and ten output transition times (estimated from a probe run at the largest load):

.. list-table::
   :header-rows: 1

   * - event
     - floor
     - ramps
   * - switching
     - 2 ns
     - 4
   * - hidden
     - 5 ns
     - 30

The node between two series transistors creeps towards its rail in subthreshold with a current that falls as 1/t, and a slower input leaves a smaller peak to settle against, so the needed run grows with the ramp. A hidden event has the smallest peaks and needs the longest run (rows 20 and 21 of the design review). A run whose current has not settled by its end is run again with twice the time after the ramp, and then with four times, before it is an error. Extracted netlists need this, because the junction capacitance of a stack node recharges through leakage for nanoseconds (row 47). The longer run's result is cached under the point's own key as well, so a second ``char`` run finds it.

Each waveform is reduced as soon as it is read. A pulse is a run of one sign between zero crossings, and the bounds of every pulse that holds at least 1 percent of the waveform's magnitude charge are kept as points. Every such pulse first gets an inner point, and then the gap with the largest area between the line and the samples is split at its furthest sample until 64 points are placed. The inner values of each pulse are then scaled so that the pulse keeps the charge of its own samples, and an inner stretch of smaller pulses is shifted evenly to keep its net charge. Each significant pulse must keep its charge to 0.1 percent and the whole waveform its net charge to 0.1 percent of its magnitude charge, or the point is an error. Neither figure is held tighter than 1e-5 of the largest magnitude charge of the event's pg pins, because a side input or a well that couples next to nothing carries numerical noise of many tiny pulses that no fixed budget can follow. Samples and zero crossings closer than an attosecond count as one, because ngspice writes some breakpoints twice. Only the grid points of each arc and of each hidden event keep their waveforms in the database, while the refinement's centres and the probes drop them, and the raw wrdata files are deleted as soon as they are read.

A hidden event runs its whole transition grid at every load of the kit's load index, varying its first output's load, so that its currents are known over the same loads as a switching event's. Its run then lasts at least ten times the slowest output transition that the probe runs found for that output, scaled to the load, because the toggle still disturbs the output and the driver recharges it through the load.

Grids and refinement
~~~~~~~~~~~~~~~~~~~~

Each arc (input pin to output) starts on the kit's index_1 and index_2 for the cell, and each hidden group on the kit's input-pin power index. In a cell with two outputs (fa_1) each arc sweeps the load of its own output and holds the other output at its reference load, the smallest value of the load index (0.0005 pF at tt). The char report names these loads, and so does a comment in the cell's Liberty. Every grid point and the centre of every grid cell are simulated. The delay and slew tables are judged as the Liberty writer groups them, one pair for each sense and output edge with the slowest side state of that sense, and one pair for each side state of a sense that more than one state sensitises. Where bilinear interpolation of such a table, or of an event's internal energy, misses the centre by more than 60 percent of the sign-off bound (3 percent or 1.2 ps, 3 percent or 1.2 fJ), the interval is split in the axis whose curvature explains the miss. Up to four rounds run, and an axis holds at most 16 points. A miss that remains is written in the database and the report.

A non-unate arc must be judged by sense. In xnor2_1 B rising with A low and B falling with A high both make Y fall, one through each sense, and their delays cross near 1.4 ns. The slower of the two changes there, and its slew drops by about 150 ps. A single table of the slowest state carried that step, and the refinement used every allowed point on it without meeting the bound (12 misses for xnor2_1, 14 for mux2i_1), although the written tables, one per sense, are smooth.

``char`` runs the truth tables of every cell as one batch and then characterises the cells one after another, so that the decks, points and wall time that the report gives for a cell are its own.

Amplitude-time scaling rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro library records each event's currents at one reference input transition, the smallest value of the corner's index (0.01 ns at tt). At another transition the waveform is stretched in time and shrunk in amplitude by one factor beta, which keeps its charge (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4):

.. code-block:: none

    width_i = width_ref + k (tt_i - tt_ref)
    beta    = width_i / width_ref
    I_i(t)  = I_ref(t / beta) / beta

The width of a pulse is the time between 5 and 95 percent of the cumulative charge magnitude (the integral of the magnitude of the current). It is taken on the pg pin with the largest integral of magnitude at the reference transition, and one factor serves all four pg pins of the event. Width as charge over peak is near zero or negative for the bipolar currents of the wells and of VGND in hidden events, and a peak-based width jumps when the taller of fa_1's two VGND humps changes (rows 4 and 41 of the design review).

Two rules are fitted per event and load on the widths at the training transitions, the index values that tests/cases/beta_unseen.txt does not list (0.01, 0.0531 and 0.1225 ns at tt). The paper's rule holds k at 1 and fits width_ref. The project's rule fits width_ref and k by least squares, because on sky130 cells the width grows by 0.12 to 0.41 ps per ps of input transition and the paper's rule would leave nearly every event out. A width_ref at or below zero, a negative slope, or a measured width under the run's largest time step is an error of the project's rule for that event. At large loads the width follows the output transition and hardly moves with the input, so a fitted slope can come out slightly negative (xnor2_1 A falling with B low at 30.57 fF, -0.006185), and such an event is left out.

Both rules are then compared with the direct runs at the unseen transitions, 0.0231, 0.2823, 0.6507 and 1.5 ns, which are grid values that ``char`` runs anyway and which the fit never used, and so is the unscaled reference waveform. Each comparison gives the errors of the strongest pin's peak, width and magnitude charge in percent of the direct figure, and the normalised RMS error over the four pg pins together (the RMS of the difference over the RMS of the direct waveforms, with a waveform taken as zero outside its points). The gate is on the project's rule alone. An event is kept when its fit holds at every load and its scaled waveform has a strictly lower normalised RMS error than the unscaled one at every unseen transition and load. The paper's rule is reported and never gated. ``char`` writes the fits, figures and verdicts into the database's scaling section, and ``char --scaling-report FILE`` writes the medians and worsts per cell and over all events for the unscaled waveform and both rules, the events kept and left out with their reasons, and the charge closure.

The charge closure is the charge into each pg pin and side input over a rise and a fall of one input in one side state, at the reference transition and each load of the index. A periodic circuit needs VPWR and VGND to cancel. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it (row 43 of the design review), so the report gives their sum as the imbalance and the sum over every pg pin and side input as the net, for the worst pair of each cell. It is reported and not gated.

On extracted netlists the scaling report closes with an Ibulk table, one row an event at the reference transition and reference load. It gives the net and magnitude charge and the signed peak of the VNB and VPB currents, their magnitude charges together as a share of VPWR's, and the cell's mean C_well. The factor beta comes from the strongest pg pin alone, and the gate's RMS error weighs each pin by its squared amplitude, so a bulk current that is small beside the rail currents can scale badly without moving the gate. The table therefore gives each bulk pin's own normalised RMS error at the unseen transitions, the worst for the project's scaled waveform beside the worst for the unscaled one. These are reported and never gated. On plain netlists the report says in one sentence that Ibulk is reported for extracted netlists only.

Compact parameters
~~~~~~~~~~~~~~~~~~

The macro cell of the reference paper (section 2) holds the circuit capacitance C_cir between VPWR and VGND and the well capacitance C_well between VPB and VNB. One deck a cell (decks/ac.sp) holds an instance for every input vector, each with its own four pg sources. Each input is tied to its instance's own VPWR or VGND node and never driven by a source, because in a circuit each gate is held to a rail by its driver's on-transistor and its channel capacitance then lies between the rails. Outputs carry no load. The deck runs in the batch of truth tables and is cached by the SHA-256 of its text like the dc deck. A failed run, or a printed value that is missing or garbled, is an error for the cell.

An AC analysis at 1 MHz drives each pg pin in turn with 1 V while the other three are held, and prints the imaginary part of every pg source current. The capacitance matrix is C[i][j] = Im(Y[i][j]) / (2 pi f), where Y[i][j] is the current into pin i per volt on pin j, the negative of the source current that ngspice prints. C_cir is -C[VPWR][VGND] and C_well is -C[VPB][VNB], each the mean of both orders. The two orders are not equal in the sky130 device models. inv_8 with A low gives 10.84 fF with VPWR driven and 12.05 fF with VGND driven.

A transient in the same deck checks every state with two steps of 10 mV in 10 ps. VPWR steps at 50 ps, and the charge into the VGND source up to 2.05 ns, less its final dc current over that window and divided by the step, measures -C[VGND][VPWR]. VGND then steps at 2.1 ns, and the charge into the VPWR source from 2.05 ns to 4.1 ns, treated the same way, measures -C[VPWR][VGND], so the mean of the two is the step figure for C_cir itself. The VPWR window opens before the VGND step because a window that opens on the step's own breakpoint loses the first interval after it (1 percent of the charge of a 10 fF capacitor). In the CI sample each order agrees with its AC element within 0.15 percent and the step figure with C_cir within 0.13 percent. A state whose step figure is more than 5 percent from C_cir sets ``ok`` to false in the database, with a reason that names the state and both figures, and ``char`` prints that reason and still writes the cell. On plain netlists C_well is near zero because the nwell junction is not in the netlist, so the step judges C_cir only. On extracted netlists C_well is the capacitor that Magic writes between VPB and VNB for the nwell junction, and the AC figure equals it (inv_8: 0.87055 fF in both states, SecondSimulation.ExtractedInv8WellCapacitanceIsTheNetlistsNwellCapacitor).

``char --compact-report FILE`` writes C_cir and C_well of every cell and state, the two orders of C_cir from the AC matrix and from the steps, the step figure and its difference from C_cir, followed by the mean of each cell.

Library views
-------------

``lib`` writes one whole library a cell, CORNER/CELL.lib beside the merged library, and the merged library itself as their deterministic merge. The merged library is BUILD/lib/unripple_CORNER.lib in the ``--build`` folder on plain netlists and BUILD/lib/unripple_CORNER_extracted.lib on extracted ones, unless ``-o`` names another file, so the two kinds never share a default file. The header carries the kit's units, thresholds, derate, operating conditions and voltage map for that corner. Each cell has its area from the kit's LEF, pg_pin groups, pin capacitances, the function, leakage_power per state with its when and cell_leakage_power as their mean. It also carries the inputs hash of the ``char`` run that made its database (db["inputs_hash"]) as the string attribute unripple_inputs_hash, which the header declares with ``define (unripple_inputs_hash, cell, string)`` so that OpenSTA and Yosys read it without warning.

Each timing group covers one related pin and output, split by sense with a when where the arc is not unate. A table entry is the slowest side state that the group allows at that point, with that state's slew. Switching power is internal_power under the output with related_pin, one group per sensitising side state (with when) where there are several. Hidden power is internal_power under the input pin, one group per side state that leaves the outputs still.

Where more than one side state sensitises a sense of an arc, each state also has a timing group of its own, whose when and sdf_cond name the state and whose tables hold that state's delay and slew on the arc's grid (a2bb2o_1 A1_N has ``when : "!A2_N&!B1&!B2"`` and ``sdf_cond : "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0"``, among others). OpenSTA disables a group whose when is false under constant inputs and the group without a condition when another group's when is true, so a path whose side inputs are tied is timed from its state's group and a path whose side inputs are free from the slowest state. A non-unate sense of several states (fa_1 SUM) has only its states' groups, because a sense group's when would hold beside its state's and OpenSTA would take the slower of the two. A sense of one state keeps a single group, with the state's when and sdf_cond (xnor2_1, mux2i_1 S).

OpenSTA adds every internal_power group that an event triggers, so an event that switches two outputs must not carry its whole energy under both (row 3 of the design review). The output that the most events switch is the primary one (SUM in fa_1, which every input toggle switches). Its group holds the event's internal energy with the other output at its reference load. The other output's group holds only the change with its own load, E(t, C_SUM,ref, C_COUT) - E(t, C_SUM,ref, C_COUT,ref), which is zero at the reference load and may be negative. The two groups then add up to the event by superposition, E(t, C_SUM, C_COUT) = E(t, C_SUM, C_COUT,ref) + E(t, C_SUM,ref, C_COUT) - E(t, C_SUM,ref, C_COUT,ref). The error of that sum is the coupling between the two loads, which the energy check measures with both outputs loaded off their reference loads.

``lib`` leaves a cell out when its latest ``char`` run failed, when its database was made from other inputs than that run used, or when those inputs differ from what ``char`` would use now (its code, decks, models, netlist and grids), and prints the cell with its reason. The per-cell file of a cell left out is removed, so that no older figures remain beside the merged library. A cell named in ``--cells`` that has neither a status nor a database was never characterised, and ``lib`` exits with status 2 and one line that names it and asks for ``char``. When no cell can be written, or a cell's database cannot be rendered, ``lib`` also exits with status 2. In each of these cases the merged library and every per-cell file are left as they were.

Every output path is checked before anything is written. An ``-o`` or ``--macro`` path that names a folder (with or without the trailing slash), a per-cell folder or file whose path is taken by something else, a folder that cannot be written, and one path given for two outputs are each an error of one line naming the path. The per-cell files, the merged library and the macro library are then written under temporary names beside their targets and renamed only once every one of them is written, and the per-cell files of cells left out are removed last. A write that fails therefore leaves every earlier file as it was, and its message names the target file. The count of cells that ``lib`` prints is read back from the merged text. The committed samples in lib/ are rebuilt by ``make lib``, which characterises every cell of lib/cells.txt and passes ``-o lib/unripple_tt.lib``.

CI characterises only the sample in tests/cases/ci_cells.txt (inv_8, nand3_2 and xnor2_1). ``lib --release lib/cells.txt --committed lib/unripple_tt.lib`` then writes the library of the whole release: each sample cell from its fresh database, and each other release cell as its committed per-cell file (lib/CORNER/CELL.lib), copied unchanged beside the merge. Each committed file is first read with the project's own Liberty reader. A file is refused, with one line naming the file (and the line, where there is one), when it holds anything but exactly the one cell it is named for, when a value is not a number where Liberty wants one (area, capacitances, leakage values, header figures, every index and values entry), when the area is not positive, and when a table names a template that the library lacks or gives its own index with another length than the template's. Each cell is then read as ``check energy`` reads a library, so a garbled when or function, an index that does not rise, and values of another shape than their index are refused in the same one-line form. Its unripple_inputs_hash must then equal the hash that ``char`` would use for the cell now, from the cell's netlist, the kit's models and grids, the decks and the code. A file without the hash, or with another one, is refused with a line that names the cell and asks for it to be characterised again, so a change to the netlist of a committed cell stops the release just as it stops a sample cell. A release cell with neither source, a sample cell outside the release, and a sample cell that ``lib`` would leave out are errors, so a failed run never falls back to committed figures. signoff therefore simulates every cell of the release on each landing, and its rebuilt check holds the committed per-cell files of the sample to the fresh ones.

Verilog models
~~~~~~~~~~~~~~

``lib`` writes a Verilog model of every cell of the merged library, CELL.v in build/verilog/CORNER (CORNER_extracted for extracted netlists) unless ``--verilog`` names another folder. Each model is made from the merged text as it is read back, so a release cell taken from its committed per-cell file gets its model in the same way as a fresh cell. The first line names ``unripple lib`` and the library file, and the timescale is 1ns/1ps. A library whose time_unit is not 1ns is refused.

The module has the cell's signal pins and no pg pins, outputs first and then inputs in Liberty order, as in the kit's own Verilog (``module sky130_fd_sc_hd__fa_1 (COUT, SUM, A, B, CIN)``). Each output is a continuous assignment of its Liberty function, written with ``!``, ``&``, ``|`` and ``^``. Liberty binds xor tighter than and, while Verilog binds ``&`` tighter than ``^``, so every operand that is joined by another operator than its parent's is put in parentheses.

The specify block holds one path for each timing group:

.. list-table::
   :header-rows: 1

   * - timing group
     - path
     - example
   * - with a when
     - state-dependent path under the when
     - ``if (!A2_N & !B1 & !B2) (A1_N -=> X) = (0.2011, 0.1660);``
   * - without a when, beside groups with one
     - ``ifnone`` path, which holds the slowest state
     - ``ifnone (A1_N -=> X) = (0.2074, 0.2318);``
   * - without a when, alone on its pins
     - plain path
     - ``(A -=> Y) = (0.0725, 0.0546);``

Verilog allows ``ifnone`` only beside state-dependent paths of the same pins, which is why a pin pair with no conditional group (inv_8, nand2_1, nand3_2, buf_1) has a plain path. Each sense of a non-unate arc (xnor2_1, fa_1 SUM, mux2i_1 S) is a path of its own under its state's condition. The polarity follows timing_sense, ``-=>`` for negative_unate, ``+=>`` for positive_unate and ``=>`` otherwise. Icarus Verilog 13 with ``-gspecify`` compiles both polarities without a warning and takes the path whose condition holds, which VerilogModel.IcarusTakesThePathOfTheState checks to the picosecond.

The rise and fall delays of a path are its group's cell_rise and cell_fall at one point for the whole library, 0.05 ns input transition and 0.005 pF load, which a comment in each module names. They are read bilinearly between index points and written in ns with four decimals. The template's variable_1 and variable_2 say which index holds the load, and a table without its own index takes its template's. The point is never extrapolated. A table whose index does not span it, a negative delay, and a missing or garbled cell_rise or cell_fall stop ``lib`` before any file is written, with one line that names the library, the cell, the arc and the table. The Verilog folder and every model are checked with the other output paths, staged and renamed with the other files, and the model of a cell left out is removed with its per-cell file.

``make lib`` writes the models of the plain library to verilog/ and those of the extracted release to verilog/extracted/, and both folders are committed. signoff's logic check simulates each model through every input vector, and its liberty check holds every specify delay within the range of its tables. VerilogModel.CommittedModelsAreWhatLibWrites holds the committed models to what the writer makes of lib/unripple_tt.lib and lib/unripple_tt_extracted.lib.

Macro library
~~~~~~~~~~~~~

``lib`` also writes the macro library, BUILD/lib/unripple_CORNER_macro.lib on plain netlists and BUILD/lib/unripple_CORNER_extracted_macro.lib on extracted ones, unless ``--macro`` names another file. It holds the supply currents of the reference paper's macro cell (section 2) in Liberty's composite current source power syntax, so that OpenSTA and Yosys read it without warning although neither uses it. Because it holds waveforms it is never committed, and a ``--macro`` path inside the source tree's lib/ folder is refused. It holds the cells that ``lib`` writes from their databases, so a release cell taken from its committed file is not in it. The file is written only after every other text is made, and a failure leaves it and the timing library as they were.

Each cell has its area, the attribute unripple_netlist (plain or extracted, declared with ``define``), pg_pin groups and pins with their direction and function, and the following groups. The bulk currents and C_well are written on extracted netlists only. A plain netlist has no ad, as, pd or ps, so its drain junctions are missing and its VPB and VNB currents are not physical figures. Both kinds still record all four pg currents in the database.

.. list-table::
   :header-rows: 1

   * - group
     - contents
   * - leakage_current
     - one per state with its when, holding the state's leakage power over VDD as current into VPWR and out of VGND, because the database keeps each state's supply power and not each pin's current
   * - intrinsic_parasitic
     - one per state with its when, holding intrinsic_capacitance from VPWR to VGND (C_cir) and, on extracted netlists, from VPB to VNB (C_well); a cell whose charge test disagrees with its AC figure has none
   * - dynamic_current
     - one per input pin, side state and set of switching outputs, with related_inputs, related_outputs (the outputs that switch) and when (the side state), holding a switching_group for each event that the scaling fit kept (the rise and the fall of the pin), each with input_switching_condition, output_switching_condition and a pg_current group for each of VPWR and VGND, and on extracted netlists for VPB and VNB as well

Each pg_current group holds one vector per load of the fit. index_1 is the reference transition, index_2 the load of the switching output, and the last index the time axis. An fa_1 event that switches both outputs has the loads of SUM and COUT in index_2 and index_3, in related_outputs order, with each output's load swept while the other stays at its reference load. The values are the reduced waveform in the library's current unit, positive into the pin. The time axis starts at the waveform's first point and reference_time marks the input's threshold crossing on it, so the time from that crossing is the index value less reference_time.

An event that switches no output has no related_outputs, and Liberty then gives its vectors no load axis (the template holds the input transition and time only). Its vectors hold the waveform at the reference load, which the attribute unripple_output_load records, and its waveforms at the other loads stay in the database. Every vector carries the fit of its load as attributes declared with ``define``:

.. list-table::
   :header-rows: 1

   * - attribute
     - unit
     - meaning
   * - unripple_width_ref
     - time
     - width_ref of the project's rule at the vector's transition
   * - unripple_slope
     - none
     - slope k of the project's rule
   * - unripple_paper_width_ref
     - time
     - width_ref of the paper's rule at the vector's transition, absent where that fit failed
   * - unripple_output_load
     - capacitance
     - the first output's load, for an event that switches no output

``lib --ref-slew T`` writes the macro library with another grid transition as its one reference, T in library time units. T must lie within 0.1 percent of a value of each cell's transition index, or ``lib`` exits with one line naming T and writes nothing. The waveforms are the ones ``char`` kept at that transition, so no transient runs. The widths move along their fitted lines: width_ref + k (T - t_ref) for the project's rule and width_ref + (T - t_ref) for the paper's, where t_ref is the transition the fit was anchored at.

An event that the scaling fit left out, an event without a fit, and compact parameters that failed their check are printed as ``lib: macro library leaves out CELL: PART: reason``. Side-input currents are never written into Liberty. src/views/macro_reader.h reads one cell back into its events, each with its pin, edge, side state and switching outputs, and per load and pg pin the waveform in seconds and amperes with width_ref and slope. The reader takes the pg pins from unripple_netlist, and a load that lacks one of them, a pg_current of a bulk pin in a plain netlist's cell, or a state without C_well in an extracted one fails. So does a vector whose values and time axis differ in length, a number that does not read, or a missing attribute, each with one line naming the cell and the group. ``lib`` fails in the same way, before it writes anything, on an extracted database that lacks a VNB or VPB waveform of a kept event, and on a database that names no netlist kind.

Energy check
------------

``unripple check energy`` judges a written library against direct ngspice runs at the unseen points of tests/cases/energy_unseen.txt. These lie off the kit's grids and off every added point, and each cell has one point in the last interval of both axes. A line holds the cell, the input transition and the load as plain numbers in the library's time and capacitance units (ns and pF for sky130). A cell with two outputs names each load (``sky130_fd_sc_hd__fa_1 0.42 SUM=0.015 COUT=0.04``), and its points load both outputs off their reference loads. A number with a suffix or unit is an error on any line, and so is an unknown output, a plain load for a cell with two outputs, and a point of the checked cell outside the index range of any of its rise_transition, fall_transition, rise_power or fall_power tables (a load is held to its own output's tables). A point of the checked cell that is listed twice is an error, and so is one at an entry of its rise_power or fall_power tables, where the library holds a characterised value (the transition on index_1 and, for a table with index_2, the load of that table's output on index_2). A value lies on an index value within 0.1 percent of it, and two points are the same when every number agrees within 0.1 percent, which is the rule by which ``check scaling`` places its unseen transitions on the index. These are reported with the file and line before ngspice runs.

After the truth table is known, and before any transient, the check makes sure that every point loads each output that an event switches, and that each output an event switches (or, for a hidden event, its input pin) has exactly one internal_power group that the event triggers. A missing group or a second one would drop or double part of the event's energy. Either failure prints one line that starts with ``energy check failed:`` and names the event, and the check exits 1. Every event of the cell is then run at every point. The library's energy for an event is the sum of every internal_power group that the event triggers, chosen by related pin and by evaluating each group's when on the state that is simulated. The error of one comparison is the difference divided by the larger of the direct energy and 40 fJ, so the specification's bound of 5 percent or 2 fJ reads as 5 percent. The check prints ``worst_error_pct`` and exits 1 when it misses. Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and ``--report-only`` leaves the verdict to the spec rows.

The library is read whole before the truth table is run, and one that cannot be read is bad input, never a failed check. A syntax error, a when or function that is not a boolean expression of the cell's own pins (a when may name input pins only), a table entry that is not a number, an index that does not rise, and values that differ in shape from their index each stop the check with one line that names the file, the line, the cell, the pin and the group that holds the attribute, for example ``fa_1.lib:515: cell (sky130_fd_sc_hd__fa_1), pin (SUM), internal_power: when: bad boolean expression "!B&&!CIN": operand missing before '&' at column 4``. A timing group with a when is a conditional group of its arc (related pin, output, sense and timing_type). Two conditional groups of one arc whose whens hold in a common input vector, and an sdf_cond that holds in another set of vectors than the when beside it, are refused in the same form, with the two conditions and the first such vector (``when "!A2_N&!B2" overlaps when "!A2_N&!B1&!B2" at line 548, both hold at A2_N=0 B1=0 B2=0``). Both conditions are evaluated over every vector of the inputs that they name. An sdf_cond is read as an SDF COND expression, with Verilog's operators and precedence and the constants 0, 1, 1'b0 and 1'b1, and one without a when is refused. A group without a when never overlaps, and the two sense groups of a non-unate arc are two arcs. No ngspice run starts and no report is written. The index of a table is given in the table or else by its template. The values must hold one quoted row for each point of every index but the last, each row as long as the last index, and a table without an index holds exactly one value.

.. list-table::
   :header-rows: 1

   * - exit status
     - energy and scaling checks
   * - 0
     - every comparison within its bound, or any figures under ``--report-only``
   * - 1
     - a comparison outside its bound, an event left out and not listed, or a point or internal_power group that fails the checks made after the truth table
   * - 2
     - bad input (an unreadable Liberty or macro library, a garbled points or pending list, a missing kit file) or a failed ngspice run, also under ``--report-only``

Scaling check
-------------

``unripple check scaling --cell CELL --macro MACRO --lib LIB --points tests/cases/beta_unseen.txt`` judges a written macro library against direct ngspice runs. The truth table of the netlist that it simulates gives the fixed list of every event of the cell. An event that the macro library holds is run at each unseen transition and at each load of its vectors, with the other outputs at the smallest load of the timing library's tables, and its scaled waveform, from the vector's own width_ref and slope, must have a strictly lower normalised RMS error than the unscaled reference waveform. The error is taken over the pg pins that the macro library holds, VPWR and VGND on plain netlists and all four on extracted ones, and the check prints them with ``pins``. A library of extracted netlists needs ``--netlist-file`` with the extracted netlist, because the kit's netlist is the plain one. An event that the macro library leaves out must stand in signoff/pending (``--pending``) as ``macro:CELL/PIN_EDGE_SIDE=VALUE.../present`` with its reason. The check prints ``points``, ``points_not_closer``, ``events_left_out``, ``events_unlisted``, ``worst_ratio`` (the largest ratio of the scaled to the unscaled error) and ``failures``, the sum of the points not closer and the events not listed, and exits 1 when ``failures`` is not zero. Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and ``--report-only`` leaves the verdict to the spec row. The macro library's cell and the timing library's cell are read as the energy check reads its library, and a fault in either exits 2 with one line naming its file and line before anything runs. The macro cell must then have the timing cell's input and output pins, and each of its events must switch exactly the outputs, in the directions, that the timing library's functions give. A macro library of another cell, or one without the named cell, therefore exits 2 with one line before any run, rather than leaving every event of the truth table out.

Plot
----

``unripple plot --cell CELL --arc PIN`` draws the events of one input pin from the characterisation database. The left column holds every pg current at the reference transition over the loads of the event's fit, and the right column the strongest pin at each unseen transition, the direct run beside the unscaled reference and the waveforms that both rules scale from it, at the event's first load. unripple writes the rows to BUILD/plots/CELL_PIN.csv (CELL_PIN_extracted.csv with ``--netlist extracted``), and scripts/plot_currents.py, run with Debian's /usr/bin/python3 and its matplotlib, draws the PNG of the same name. The script is started with its own argument list, never through a shell, so a build folder may hold spaces and quotes, and its output goes to BUILD/runs/plot.PID/plot.log. Both files are written under temporary names in BUILD/plots and renamed only once the picture is made, so a failed plot removes them and leaves the earlier CSV and PNG as they were. The cell must be a cell of the kit, as ``char`` takes it, and a name with a path separator is refused. A cell without a database, a pin that the cell lacks, a database without its scaling section, a CSV or PNG path that is a folder and a failed script are each an error of one line, and a failed script's line names its log.

Netlist comparison
------------------

``unripple report netlists --plain LIB --extracted LIB -o FILE`` compares the libraries of the two netlist kinds with each other and with the kit's Liberty of the corner (``--kit-lib`` names another). ``lib`` names each library by its kind (unripple_sky130_fd_sc_hd__tt_025C_1v80, with _extracted for extracted netlists), so a library of extracted netlists given as ``--plain``, or one of plain netlists given as ``--extracted``, exits 2 with one line that says so before the cell sets are compared. Every cell of the extracted library must be in the plain one and in the kit, and every timing and internal_power group of one library must be in the other with the same tables. Delay (cell_rise, cell_fall) and slew (rise_transition, fall_transition) are compared at the kit's own index points. Each of our values is read from the entry of its own table at that point, with index values equal to one part in 1e9, and is interpolated bilinearly only where its table lacks the point, which the report counts. Each compared cell of the three libraries is first read as the energy check reads its library, so a when that does not parse or a garbled table exits 2 with one line naming the file, the line and the group. The error against the kit is our value less the kit's, divided by the magnitude of the kit's, and the error between the kinds is extracted / plain - 1. A timing group without a when is compared with the largest of the kit's groups of the same related pin and sense at each entry, because it holds the slowest side state. A group with a when takes the kit's group of an equivalent condition. Where the kit has none, the group is compared like an unconditional one when the library has no unconditional group of that pin and sense (the sense-split groups of xnor2_1), and otherwise only between the kinds.

Energy is compared between the kinds alone, at every entry of the plain library's internal_power tables. The kit's rise_power and fall_power rise and fall with load by about half of V squared per unit of load, so each of its edges carries half of the load's switching energy, which ours leave out, and the kit has no group per side state. Entries that are zero in both kinds, which the split of fa_1's two-output events leaves at the reference load, are counted apart, and a zero beside a nonzero value is an error. C_cir and C_well are the means over every state of db["compact"] in BUILD/char/CORNER/plain/CELL.json and .../extracted/CELL.json. A cell without a database of one kind or of both, as a release built from a sample takes the other cells from committed files and the two kinds have different samples, has a row that names what is missing.

A cell's kit median is the median magnitude of its delay and slew errors against the kit, taken together. With ``--kit-limit 10`` the report exits 1 when a cell of the extracted library is above 10 percent, the specification's bound for extracted netlists. The limit must be a number above zero. Zero, a negative number, nan and inf would leave the gate off, so they are bad input. With ``--release lib/cells_extracted.txt`` only the listed cells must meet it, a cell above it outside the list is reported as left out with its figure, and a cell within it outside the list fails, so the list and the figures never disagree. A plain cell missing from the extracted library is allowed only outside the list. ``make lib`` runs the report on the extracted library of every cell and writes the release from the list, and CI runs it on the release library it has just built.

The report gives the median and the worst (largest magnitude, with its sign) per cell and figure, one line over every cell, and a row for every timing table. It names its command and the commit, ``git rev-parse --short HEAD`` of the source folder unless ``--commit`` gives one. A garbled Liberty, a missing table or group, a cell of the extracted library missing from the plain one, other units in one library and a kit value of zero each fail with one line, and no report is written.

State-dependent timing
----------------------

OpenSTA 3.1 keeps, for each arc of an instance, the conditional groups whose when its constant inputs do not make false, and drops the unconditional group once one conditional group's when holds. A chain tied to one state is therefore timed from that state's group, and a free chain from every group, whose largest delay at each entry is the unconditional group's. The output slew is different: OpenSTA takes the largest slew of every group into the output, the conditional groups that it drops for the delay included, and with the side arcs of pins that have a slew of their own. Side inputs tied by Verilog constants have no slew, while a tie cell, ``set_case_analysis 0`` and ``set_logic_zero`` give them slew 0, so their arcs' transitions join that largest slew. tests/cases/a2bb2o_chain.v and a2bb2o_chain.tcl hold three a2bb2o_1 stages through A1_N, tied in each of these ways and free, and StateChain tests each arrival of report_checks against these rules to 0.003 ps.

The tied chain (0.05 ns input transition, 5 fF load) arrives in OpenSTA at 0.4944 ns with out rising and 0.4594 ns with out falling, against 0.4881 and 0.4574 ns from tests/cases/a2bb2o_chain_tied.sp in ngspice (1.3 and 0.4 percent slow), and the free chain at 0.5678 and 0.5923 ns. Most of the gap is the slew, because OpenSTA hands the next stage the slowest state's slew (30.4 ps falling at u1/X against 22.5 ps in ngspice). With the state's own slews the tables give 0.4909 and 0.4559 ns (0.6 percent slow, 0.3 percent fast). The rest is the Liberty pin capacitance standing in for the next stage's gate and a ramp standing in for its edge.

``unripple report states --lib LIB -o FILE`` counts the conditional groups of every cell, and the arcs (related pin, output and sense) that hold two or more of them. At every index point that all the state tables of such an arc hold, each state's cell_rise and cell_fall is compared with the slowest state's there, so no value is interpolated. The report gives, for each cell, the largest shortfall of a state from the slowest state as a share of the slowest state's delay, in picoseconds and percent, with its arc, table, state, slowest state and point. Of equal shares the first in library order is kept. A library that cannot be read as the energy check reads one, and an arc whose state tables have no index point in common, fail with one line, and no report is written. It names its command and the commit, ``git rev-parse --short HEAD`` unless ``--commit`` gives one.

Rings
-----

``unripple ro --cell CELL --stages N`` writes build/ro/NAME/, the views of a ring oscillator of N stages of one cell. NAME is ro{N}_{cell without library prefix and drive} (ro13_mux2i) unless ``--name`` gives another, and N must be odd and at least 3. The ring runs through the first input pin, in Liberty order, through which the cell inverts for some side state, and in the first such state in truth-table order (the first other input the most significant), unless ``--pin`` or ``--state`` (``A2_N=0,B1=0,B2=1``) names them. The output is the first in Liberty order that inverts the pin in that state, so fa_1 rings through A to SUM with B low and CIN high. Side inputs are tied to the rails in every view, and an output that the ring leaves open (fa_1's COUT) carries its reference load, the smallest load of the index, in every view. ``--lib`` names the Liberty, lib/unripple_tt.lib by default, and ``--wire-cap`` a wire capacitance in pF on every stage's output.

The timing group of the ring is the pin's negative_unate group whose when holds in the ring's state, or the unconditional one where no conditional group holds, as OpenSTA takes it for tied inputs.

Stage load
~~~~~~~~~~

Each stage drives the next stage's pin. The Liberty pin capacitance is the largest input charge over the pin's side states at the smallest transition and the reference load, which is the charge of a state that switches the output, because only such a state adds the gate-to-drain charge of the output's swing (nand3_2 A: 4.115 fF rising, with B and C high, where the mean over its four side states is 3.173 fF). The ring's own event runs at the ring's slews and loads, and in a cell whose largest charge belongs to another state it takes less. ``lib`` therefore writes beside every per-cell Liberty a charge file, CELL.charge.json, with the input charge over the supply of each switching event at every grid point of its arc, and copies a committed cell's file with its Liberty in a release. The charge file must carry the inputs hash of the cell in the Liberty that ``ro`` reads.

The ring load is the mean over both edges of the next pin's charge, each read bilinearly at the ring's steady slew of that edge and at the load that its own stage drives, never extrapolated. The part above the Liberty pin capacitance, with the wire, goes into ring.spef as a lumped capacitance on each net, so that OpenSTA, the SDF lookup and the Icarus current all see the same load. A rising output therefore drives rise_capacitance plus that part, and a falling one fall_capacitance plus it. Where the charge lies below the Liberty value the net carries the wire alone and every view takes the Liberty value. Every ring of tests/cases/rings.txt is such a ring, by at most 0.021 fF (xnor2_1, 0.6 percent), so OpenSTA times each ring from the Liberty alone as it does with ring.spef (reports/tt_025C_1v80/rings.md). ring.json records both figures.

Steady slews
~~~~~~~~~~~~

An inverting stage turns a rising input into a falling output, so the slew that repeats around a ring is a pair. fall_transition is read at the rise slew and the fall load, and rise_transition at the fall slew and the rise load, from the smallest transition of the index until both slews move by less than 0.1 ps, within 100 rounds. The load and the slews are iterated together until the load moves by less than one part in a million. cell_rise is then read at the fall slew and cell_fall at the rise slew. A pair that has not settled, and a slew or load outside a table's index, stop ``ro`` with one line.

Views
~~~~~

.. list-table::
   :header-rows: 1

   * - file
     - contents
     - written
   * - ring.v
     - the closed ring, stage\ *k* driving net n\ *k*, with no ports
     - always
   * - chain.v
     - the same instances opened at stage 0's input, with ports in and out, for OpenSTA
     - always
   * - ring.spef
     - the lumped capacitance of each net of the chain, and of each open output
     - always
   * - ring.json
     - cell, pin, output, side state, timing group, loads, slew pair, each stage's SDF delays, the predicted period, the Liberty with its SHA-256, the charge file and the commit
     - always
   * - ring.sdf
     - SDF 3.0, one IOPATH a stage from the ring pin to each output that moves with it in the ring's state, with no COND
     - ``--emit sdf``
   * - ring_cells.lib
     - the cell alone, with the ring pin's internal_power groups cut to the ring's state, for OpenSTA's report_power
     - always
   * - ring_cells.v, ring_tb.v
     - the cell's Verilog model with specify at a 1 fs precision, and an Icarus testbench that annotates ring.sdf
     - ``--emit specify``
   * - ring.sp
     - the transistor ring on the library's netlist kind and the corner's device models
     - ``--emit spice``

The SDF holds no COND, because Icarus 13 drops a whole file with ``COND !B`` and applies nothing for ``COND B==1'b0`` while vvp still exits 0, and OpenSTA matches a COND only against an sdf_cond. An unconditional IOPATH is applied by both to every arc of its pins, and the tied side inputs select the state. fa_1's ring also has an IOPATH from A to COUT at COUT's reference load, so that every arc from the ring pin is annotated.

OpenSTA takes a SPEF node without a pin as a missing pin, and leaves out the capacitance of a net whose load pin no resistor reaches, so each net's capacitance sits on its driver's pin and one resistor of a milliohm joins the driver to the load. RingViews.SdfStageDelayMatchesOpenStaOnTheChain holds stage 0's IOPATH of a three-stage xnor2_1 ring (B low) to OpenSTA's own delay calculation on chain.v with the SPEF and the slew pair, within 0.5 percent, where rise and fall differ by 42 percent.

OpenSTA 3.1's report_power weights the internal_power groups of an output that share a related pin equally, whatever their when, so an xnor2_1 ring through A with B low reads 0.0680 mA against 0.0593 mA in ngspice with the whole library. ring_cells.lib therefore holds, of the ring pin's groups, only those whose when holds in the ring's state: the output pins' groups related to the pin and the pin's own hidden-power groups. Every other group, timing and leakage among them, is as in the library. A when that names the ring pin itself, or a cut that leaves an output no group of the pin, stops ``ro`` with one line.

A structural ring has no start, because every Verilog net starts at x. The testbench forces stage 0's output low for one predicted period, which is longer than the whole ring's delay, releases it, runs for 10 predicted periods and prints every edge of every net (``edge NET VALUE TIME``). Its timescale and the cell model's are 1 ns with a 1 fs precision, so that Icarus keeps the SDF's six decimals of a nanosecond. The transistor ring solves its operating point with alternating initial conditions (n\ *k* at 0 for even *k* and at the supply for odd *k*), which leave exactly one stage against its input, because without them the ring sits at mid-rail and never starts. It runs for 10 predicted periods on one thread, with the transient deck's options and a 2 ps largest step, and saves every stage's output and both supplies.

Ring check
~~~~~~~~~~

``unripple check NAME`` reads build/ro/NAME/ (``--build`` names another build folder) and predicts the ring's period and average supply current three ways, and the period a fourth way, each against the transistor ring:

.. list-table::
   :header-rows: 1

   * - prediction
     - period
     - average supply current
   * - OpenSTA with the SDF
     - chain.v with ring.spef and ring.sdf, stage 0's Liberty pin capacitance as the rise and fall load of port out and the slew pair as its input transitions, the rise path plus the fall path from in to out (tcl/ring_sta.tcl)
     - report_power on ring_cells.lib with that period as the clock, every input at activity 0, port in at 2 transitions a period and each side input at the duty of its level
   * - OpenSTA's own delay calculation
     - the same paths without ring.sdf, so that OpenSTA's own table lookup and slew propagation are judged
     - as above, at its own period
   * - Icarus with -gspecify
     - the mean time between rising edges of stage 0 over 5 cycles after 2 rising edges, with ring.sdf annotated
     - the rises and falls of every net in those cycles times the energies of ring_cells.lib at the slew pair and the net's load, plus C V\ :sup:`2` of the net's rise load on each rise, over VDD and the time, plus the leakage of each stage averaged over the two states of its ring pin
   * - OpenSTA from the Liberty alone
     - the same paths without ring.spef and ring.sdf, each net carrying the next pin's rise or fall capacitance, the wire and the open outputs' loads, as a design without parasitics is timed
     - not predicted
   * - ngspice
     - the mean period over 5 cycles after 2 full-swing rising edges of stage 0
     - the mean of I(VPWR) plus I(VPB) over the same cycles

OpenSTA cannot time the closed ring, because a ring has no start point and its levelizer cuts the loop where it likes, so the chain opened at stage 0's input is timed. OpenSTA takes a pin tied to a rail as an input of duty 0.5, and its activity propagation then halves the activity at every stage of a nand2_1 ring (a current 91.8 percent low), so the script sets each side input's duty to its level. A rising or falling edge in the transistor ring counts when it swings from beyond 10 percent of the supply on one side to beyond 90 percent on the other. A ring that gives fewer than 8 rising edges of stage 0, in Icarus or in ngspice, fails with one line that names the count, never with a period of zero.

Each prediction's error against ngspice must lie within 10 percent, the specification's bound for whole timed paths, for the period and for the current. check prints a table of the periods and currents with their errors, a histogram of the error of each stage's SDF rise and fall delay against the delay between the 50 percent crossings of the stage's input and output in ngspice, and the figures ``PREDICTION_period_error_pct``, ``PREDICTION_current_error_pct``, ``period_error_pct`` and ``current_error_pct`` (the largest magnitudes of the first three predictions) and ``liberty_period_error_pct`` (signed) as a signoff bench reads them. It writes check.json beside ring.json once every run has ended, and exits 1 when a figure misses the bound (0 with ``--report-only``). ``--header`` and ``--netlist-file`` run the transistor ring on another model header and netlist, as a signoff bench does, in place of ring.sp's, and ``--workdir`` names the run folder (build/runs/check.NAME.PID by default, removed after the check).

A NAME without a folder, a folder without one of its views, a ring.json that does not read, a transistor ring that never starts, and an OpenSTA, iverilog or vvp run that fails, warns or errs stop check with one line and leave an earlier check.json as it was. vvp exits 0 after dropping an SDF that it cannot parse, so any ``SDF ERROR`` or ``SDF WARNING`` in its output fails the check.

signoff/unripple.toml holds one command bench a ring of tests/cases/rings.txt (scripts/ring_bench.sh), which builds the ring in the bench's own folder on build/lib/unripple_tt.lib and checks it with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and two spec rows a ring, the period and the current, each at most 10 percent at tt_025C_1v80. The nand3_2 and nand2_1 rings have a third row, the period from the Liberty alone within 10 percent either way, and signoff/unripple_extracted.toml holds the same two benches and rows on build/lib/unripple_tt_extracted.lib against the extracted netlists. The bench copies $SIGNOFF_NETLIST to BUILD/netlists/extracted in its own folder, where ``ro`` takes the cell of a library on extracted netlists.

``unripple report rings --ring FOLDER ... -o FILE`` writes a table of the rings from their ring.json, and of their predictions and errors where check.json is there, with the stage delay histogram of the first checked ring (``--histogram NAME`` for another). ``make rings`` writes reports/tt_025C_1v80/rings.md, the rings of tests/cases/rings.txt on the committed library, each checked.

Bad input stops ``ro`` with one line before anything is written, and an earlier folder of the same name is replaced only once the new one is written whole: an even stage count or fewer than 3 stages, a cell that inverts through no pin (buf_1), a pin that is not an input of the cell or does not invert, a state that does not make the pin invert, names a pin twice, leaves a side input out or names the ring pin, a cell that the Liberty lacks, an unknown ``--emit`` kind, a negative wire capacitance, and a NAME that is empty, starts with a dot or holds anything but letters, digits, dots, dashes and underscores, so that it stays inside build/ro.

CI builds the 13-stage rings of tests/cases/rings.txt on the library it has just written: every inverting cell of the release, a2bb2o_1 a second time in its slowest state (A2_N=0, B1=0, B2=1) and nand2_1 with 0.005 pF of wire. scripts/read_rings.sh has OpenSTA read each chain with its SPEF and SDF and fails on any warning or error, on a net that the SPEF leaves unannotated and on an arc from the ring pin that ``report_annotated_delay -report_unannotated`` lists. Icarus compiles each ring with its cell model and testbench under ``-gspecify``, and any warning or error from vvp, ``SDF ERROR`` and ``SDF WARNING`` among them, fails, as do fewer than 8 rising edges. signoff's eight ring benches then run ``unripple check`` on every ring.

Mapping
-------

``scripts/map_design.py DESIGN LIBERTY REPORT`` maps a Verilog design with Yosys (``synth -auto-top -flatten``, then ``abc -liberty`` with ABC's default script) and writes the cell counts and areas by kind. It fails with one line, and keeps an earlier report as it was, when Yosys errs or prints a warning, when the mapped netlist holds a cell that the library lacks, when logic is left unmapped (any internal cell such as ``$_DFF_P_``), or when the areas of the counted cells do not sum to the chip area of Yosys's own ``stat``. ABC's own notes reach the log with an ``ABC:`` prefix and are not Yosys warnings; its default script notes that a network without flip-flops needs no retiming. CI maps tests/cases/small_design.v, a 4-bit adder whose output select chooses between the sum and the bitwise xnor, on the library it has just built.

ABC's default script maps with no library that lacks an inverter, a buffer or a two-input gate of the AND type, whatever the design. Without an inverter or a buffer its ``&nf`` mapper crashes (Yosys reports ``ABC failed with status B``), and without the two-input gate it stops on a failed assertion (status 6), in both cases against the design file. The script therefore reads the library before Yosys runs and judges each cell by the function of its one output, never by its name:

.. list-table::
   :header-rows: 1

   * - ABC needs
     - function
   * - inverter
     - one input, !A
   * - buffer
     - one input, A
   * - two-input gate
     - A&B or A|B with any of the inputs or the output inverted (nand2_1's !(A&B), a NOR, A&!B)

A cell marked dont_use or with more than one output does not count, because ABC does not take it as any of these. A library that lacks one fails with one line that names the library and every kind it lacks, and a function that does not parse fails with the file, line, cell and pin. inv_8, buf_1 and nand2_1 are the release's cells of these kinds, which is why nand2_1 and buf_1 are part of it. The extracted release leaves buf_1 out, so it holds no buffer and maps no design (``map_design: lib/unripple_tt_extracted.lib: ABC cannot map with this library, which has no buffer (a one-input cell of function A)``), and it stands on signoff/pending as ``plan:map_extracted``.

Sign-off
--------

signoff/unripple.toml includes the locked signoff/unripple.limits.toml and adds the tt library, the eight cells of the first release, one energy bench a characterised cell and one scaling bench a cell of the CI sample, each with its spec row, two faults and the rebuilt pairs. Own spec rows carry ``corners = ["tt_025C_1v80"]`` until ss and ff are characterised. A scaling row holds ``failures`` at zero. The rebuilt pairs hold the committed per-cell files and charge files of the CI sample to the fresh ones, and every committed Verilog model to the one that ``lib`` writes in CI, from a fresh database or from a committed per-cell file. ``verilog = "verilog/{cell}.v"`` has signoff's logic check simulate the committed models and its liberty check hold their delays within the tables' range.

signoff/unripple_extracted.toml includes the locked signoff/unripple_extracted.limits.toml and signs off the extracted library in the same way, with the energy and scaling benches, spec rows and rebuilt pairs of its cells, the nand3_2 and nand2_1 ring benches with their rows of the period from the Liberty alone, and the models in verilog/extracted/ on lib/unripple_tt_extracted.lib, its macro library and the per-cell files in lib/tt_025C_1v80_extracted/. Its ``netlist`` key names build/netlists/extracted/CELL.spice, so signoff simulates the very netlists that ``char`` used, and its reference check holds the kit median to 10 percent. Each cell's own kit median on extracted netlists is held to the same 10 percent by ``report netlists --kit-limit 10`` in ``make lib`` and in CI. Events left out of the extracted macro library stand on the pending list as ``macro_extracted:CELL/EVENT/present``.

It lists no fault, because the code that both faults break is shared by the two netlist kinds, and signoff reports its faults check as not applicable.

.. list-table::
   :header-rows: 1

   * - fault
     - planted in
     - caught by
   * - nand3_hidden_when
     - the Liberty writer: the when of the nand3_2 hidden-power group of pin A with B and C low is inverted
     - the energy check, which finds A rising with B and C low covered by no hidden-power group and fails before any transient runs
   * - beta_upside_down
     - the scaling rule: scale_waveform divides time by beta and multiplies the current by it
     - the scaling_inv_8 spec row, whose scaled waveforms then lie further from the direct runs than the unscaled ones

Each fault's build configures a fresh tree, fault_build, in the copy, because a copied CMake build folder holds absolute paths and would compile the original sources. The build goes through ccache when it is installed, with its base folder at the source folder and its cache in build/ccache, which signoff copies with the project. fault_build lies at the depth of build, so the copied cache is found under the same relative paths, and a fault build compiles afresh only the files that its patch changes and the five files that include the generated source_dir.h. The first then rewrites the copy's library, and the second copies its binary over the copy's build/unripple, so that the bench that signoff runs again uses it.
