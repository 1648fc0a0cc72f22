Design review
=============

The plan had one round of review, which hunted failures in ordinary operation, in limits and mode changes, and in budgets. Each finding below names the fix in the design and the test or run that covers it. Rows 1 to 15 are that review. Rows 16 to 19 came from a second reading of the plan, and rows 20 to 23 were found while the first cells were characterised. Row 24 was added to the plan's review later, and it changes the plan's Measurements and Replay sections. Rows 25 to 32 came from runs of ``char`` and ``lib`` on inv_8 at tt_025C_1v80 at commit fc90e54, as a new user would make them, and are numbered by their case in that report. Rows 33 to 35 were found while a2bb2o_1, mux2i_1, xnor2_1, nand2_1 and buf_1 were characterised. Rows 36 to 46 are the plan's later findings on the ring and replay plans, on the scaling rule and on the compact parameters, numbered as the plan numbers them. Rows 47 to 49 were found when the extracted netlists were first characterised and signed off. Rows 50 to 59 came from runs of ``lib --release``, ``lib -o``, ``char``, ``check energy`` and scripts/map_design.py on a clone at commit 0af459f, as a new user would make them, and are numbered by their case in that report (row 50 is case 1). Row 60 was found while rows 50 and 58 were merged. Rows 61 to 63 were found while the state-dependent timing groups were built. Rows 64 to 69 are kept for the macro model and the replay. Rows 70 to 82 came from about 120 runs of every command on a clone at commit 44ce226, as a new user would make them, with a checksum of every build folder and output before and after, and are numbered by their case in that report (row 70 is case 1). Row 83 was found by timing the rings in OpenSTA from the Liberty alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - OpenSTA cuts a closed 13-stage mux2i_1 ring itself, only a three-stage path reaches stage 0, and input slews read 0
     - serious
     - OpenSTA times chain.v, the ring opened at stage 0 with ports, set_load and set_input_transition
     - covered: scripts/read_rings.sh has OpenSTA read every CI ring's chain with its SPEF and SDF with no warning and every arc from the ring pin annotated; RingViews.SdfStageDelayMatchesOpenStaOnTheChain times stage 0 on chain.v; ``unripple check`` times the chain with and without the SDF, and the ring benches of signoff/unripple.toml hold both OpenSTA periods of all eight rings of tests/cases/rings.txt, seven cells among them, within 10 percent of ngspice (spec rows ring_NAME_period); RingCheck.IcarusPeriodIsTheSumOfTheSdfStageDelays and RingCheck.OpenStaWarningIsRefused
   * - 2
     - an Icarus ring of structural instances stays at x, and ngspice starts from a mid-rail operating point
     - serious
     - stage 0 forced low for one predicted period, longer than the ring's whole delay, because an x released after one stage delay keeps going round; alternating .ic in ngspice, periods counted from the first full-swing edges, too few edges an error
     - covered: RingEdges.* (a square wave, swings short of a rail, a flat ring and a run one edge short), RingCheck.WaveThatNeverCrossesMidRailHasNoPeriod, RingCheck.PeriodNeedsSkippedAndMeasuredEdgesAndOneMore, RingCheck.RisingAndFallingCrossingsAreKeptApart, RingCheck.IcarusEdgesCountOnlyFullLevelChanges, RingCheck.RingThatNeverStartsIsRefused, RingSpice.ThreeStageInverterRingOscillates and RingSpice.RingWithoutInitialConditionsIsReportedInOneLine; in CI every ring's Icarus run must give 8 rising edges, and every ring bench runs Icarus and the transistor ring
   * - 3
     - fa_1 A rising with B high and CIN low switches SUM and COUT, and writing the event under both groups counts 87 fJ against 55 fJ
     - serious
     - two-output events split by superposition so the groups sum to the event; the energy check adds every group an event triggers
     - LibertyWriter.TwoOutputGroupsSumToTheEvent (a half adder whose groups sum to each event at the reference loads and off them, with a pair of loads in both orders), LibertyWriter.EventSwitchingBothOutputsInOppositeDirections, SecondSimulation.Fa1TwoOutputEnergyMatchesASeparateDeck (fa_1 A rising with B high and CIN low, 7 fF on SUM and 40 fF on COUT), EnergyModel.TwoOutputEventWithAGroupMissingFailsNamingTheEvent and EnergyModel.TwoOutputEventWithAGroupTwiceFailsNamingTheEvent, and the energy_fa_1 bench of signoff/unripple.toml, whose points load both outputs off their reference loads
   * - 4
     - width as charge over peak is near zero or negative for bipolar pg currents (nand3_2 hidden I(VGND), a switching VPWR width of -37 ns)
     - serious
     - width is the 5 to 95 percent spread of the cumulative charge magnitude (row 41), one factor per event from the strongest pg pin
     - covered: ScalingWidth.BipolarPulseTakesTheMagnitudeWhoseNetChargeIsZero, ScalingWidth.TriangleSpreadIsItsClosedForm, ScalingWidth.StrongestPinHasTheLargestMagnitudeChargeInEitherOrder, ScalingSection.NandThreeRealWidthsAndFitsAgainstASeparateCalculation (nand3_2 A rising with B and C low, a hidden event, and with B and C high) and Waveform.BipolarPulseKeepsTheChargeOfEachSign
   * - 5
     - the scaling factor falls below zero at 10 ps with the reference at 53 ps
     - serious
     - the reference is the smallest index transition; training 0.01, 0.0531, 0.1225 ns; unseen 0.0231, 0.2823, 0.6507, 1.5 ns
     - covered: ScalingUnseen.CommittedListLiesOnTheKitIndex, ScalingUnseen.GarbledOffIndexEmptyOrMissingListFails, ScalingWaveform.FactorThatIsNotPositiveFails, the scaling report at every unseen transition (reports/tt_025C_1v80/scaling.md), the scaling benches of signoff/unripple.toml and the beta_upside_down fault
   * - 6
     - a load returned to the cell's VGND puts the output's charge in VGND at the rise, the reverse of a ring
     - serious
     - the load goes to global ground, outside the measured VGND source
     - covered: CurrentWaveforms.LoadChargeReturnsThroughVgndOnlyOnAFall (inv_8 with 100 fF: a rising output draws 203 fC from VPWR and 7 fC from VGND, a falling one sinks 203 fC into VGND, against 180 fC of load charge) and CurrentWaveforms.ReducedChargeMatchesNgspiceOwnIntegral; the ring replay of the sixth step is not built yet
   * - 7
     - slew derate inverted: driver time divided and recorded slew multiplied
     - minor today (derate 1.0)
     - driver threshold time is the index times the derate, recorded slew is the threshold time divided by the derate
     - covered: ramp_time and measure_point unit cases with derate 0.5, and a kit header read with derate 0.5
   * - 8
     - an event window capped by the output delay misses inv_8 at 1.5 ns and 0.5 fF, whose fall delay is negative, and hidden events, which have none
     - serious
     - the window starts with the ramp and ends when every pg current has settled; the run is sized from the ramp end; a run whose current has not settled is run again with twice and then four times the time after the ramp, and is an error after that (row 47)
     - covered: event window cases at inv_8 (1.5 ns, 0.5 fF) and a nand3_2 hidden event; rows 20 and 21 changed the rule
   * - 9
     - Magic writes fa_1's ports in another order, so a positional deck drives VPB with the ramp, and Magic writes .ext beside what it loads
     - serious
     - ports mapped by name from each netlist's own .subckt line; Magic runs in its own run folder, which is removed after a good run
     - covered: name mapping on the committed nand3_2 extraction, whose ports come in Magic's order; the plain and extracted truth tables of every cell of lib/cells.txt agree; the kit folder holds no new file after an extraction (tests/unit/test_extract.cpp)
   * - 10
     - ss and ff would take the tt header, while ss_100C_1v60 has 1.6 V, 100 C and a transition index to 5 ns
     - serious at ss
     - each corner reads its own kit Liberty for header and grids (built); the reference transition per corner
     - signoff liberty at each corner once characterised, the seventh step
   * - 11
     - a replay that only shifts written currents leaves the period unchanged, so the shift fault is not caught
     - minor
     - the next input crossing taken from the placed event's output crossing; the fault patch goes into the placement
     - not built yet; the replay fault of the sixth step
   * - 12
     - the six-cell library costs 2,930 to 3,660 s of CPU with one deck per event, 24 to 30 minutes on two workers
     - serious
     - one deck a cell and worker share; unseen transitions from unused grid values; counts printed before and during the run
     - each cell's decks, points and wall time on two workers from an empty cache in reports/tt_025C_1v80/char_plain.md. ``make lib JOBS=2`` at e2fff1c, the whole first release of eight cells from an empty cache, took 2,141 s of char for 16,522 points, which misses the plan's 20 minutes by 941 s. fa_1 alone took 915 s for 4,352 points, because its transients cost about twice those of the other cells, and the centres of grid cells, which only the refinement judges, are 48 percent of all points
   * - 13
     - the rebuilt check holds a six-cell committed file against a two-cell CI build
     - serious
     - one whole library a cell and a deterministic merge; rebuilt names the CI sample's per-cell files
     - covered: merge unit cases (order, headers, duplicates, templates), LibStatus.ReleaseTakesFreshCellsAndCommittedFilesOfTheRest, LibStatus.ReleaseCellInNeitherSourceFails and LibStatus.ReleaseRefusesALeftOutOrForeignSampleCell, and signoff rebuilt in CI
   * - 14
     - own benches run at all three locked corners, so CI would characterise ss and ff or report tt figures as theirs
     - serious
     - own spec rows carry ``corners = ["tt_025C_1v80"]`` with a reason; ss and ff stay pending
     - covered: signoff spec in CI
   * - 15
     - a fault rebuilt in the copied CMake build folder compiled the original tree and exited 0
     - serious
     - the fault build configures a fresh tree inside the copy (``cmake -S . -B fault_build``)
     - covered: the nand3_hidden_when fault fails the energy check in CI's signoff run; see row 22
   * - 16
     - the scaling-rule gate cannot fail, because failing events are left out before it judges, so an upside-down factor passes on an empty set
     - serious
     - the gate judges a fixed list of every event and excuses only events that signoff/pending names with their measured error; a missing event or an empty set fails
     - not built yet; the rule stands in the plan:scaling_rule pending row and comes with the second step
   * - 17
     - the replay's only gate is its period, a sum of recorded delays, so doubled or reversed currents pass
     - serious
     - a gated row compares each replayed pg pin's charge and pulse time per event with the transistor ring; the fault shifts only the currents
     - not built yet; the rule stands in the plan:replay and plan:fault_replay_shift pending rows
   * - 18
     - the cache key lacks the measurement code, so a corrected energy integral would return old results from the cache
     - serious
     - every key carries the SHA-256 of the measurement and reduction sources (generated at build time) and the thresholds and window settings
     - covered: a unit case recomputes that digest from the sources and checks that keys follow the thresholds and corner
   * - 19
     - after a failed re-characterisation, lib writes the cell from its older database
     - serious
     - char writes each cell's latest status and inputs hash even on failure; lib leaves out a cell whose latest run failed, whose database hash differs from that status, or whose hash differs from the inputs char would use now (code, decks, models, netlist, grids), which also catches a cell that was never characterised again after a change
     - covered: a command-line case with a broken deck (status failed, database unchanged, cell left out by lib) and unit cases of each reason
   * - 20
     - each pg current held to 0.1 percent of its own peak does not settle for nand3_2 B falling with A and C high, because the node between the A and B transistors creeps towards its rail and VNB, whose own peak is small, carries that tail (``unripple char --cells tests/cases/ci_cells.txt`` before commit 9621d01 stopped on I(VNB) unsettled at 2.5 ns, 0.282 ns input, 32 fF)
     - serious
     - every pin is held to 0.1 percent of the event's largest pg peak
     - char of nand3_2 at tt; measure_point unit cases at the limit
   * - 21
     - a fixed 200 ps run past the ramp leaves slow-input and hidden events unsettled (the same command before commit 9621d01 stopped on nand3_2 B falling at 10 ps and 0.5 fF, and later on hidden events of A at 0.28 and 0.65 ns, as each longer floor was tried)
     - serious
     - the run lasts the largest of a floor (2 ns switching, 5 ns hidden), a number of ramps (4 switching, 30 hidden) and ten output transition times
     - char of nand3_2 at tt over every grid point and centre
   * - 22
     - signoff runs a fault's command on the clean copy without its build step, so a command that names the fresh tree's binary fails there
     - serious
     - the build step rewrites the copy's library with the fresh tree's binary, and the command is the copy's own energy check
     - covered: the nand3_hidden_when fault in CI's signoff run
   * - 23
     - once every own spec row names tt, signoff fails no item for the ss and ff corners without a lib and asks that their pending rows be removed
     - minor
     - the two corners stand on the pending list as plan rows, so the list still holds every corner not built
     - signoff run in CI
   * - 24
     - nand3_2 C falling with A and B tied high: side inputs on the rails give 7.5 fJ where the library's convention (side inputs on their own sources) gives -1.1 fJ, so a replay built from pg currents alone misplaces about 4.7 fC of VPWR charge per such event
     - serious for the replay
     - ``char`` keeps the charge of each side input's own source over the event window; the replay adds it to the rail the pin ties to; Liberty keeps the usual convention
     - the charge ``char`` keeps: SecondSimulation.Nand3SideInputChargeMatchesASeparateDeck (A and B against a separate deck over the same window). The replay's per-pin charge gate on the ring is not built yet and stands in the plan:replay pending row
   * - 25
     - two ``char`` runs at once on one build folder shared build/runs/w0 with decks and waveforms named without the corner, so runs at tt_025C_1v80 and tt_100C_1v80 read each other's waveforms and put 148 wrong results into the cache under the right keys
     - serious
     - every run makes a fresh run folder of its own (mkdtemp under build/runs) and removes a point's waveform file before its deck runs; one ``char`` at a time holds a lock on a corner's database folder, and a second run on that corner is refused in one line naming the holder
     - covered: RunControl.SimulatorsSharingARunRootReadTheirOwnWaveforms (two simulators on one run root at two corners, in both orders of start, each equal to its run alone) and RunControl.SecondCharOnTheSameCornerIsRefused
   * - 26
     - ``kill -INT`` on ``char`` was ignored while ngspice ran, because ngspice was started through std::system
     - serious
     - ngspice is started by fork and exec in a process group of its own; one thread takes SIGINT and SIGTERM and ends every child
     - covered: RunControl.SignalEndsCharAndItsNgspiceRuns (SIGINT to the process)
   * - 27
     - Ctrl-C marked the cell failed with a reason that blamed ngspice, and ``lib`` then refused a database that was still valid
     - serious
     - a stop is checked after every run of decks and before anything is written; an interrupted run writes no status or database and exits 130 (143 for SIGTERM)
     - covered: RunControl.SignalEndsCharAndItsNgspiceRuns (SIGINT to the process group, then ``lib`` takes the earlier database)
   * - 28
     - ``kill -TERM`` left two ngspice processes running and writing into build/runs
     - serious
     - a stop sends SIGTERM to every child's process group and SIGKILL after a grace of 40 polls; a child is also killed when the thread that started it dies (PR_SET_PDEATHSIG)
     - covered: RunControl.SignalEndsCharAndItsNgspiceRuns (SIGTERM; no process left with its working folder under the run folder)
   * - 29
     - ``lib`` deleted the earlier merged library when no cell could be written
     - serious
     - every cell's text and the merge are made before any file is touched, and a failed ``lib`` writes and removes nothing
     - covered: LibStatus.FailedLibKeepsEveryEarlierFile, LibStatus.GarbledDatabaseKeepsEveryEarlierFile and LibStatus.CellThatCannotBeRenderedWritesNothing
   * - 30
     - ``lib`` with no ``-o`` overwrote the committed lib/unripple_tt.lib with inv_8 alone, so it no longer matched the per-cell files beside it
     - serious
     - the default output is build/lib/unripple_CORNER.lib, and only ``-o`` writes elsewhere (``make lib`` names lib/unripple_tt.lib)
     - covered: LibStatus.DefaultOutputIsUnderTheBuildFolder
   * - 31
     - the energy check's points reader took SPICE suffixes (``0.09ns 0.016pF``) and then read the numbers as library units, so it ran far off the tables and blamed the library with 18 percent
     - serious
     - a point is two plain numbers in library units, and a suffix, or a point outside index_1 or index_2 of any table the check looks up, is an error naming the line
     - covered: EnergyModel.SuffixedUnseenPointThrowsNamingTheLine and EnergyModel.UnseenPointOffTheTablesThrowsNamingTheLine
   * - 32
     - a dc cache entry of valid JSON but the wrong shape (``"result":[]``) failed the cell with a JSON type error
     - minor
     - a dc entry is used only when it holds a number for every printed value of every row, and is run again otherwise, as a point entry is
     - covered: RunControl.WrongShapeDcEntryIsRunAgain
   * - 33
     - the refinement judged one table of the slowest side state per output edge over both senses of a non-unate arc, while the writer tables each sense apart; where the slower state changed sense its slew stepped by about 150 ps (xnor2_1 B to Y near 1.4 ns and 50 fF), so every allowed point went to a step that no written table holds and 12 misses remained for xnor2_1 and 14 for mux2i_1
     - serious
     - the refinement judges the writer's groups, one table pair for each sense and output edge
     - covered: CharHelpers.SlowestBySenseKeepsEachSenseApart, CharHelpers.SlowestBySenseTakesTheSlowerSideStateInEitherOrder and LibertyWriter.NonUnateSenseTakesItsSlowestSideState; char of xnor2_1 and mux2i_1 ends with no miss (reports/tt_025C_1v80/char_plain.md)
   * - 34
     - a netlist whose output sits between the rails at some vector failed only that cell and wrote a failed status, so ``lib`` dropped the cell's earlier database for what is bad input
     - minor
     - a level between 10 and 90 percent of the supply stops ``char`` after the dc runs, with one line naming the cell, output, level and vector, and nothing is written for any cell
     - covered: CommandLine.OutputNeitherHighNorLowStopsChar (a made-up netlist, tests/cases/undefined_output.spice, in a copy of the kit)
   * - 35
     - CI signed off only the cells it characterised, so a change to the writer or the header could break a committed cell with no check failing
     - serious
     - ``lib --release`` merges the fresh sample with the committed per-cell files of every other release cell, and signoff judges that library on each landing; a sample cell that fails never falls back to its committed file
     - covered: the LibStatus.Release cases of row 13 and CI's signoff run over the seven cells
   * - 36
     - an a2bb2o_1 ring runs at 3.754 ns in one side state and 4.640 ns in another, while the tables hold the slowest state
     - serious
     - timing groups per sensitising state with ``when`` and ``sdf_cond`` beside the slowest unconditional group; a non-unate sense of several states gets its state groups in place of the sense group, because OpenSTA keeps every group whose ``when`` does not evaluate to 0 and would take the slower; the refinement judges every state's tables, and its code enters the database's inputs hash
     - covered: StateGroups.* (no conditional group for an arc of one sensitising state, three for a2bb2o_1 A1_N, the slowest state with unequal delays in either order, ``when`` against ``sdf_cond`` over every input vector), SecondSimulation.A2bb2oStateTableMatchesASeparateDeck (A1_N falling with A2_N=B1=B2=0 at 0.035 ns and 0.8 fF: 161.62 against 161.74 ps and 17.823 against 17.826 ps, the slowest state's slew 10.8 percent above), StateChain.OpenStaTakesTheTiedStatesGroupInTheCommittedLibrary and StateChain.TiedChainAgreesWithNgspice (a three-stage chain tied and free); the rising edge's test misses (plan:test row on signoff/pending)
   * - 37
     - the Liberty pin capacitance averages every state and puts a nand3_2 ring 16 percent fast
     - serious
     - a ring stage's load is the ring event's own input charge, from the charge file that lib writes beside each per-cell Liberty, with the excess in ring.spef
     - covered: RingLoad.Nand3RingLoadMatchesASeparateDeck (4.1127 fF against 4.1129 fF from tests/cases/nand3_ring_load.sp, the Liberty 3.1956 fF), SteadyState.* (each edge at its own load, a charge below the Liberty value)
   * - 38
     - OpenSTA's report_power weights the internal_power groups of one related pin equally whatever their when
     - serious
     - ro writes ring_cells.lib with the ring pin's groups cut to its state, and tcl/ring_sta.tcl sets every input's activity to 0, the chain's input to 2 transitions a period, and each side input's duty to its level, because OpenSTA takes a tied pin as an input of duty 0.5 and then halves the activity at every stage of a nand2_1 ring (a current 91.8 percent low, found while the ring benches were first run)
     - covered: RingCheck.CellLibraryKeepsTheGroupsOfTheSideState, RingCheck.CellLibraryDropsTheRingPinsHiddenPowerOutsideTheState, RingCheck.CellLibraryRefusesAWhenOnTheRingPinAndAMissingCell, RingCheck.IcarusAndStaCurrentsMatchTheStatesEnergiesByHand (xnor2_1 through A with B low, against the state's own groups by hand), and the current spec rows ring_NAME_current of signoff/unripple.toml
   * - 39
     - a single-value slew fixed point puts an xnor2_1 ring 10 to 15 percent off
     - serious
     - the steady slew is a rise and fall pair, fall_transition read at the rise slew and rise_transition at the fall slew
     - covered: SteadySlews.* (a hand-solved pair from an off-grid start, a fixed point in the last interval of both axes, a pair that never settles, a slew off the index), RingViews.SdfDelaysAreTheStateTablesAtTheSteadySlews
   * - 40
     - an SDF COND is matched only to sdf_cond by OpenSTA and rejected or ignored by Icarus
     - serious
     - no COND in ring.sdf, and any SDF ERROR or WARNING from vvp fails the check
     - covered: RingViews.SdfStageDelayMatchesOpenStaOnTheChain (no COND, TIMESCALE 1ns), scripts/read_rings.sh in CI (every arc from the ring pin annotated in OpenSTA, no warning from vvp)
   * - 41
     - the paper's scaling rule (width grows one for one with the transition) leaves nearly every sky130 event out, and a peak-based width jumps on fa_1's two-hump VGND current
     - serious
     - a slope k fitted with width_ref (the project's rule) for the macro library and the gate, the paper's rule reported beside it, and the width as the 5 to 95 percent charge spread
     - covered: ScalingFit.ExactLineGivesItsWidthRefAndSlope, ScalingFit.TrainingPointsInEitherOrderGiveTheSameFit, ScalingFit.WidthRefAtOrBelowZeroFails, ScalingFit.NegativeSlopeFails, ScalingFit.WidthUnderOneTimeStepFails, ScalingWidth.TwoHumpSpreadStaysPutWhenTheTallerHumpChanges, ScalingWaveform.ScaledPeakAgainstEachRuleByHand, ScalingGate.CloserOnlyWithAStrictlyLowerError, the scaling report for both rules (reports/tt_025C_1v80/scaling.md), the scaling benches and the beta_upside_down fault
   * - 42
     - events scaled from the 10 ps reference to a ring's slews give the rail charge 3.6 to 7.3 percent high
     - serious for the replay
     - ``char`` keeps every grid point's waveforms and ``lib --ref-slew`` writes the macro library at any grid transition with no new transient
     - ``lib --ref-slew`` covered by LibMacro.RefSlewOnTheIndexTakesThatTransitionsWaveforms and MacroWriter.RefSlewTakesThatTransitionsWaveformsAndReanchorsTheWidth; the replay's current gate waits for the sixth step
   * - 43
     - events start from a dc point, so a floating stack node breaks the charge closure of a rise and a fall (nand3_2 C with A and B high)
     - serious for the replay, minor for Liberty
     - the closure of each pin and state is reported with the macro models; conditioning edges for the replay's events come with the sixth step
     - reported: ScalingClosure.NandThreeStackChargeMatchesTheExpectedFigures (18.39 fC through VPWR against 19.13 fC through VGND at 4.02 fF, the index load nearest the ring's 4.115 fF), ScalingClosure.RiseAndFallChargesAddByHand and the closure table of reports/tt_025C_1v80/scaling.md; not gated
   * - 44
     - the replay's only gate is the period, which cannot see a load returned through the wrong pin or side-input currents left out
     - serious
     - a per-pin current gate with ideal rails against the transistor ring
     - not built yet; the sixth step
   * - 45
     - a straight ramp and a linear load capacitor misshape the currents of a fan-out-of-one ring
     - serious for the replay
     - the replay records its events driven by a kit cell and loaded by the next stage's input as well
     - not built yet; the sixth step
   * - 46
     - C_cir by AC with inputs on ideal sources: one inv_8 shows 0.0003 fF between VPWR and VGND
     - serious
     - the AC deck ties each input to the rail of its state
     - covered: CompactDeck.EveryInputIsTiedToTheRailOfItsState and SecondSimulation.Inv8CircuitCapacitanceMatchesAChainDeck (the mean of inv_8's two states, 9.757 fF, against a six-stage chain in alternating states, 9.757 fF a stage); C_cir against the transient charge test in every state of every cell
   * - 47
     - on the extracted fa_1, B falling with A=CIN=0 at 0.12 ns and 0.5 fF still drew 50 nA of a 34 uA VPWR peak at the fixed 2.25 ns stop, because the junction capacitance of the nodes between series transistors recharges through leakage for nanoseconds, so the cell failed
     - serious for extracted netlists
     - a run whose current has not settled is run again with twice and then four times the time after the ramp (settle_retries), and the longer run's result is cached under the point's own key
     - covered: EventWindow.UnsettledRunIsRunAgainLonger (inv_8 at 70 percent of its settling time settles on the first longer run, and at a tenth of it on neither)
   * - 48
     - Magic writes the capacitor lines of one layout in another order from run to run (four extractions of xnor2_1 gave four orders), so the same cell got another cache key and inputs hash, and ``lib`` left cells out as made from another netlist
     - serious for extracted netlists
     - the capacitor lines are written with their nodes in sorted order, sorted by the pair and numbered afresh, devices and every other line kept as Magic writes them
     - covered: Extract.CapacitorOrderOfMagicDoesNotChangeTheNetlist on the committed nand3_2 extraction
   * - 49
     - signoff hands its benches a netlist file that includes the project's own with ``.include``, and the checks looked for the cell's subcircuit in that file alone
     - serious for the extracted configuration
     - netlist files are read through their includes, and the netlist digest of the cache key covers the included text
     - covered: Netlist.IncludedNetlistIsFollowed; the benches of signoff/unripple_extracted.toml in CI
   * - 50
     - a committed per-cell file was copied into the release unread: a file with no cell, nand2_2 in nand2_1's file, ``GARBAGE`` or ``area : - 3.7536;`` were merged, and the count printed was of files
     - serious
     - each committed file is read with the project's Liberty reader and must hold exactly its cell, numbers where Liberty wants numbers, and tables of its template's shape; the count printed is read back from the merged text
     - covered: LibRelease.CommittedFileWithoutExactlyItsCellIsRefused, LibRelease.ValueThatIsNotANumberIsRefused, LibRelease.TableOfAnotherShapeThanItsTemplateIsRefused, LibRelease.PrintedCountIsTheCellsOfTheMergedText, LibRelease.CommittedLibrariesReadBackWhole
   * - 51
     - a committed file of a cell outside the sample was merged after its netlist had changed (nand2_1 with its pull-up widths doubled in a copy of the kit)
     - serious
     - every per-cell file carries ``unripple_inputs_hash``, declared with ``define``, and the release refuses a file whose hash is missing or differs from what char would use now, naming the cell
     - covered: LibRelease.CommittedFileOfAChangedNetlistIsRefused (a kit copy under a temporary PDK_ROOT), LibRelease.CommittedFileWithoutItsInputsHashIsRefused, LibertyWriter.CellCarriesTheInputsHashThatItsHeaderDeclares, CacheInputs.ModelDigestDoesNotFollowWhereTheKitLies; the committed files were written again by the runs of row 59
   * - 52
     - ``lib -o FOLDER/`` removed one committed per-cell file and rewrote another before it failed on a rename, and its message named a temporary file
     - serious
     - every output path is checked before anything is written, and every file is written under a temporary name and renamed once all are written, with stale files removed last
     - covered: LibOutput.FolderGivenAsOutputIsRefusedBeforeAnythingIsWritten, LibOutput.PathThatCannotBeWrittenIsRefusedBeforeAnythingIsWritten, LibOutput.FailedWriteLeavesEveryFileAsItWas
   * - 53
     - ``lib --cells`` naming a cell that was never characterised exited 0 and removed that cell's committed file
     - serious
     - a named cell with neither status nor database is an error naming it, and nothing is written or removed
     - covered: LibCells.NamedCellWithoutStatusOrDatabaseWritesNothing
   * - 54
     - a cache folder that was a file or could not be written failed good cells, overwrote their status with failed, and ``lib`` then refused the earlier database; a failed cache write failed a measured point
     - serious
     - the cache folder is tried before char, check energy and check scaling run anything, with a one-line error naming it; a failed write keeps its result and prints one warning for the run
     - covered: CacheFaults.CheckRefusesAFileAndAFolderThatCannotBeMade, CacheFaults.FailedWritesWarnOnceAndAreCounted, CacheFaults.MeasuredResultsAreKeptWhenTheCacheCannotBeWritten, CacheFaults.CacheThatIsAFileStopsCharBeforeAnyRun, CacheFaults.UnwritableCacheFolderStopsCharBeforeAnyRun (run as an unprivileged user under root), CacheFaults.EnergyCheckRefusesACacheThatCannotBeWritten, ScalingCheck.CacheThatCannotBeWrittenStopsTheCheckBeforeAnyRun
   * - 55
     - ``--build DIR`` left the cache in ./build/cache, so a run from another folder simulated all 249 points of buf_1 again
     - minor
     - the cache is BUILD/cache unless ``--cache`` or else ``UNRIPPLE_CACHE`` names another; the checks, which have no build folder, keep build/cache under the working folder
     - covered: CacheLocation.DefaultCacheIsUnderTheBuildFolderUnlessTheVariableNamesOne, CacheLocation.CharFromAnotherFolderFindsItsCacheUnderTheBuildFolder (the second run simulates no point and takes 249 from the cache)
   * - 56
     - scripts/map_design.py with a library without a two-input NAND or a buffer reported ABC's status 6 or B against the design file
     - minor
     - the script reads the library first and names, in one line with the library, the inverter, buffer or two-input AND-type gate that it lacks, each judged by its function; ``dont_use`` and two-output cells do not count
     - covered: the map_design cases of tests/unit/scripts_test.sh on tests/fixtures/map_*.lib, among them the extracted release, which has no buffer
   * - 57
     - a cell list that began with a UTF-8 byte-order mark named a cell of an unknown library, and an energy points file that began with one lost its first point
     - minor
     - every list is read through ``list_lines``, which drops a leading mark and refuses a mark elsewhere, naming file and line, and a UTF-16 list
     - covered: ListFiles.ByteOrderMarkAtTheStartIsSkipped, ListFiles.Utf16ListIsRefusedNamingTheFile, ListFiles.CellListLedByAByteOrderMarkReadsAsWithout, ListFiles.UnseenTransitionsLedByAByteOrderMarkReadAsWithout, ListFiles.EnergyPointsLedByAByteOrderMarkKeepTheirFirstPoint, ListFiles.PendingListLedByAByteOrderMarkKeepsItsFirstKey, ListFiles.CommandsTakeABomLedListAndRefuseAMisplacedMark
   * - 58
     - a ``when`` of ``!B&&!CIN`` made check energy report a failed check with the parser's message and no file or line
     - serious
     - check energy, check scaling and report netlists read each cell's ``when``, ``function`` and tables before anything runs; a fault exits 2, also under ``--report-only``, with one line naming the file, line, cell, pin and group
     - covered: LibertyInput.EnergyCheckOfAGarbledWhenIsAnInputError, LibertyInput.EnergyCheckOfALibertySyntaxErrorIsAnInputError, LibertyInput.GarbledWhenNamesFileLineCellPinAndGroup, ScalingCheck.UnreadableLibraryIsAnInputErrorNamingFileAndLine, NetlistReport.GarbledWhenFailsNamingFileLineAndGroup
   * - 59
     - decks/tran.sp ran at ngspice's default gmin of 1e-12 S, which shunts the floating nodes between series transistors in a slow edge: nand3_2 C to Y falling with A=B=1 at 0.65 ns and 1.42 fF gave 71.88 ps against 73.75 ps at 1e-15
     - serious
     - the transient deck sets gmin=1e-15, as the dc deck does, and every cell was characterised again on both netlist kinds
     - covered: Gmin.Nand3StackDelayHasConvergedAtTheDeckGmin (halving and doubling 1e-15 move that delay by 0.02 ps at most, the default by 1.87 ps); the largest change per cell is in reports/tt_025C_1v80/gmin_change.md and gmin_change_extracted.md
   * - 60
     - two Liberty checkers had been written for rows 50 and 58 with different rules, and a committed per-cell file with an unreadable ``when`` or ``function`` was merged
     - minor
     - one table and number checker (src/views/liberty_input.cpp) serves both; the release merge calls it on every cell and keeps only the checks particular to the files that lib writes
     - covered: LibRelease.CommittedFileWithAGarbledWhenOrFunctionIsRefused, LibertyInput.TableHoldsOneRowForEachPointOfItsFirstIndex
   * - 61
     - two conditional groups of one arc whose ``when`` strings hold together make OpenSTA keep the slower, and an ``sdf_cond`` unlike its ``when`` annotates another state
     - serious
     - check_liberty_cell refuses both over every input vector, in check energy, check scaling, report netlists, report states and the release merge, in one line naming the file, line, cell, arc and states
     - covered: LibertyConditions.* and SdfCondition.*
   * - 62
     - OpenSTA 3.1 takes an output's slew as the largest over every group into it, the conditional groups that it left out for the delay included, so a tied a2bb2o_1 chain comes out 1.3 percent slow (30.4 against 22.5 ps at X falling)
     - minor
     - the manual says so; the ring check's allowance must hold it
     - covered: StateChain.OpenStaTakesTheTiedStatesGroupInTheFixture rebuilds each arrival from the tables under this rule to 0.003 ps
   * - 63
     - the spread between side states was known only from rings measured by hand
     - minor
     - ``unripple report states`` gives each cell's conditional groups and its largest spread from the slowest state at the index points
     - covered: StatesReport.*; reports/tt_025C_1v80/states.md
   * - 70
     - ``report states --lib X.lib -o X.lib``, ``report change --before X -o X``, ``report netlists --extracted X ... -o X``, ``check energy --lib X --report X`` and ``check scaling --macro X --report X`` exited 0 and left the markdown report where the library had been
     - serious
     - every command checks its output paths against its own inputs (libraries, lists, model header, netlist, and ``lib``'s committed library), links resolved, before it reads or runs anything, and refuses a match with one line naming both roles; ``ro`` refuses a library inside the ring folder that it replaces
     - covered: CommandPaths.ReportOverAnInputIsRefusedBeforeAnythingIsRead (each command with the library's own path and with a link to it), CommandPaths.ListsAndCommittedLibraryAreInputsToo, CommandPaths.RingLibraryInsideTheRingFolderIsRefused
   * - 71
     - ``report netlists --kit-limit 0`` (also -5 and nan) exited 0 and left the limit sentence out of the report, so the kit-median gate was off
     - serious
     - a ``--kit-limit`` that is not a finite number above zero is bad input, exit 2 with one line, and no report is written
     - covered: NetlistReport.KitLimitThatIsNotAPositiveNumberIsRefused (0, -5, nan, inf and -inf refused; 0.001 gates and fails)
   * - 72
     - ``char --report DIR`` ran the whole characterisation, replaced the database and only then exited 2 on the rename; ``check energy --report DIR`` printed "energy check passed" and exited 2; messages of a write into a folder named the temporary file
     - serious
     - every report and library path, and every folder that a command writes into (database, run, netlist, ring and check folders), is checked before any run, as ``lib`` did; write_atomic names the target and removes its temporary file
     - covered: CommandPaths.OutputThatIsAFolderStopsTheCommandBeforeAnyRun (char's three reports, both checks, two reports and lib; the database is unchanged and no run or cache folder is made), CommandPaths.FolderTakenByAFileStopsTheCommandBeforeAnyRun, CommandPaths.WriteIntoAFolderNamesTheTargetAndLeavesNoTemporaryFile
   * - 73
     - ``lib --netlist extracted`` without ``-o`` wrote the extracted merge to build/lib/unripple_tt_025C_1v80.lib, over the plain one, while its per-cell files and macro library were kept apart by kind
     - serious
     - the default merged library is BUILD/lib/unripple_CORNER_extracted.lib on extracted netlists, as the per-cell folder and the macro library are named; README's table and the manual say so
     - covered: CommandPaths.DefaultMergedLibraryNameCarriesTheNetlistKind
   * - 74
     - SIGINT to ``char`` after 61 of 560 grid points: the next run simulated all 560 again, and the log said "560/560 points run" after the stop, because a deck's points were read, measured and cached only once ngspice had ended
     - serious
     - each point is measured and cached as soon as the next point's file shows its own file whole, or once ngspice ends without error; the file of the point running at a stop is never read, and the stage's true count is printed (``char: grid: 8/170 points run before the stop``)
     - covered: CharStop.PointsFinishedBeforeSigintComeFromTheCacheNextRun
   * - 75
     - ``lib --netlist extractd`` aborted with "terminate called after throwing" (exit 134), because the default paths were made in a parser callback; ``plot --netlist foo`` never named the bad kind; a list with carriage-return line ends printed raw CR characters in its message
     - serious
     - ``--netlist`` and ``--corner`` of every command are checked as the command line is parsed and exit 2 with one line naming the value; the default paths are made inside the command's error handling; a carriage return alone ends a line of a list
     - covered: CommandPaths.MisspeltValueOfEveryEnumeratedOptionIsOneLine (``--netlist`` of char, lib and plot, ``--corner`` of char, lib, plot and report netlists, ro's ``--emit``, ``--pin``, ``--state`` and ``--cell``, plot's ``--arc``, ring names of check and report rings, and the checks' ``--cell``), ListFiles.CarriageReturnsAloneEndLinesAsNewlinesDo
   * - 76
     - ``plot --build "a';touch X;'b"`` ran ``touch X``, because plot_currents.py was started through a shell command string built with the build path, and a build folder with a quote in its name could not be plotted
     - serious
     - the script is started with an argument list through start_child, never through a shell; its output goes to BUILD/runs/plot.PID/plot.log, which a failure names with its exit status
     - covered: PlotRepair.BuildFolderWithAQuoteSemicolonAndSpacePlots (a build folder whose path holds a single quote, a semicolon and a space plots, and the injected command makes no file)
   * - 77
     - a failed plot left the new CSV beside the old PNG, and a PNG path that was a folder failed on a rename that named a temporary file and left the CSV and a ``.part.png`` behind
     - minor
     - a CSV or PNG path that is a folder is refused in one line naming it before anything runs; both files are made under temporary names and renamed only once the script has exited 0 with its picture, and every failure removes the temporary files and leaves the earlier CSV and PNG as they were
     - covered: PlotRepair.FailedScriptLeavesTheEarlierCsvAndPngAsTheyWere (a matplotlib on PYTHONPATH that writes half a picture and exits 1), PlotRepair.PictureThatIsAFolderIsRefusedBeforeAnythingRuns
   * - 78
     - an extracted nand2_1 whose .subckt line lacks B was copied into build/netlists/extracted and characterised to "0 switching events" and ngspice's "singular matrix: check node xdut.b" with a failed status; a made-up cell gave "Magic wrote no netlist" from ``extract`` but "is not in library" from ``char``
     - serious
     - extract_cells checks every cell name as ``char`` does and reads the kit netlist's cell before Magic starts, and refuses a netlist whose ports differ from the kit's cell, naming the cell and the missing or extra pin, before anything is written (exit 2); ``check energy``, ``check scaling`` and the ring check hold ``--netlist-file`` to the same ports before their first run
     - covered: ExtractPorts.NetlistWithoutAnInputOrWithAnExtraPortIsRefused, ExtractPorts.CommandsRefuseANetlistWithoutAnInputBeforeAnyRun (extract, char, check energy and the ring check), ExtractPorts.UnknownCellIsNamedAsCharNamesIt
   * - 79
     - ``check scaling --cell sky130_fd_sc_hd__buf_1`` with a macro library that held inv_8's currents under buf_1's name ran the dc deck and reported both events left out, without naming the macro library as the cause; a macro library without the named cell already exited 2
     - minor
     - before any run, the macro cell must have the timing library cell's input and output pins, and each of its events must switch exactly the outputs, in the directions, that the timing library's functions give; otherwise the check exits 2 with one line naming the macro library, the cell and the event
     - covered: InputRepair.ScalingCheckRefusesAMacroLibraryOfAnotherCell
   * - 80
     - ``check energy`` took a point listed twice and a point at an entry of the cell's power tables as unseen points, where ``check scaling`` refuses both; ``report change`` exited 0 with no rows for two libraries without cells, and with 0 entries for every figure for a timing library against a macro library; ``plot --cell ../plain/sky130_fd_sc_hd__inv_8`` wrote into build/plain/; swapped ``report netlists`` arguments were told "cell sky130_fd_sc_hd__a2bb2o_1 is in lib/unripple_tt.lib but not in lib/unripple_tt_extracted.lib"
     - minor
     - check energy refuses, with file and line, a point listed twice and a point on index_1 and on its output's index_2 of a rise_power or fall_power table (index_1 alone for hidden power), within check scaling's index_tolerance of 0.1 percent, and tests/cases/energy_unseen.txt passes against both committed libraries; report change refuses a library without cells and two libraries that share no timing or internal_power table, naming the files; plot refuses a cell name with a path separator and a cell that is not in the kit, as char checks it; report netlists reads the library names that lib writes (unripple_sky130_fd_sc_hd__CORNER, with _extracted for extracted netlists) and names the swapped argument, and a cell-set mismatch lists every missing cell
     - covered: InputRepair.EnergyCheckRefusesAPointListedTwice, InputRepair.EnergyCheckRefusesAGridPoint, InputRepair.ChangeReportRefusesALibraryWithoutCells, InputRepair.ChangeReportRefusesLibrariesWithNothingToCompare, InputRepair.NetlistReportNamesSwappedLibraries, EnergyModel.CommittedPointsLieInsideTheCommittedLibrary, PlotRepair.CellNameWithAPathSeparatorIsRefused, PlotRepair.CellOutsideTheKitIsRefused
   * - 81
     - SIGINT during ``extract`` printed nothing and left build/runs/extract.PID with its script and log
     - minor
     - ``extract`` takes SIGINT and SIGTERM as ``char`` does: it ends Magic, removes its run folder and exits 130 or 143 with one line, and writes no netlist
     - covered: ExtractStop.SignalEndsMagicAndLeavesNoRunFolder
   * - 82
     - CI took 3,194 s at 44ce226 and 2,458 s at e4e23a8 on two cores, and every fault build compiled the whole tree afresh in signoff's copy (faults check 295.3 s in the plain run and 267.0 s in the extracted run at e4e23a8), which left too little of the 60 minutes for the rings and the replay
     - serious
     - the build goes through Debian's ccache with its base folder at the source folder and its cache in build/ccache, which signoff copies with the project; fault trees lie in fault_build at the depth of build, and the source folder reaches its five users through the generated source_dir.h instead of the command line, so a fault build compiles only what its patch changes and those five files; both faults break code that the two netlist kinds share, so they are planted in signoff/unripple.toml only
     - covered: the faults check of CI's plain signoff run catches both faults in 94.5 s, against 295.3 s and 267.0 s in the two runs before, and .ci/run on a clean clone of 77f7386 pinned to two cores passed in 2,044 s against 2,458 s at e4e23a8
   * - 83
     - the nand3_2 ring timed 15.2 percent fast from the Liberty alone, because pin capacitances averaged side states that leave the output still
     - serious
     - each pin takes its largest side state's charge
     - covered: the liberty_period spec rows of both configurations, RingLoad.Nand3LibertyPinIsTheSwitchingStatesChargeInASeparateDeck
