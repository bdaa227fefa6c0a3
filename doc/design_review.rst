Design review
=============

The first architecture was reviewed against the specification before any design work, and every finding below was fixed in the plan. This table keeps each finding with its failing case, the fix, and the test or run that covers it. A finding whose part is not built yet reads "not covered yet" and stands in ``signoff/pending`` under the part's own row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - DR-1
     - high
     - hdll nand2_2 on case 1 at ratio 1.82 in opposite mode sees about 298 fF, past its last kit table point of 203 fF, and every hdll cell is off its kit table on cases 2 and 3 (up to 3.9 pF). The 0 ps slew lies below every first kit index.
     - The index runs from 0 ps to the kit's largest input slew of the cell and corner, and from the kit's smallest load to the larger of the kit's largest load and 4 pF. ``max_capacitance`` is the largest characterised load.
     - Unit tests ``DriveAxes.SlewsRunFromStepToLargest``, ``DriveAxes.LoadsRunToFourPicofarads``, ``Kit.IndexRangeTakesExtremesInEitherOrder`` and ``Kit.ShippedIndexRanges``. The arcs check of both signoff runs simulates the committed tables on and between grid points up to 4 pF, hdll mux2i_1 (kit tables to 45 fF) and nand2_2 (to 203 fF) among them.
   * - DR-2
     - high
     - The paper's pi expressions keep two of the four natural frequencies, so a 1e-6 match to the exact solution fails at every pi point.
     - The 1% gate holds the exact L and pi solutions; the paper's pi expressions are checked against the two-pole reduction.
     - Signoff's bench ``linear`` holds the L model and the exact pi solution (modal) to ngspice within 1% in both signoff runs. Unit test ``PiForm.TwoPoleReductionMatchesTheModalReduction`` holds the pi form to the modal evaluator's reduction of the same network to 1e-6 of VDD, and ``reports/paper_tables.md`` compares the pi form with ngspice without gating it.
   * - DR-3
     - high
     - OpenSTA with SPEF alone gives one delay per path, within 10% of neither 138 ps nor 405 ps (case 2 best and worst).
     - SPEF alone is held against the quiet mode, and SPEF with SDF is run with ``-path_delay min_max``.
     - not covered yet
   * - DR-4
     - high
     - Bench lookups of the coupling tables at new wire lengths fall outside every table.
     - Table rows use off-grid slews and ratios on the cases' own wires, and new lengths go to the engine rows only.
     - not covered yet
   * - DR-5
     - medium
     - A cell left out at ss still has its per-cell bench run there, which finds no model and fails for good.
     - One bench per library, one row per class of arc, each the worst over the arcs present.
     - ``pinch bench coupled`` runs once per library and corner with every cell, and a cell that ``signoff/pending`` leaves out of the corner's Liberty is measured and printed as left out, not judged. At hd ss_n40C_1v44, where five of the six cells are left out, the bench judged nand2_2 and printed the others' worst items (``signoff run signoff/hd.toml --only spec``, see the manual's Coupled bench).
   * - DR-6
     - high
     - einvp_2 disabled on a capacitor never crosses a threshold, and an enable run from the operating point starts near its final rail.
     - Enable runs start Z at the other rail by ``.ic``, and disable is measured on a resistor toward the other rail to a 10% move.
     - Unit tests ``DisableBench.StandInMatchesHandCalculation`` (both disable edges of a switch stand-in within 1% of the hand calculation), ``DisableBench.MoveJustShortOfTheShareIsNoCrossing`` (a 9.9% move fails with no crossing and 10.1% crosses), ``EnableBench.OutputThatIsNeverOffFails`` and ``DisableBench.DriverTooWeakForThePullFails``. ``make models`` characterises einvp_2's enable and disable groups at every corner of both libraries, and signoff's arcs check simulates the enable tables at tt_025C_1v80 and ff_100C_1v95 with Z started at the other rail. Signoff does not simulate the disable groups.
   * - DR-7
     - high
     - nand2_2 held high with A=B=0 has two pull-up legs while the timing group carries one leg's resistance, which gives 0.35 of VDD against 0.24.
     - Every holding state's curve is kept in a holding table and gated in the glitch row, and the Liberty carries the weakest state.
     - Unit tests ``HoldingStates.EveryKitCellOfBothLibraries`` (every holding state of the six cells from the kit's functions) and ``HoldingWeakest.LargestResistanceInBothOrders``. ``make models`` writes every state's curve to the holding table beside each Liberty and the weakest state's resistance to the output pin (hdll nand2_2 at tt_025C_1v80 holds high at 1.14 kOhm with A=B=0 and 2.29 kOhm with one leg on, and the pin carries 2.29 kOhm, run 88c6b56f). In ``make study-sample`` at commit 48f595c, hd nand2_2 on case 1 at ratio 1.00 with a step on the aggressor peaks at 0.099 of VDD held high by A=B=0 and at 0.175 held by one leg. The coupled bench's ``glitch`` row runs every holding state of a glitch victim on the engine's holding curves against transistor runs, at every corner of both libraries.
   * - DR-8
     - medium
     - With buf_8's rise and fall resistances swapped no ramp reproduces the fall slew, and the charge-matching iteration stops with an error.
     - Where no ramp fits, dt is zero and the engine goes on.
     - Unit tests ``TheveninLookup.InfeasibleResistanceTakesTheStep`` (dt of zero and a positive mismatch, no error) and ``TheveninLookup.FeasibilityJustPastTheStep``. The fault ``tests/faults/rise_fall_resistance_swapped.patch`` stands in ``signoff/hd.toml`` and is caught by the ``resistance`` row.
   * - DR-9
     - medium
     - Swapping same and opposite in one mode table only reorders three delays, so worst, best and uncertainty are unchanged.
     - Transistor decks take aggressor edges from the cell catalogue, and each mode has its own delay row.
     - Unit tests ``Modes.EdgeOfInvertingAndNonInvertingCells`` and ``Modes.WiresMoveAsTheModeSays``: ``pinch study`` takes every input edge and holding state from the cell's function in the catalogue, and the engine takes its edges from its own mode table (``EngineModes.SameAndOppositeDifferOnlyInTheAggressorsEdge``). The coupled bench prints one delay row per mode, and the fault ``tests/faults/same_opposite_swapped.patch`` stands in both configurations, held to the same-mode row in hd and to the opposite-mode row in hdll.
   * - DR-10
     - high
     - The first CI budget of 38 minutes came to 100 to 150 minutes of NLDM and study runs.
     - The full Liberty is made by ``make models`` and committed, and signoff judges it whole. CI rebuilds a fixed sample held by ``[[rebuilt]]``, and every CI step prints its time. Time steps follow the time constant.
     - ``.ci/run`` prints each step's wall time. The ``[[rebuilt]]`` entries of both signoff configurations hold the CI sample (buf_8 and nand2_2 at tt_025C_1v80) to the committed files. Unit tests ``DriveSteps.WindowFollowsRampAndTimeConstant`` and ``PairWindow.FollowsSlewAndTimeConstant`` hold the step and stop time of the NLDM and coupled-pair decks, and the pair decks save only the nodes their measures read. ``make check`` runs the study sample and then reruns it with ``--cached-only yes``, which fails if any deck would start ngspice.
   * - DR-11
     - high
     - Errors of 2.5% on each of case 4's worst and best delays put about 20% on its 73 ps uncertainty.
     - Tables are refined until the value halfway between points is within 1% of a run, and the uncertainty is judged against the sum of its two delays' bounds.
     - Unit tests ``DriveRefine.*`` (a midpoint just past 1%, the split, and each count limit just past it). ``make models`` prints the worst midpoint error of every table, and a table above 1% leaves its cell out of the written Liberty. The uncertainty is judged by its own value in the coupled bench's ``uncertainty`` row (SR-2).
   * - DR-12
     - medium
     - The holding curve ended at half of VDD while case 1's charge-sharing ceiling is 0.645 of VDD.
     - The curve runs rail to rail, and the engine uses the secant at the predicted peak.
     - Unit tests ``HoldingTable.CurveShortOfTheOtherRailFails`` and ``HoldingBench.HdllBufferAgreesWithASecondSimulation`` (the curve's current at 10% of VDD against a separate operating point). The engine takes the holding curve itself at every step in place of a secant, and the coupled bench's ``glitch`` row holds it to transistor runs.

Review of the drive changes
---------------------------

The kit-derived index range, the 0.4 ps floor of the refinement and the kit's start-up file were reviewed against the specification before they landed. The findings and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R-1
     - high
     - hdll clkbuf_4 at tt carries ``max_capacitance`` of 4 pF, where its rise transition is 13 ns, while every tt table stops at 1.5 ns input slew. A timing tool would extrapolate the next cell's tables far past any run.
     - ``max_transition`` on each output is the largest characterised input slew, so a slower input is flagged as a design-rule violation rather than extrapolated.
     - Unit test ``LibertyWriter.ValuesInTheKitsUnits``.
   * - R-2
     - high
     - The kit median at ss is 16.6% for hd (bound 10%) and 31.5% for hdll (bound 25%), and only midpoint misses left a cell out, so CI would fail for good.
     - ``pinch drive --leave-out signoff/pending`` leaves out the cells and corners that the list names. Both ss corners stand there with their measured errors, and their ``lib`` is dropped.
     - Unit test ``DriveLeaveOut.PendingRowsPickCellsAndCorners``. Both signoff runs end OPEN with the ss rows.
   * - R-3
     - low
     - ``OMP_NUM_THREADS=1`` does not hold ngspice to one thread, since ngspice sets two device-loading threads itself, so eight workers ran sixteen threads.
     - Every run folder's start-up file ends with ``set num_threads=1``.
     - Unit test ``Cache.StartupFileRunsAndKeysTheCache``.

Second review of the plan
-------------------------

A second reading of the plan against the specification gave four cases. Each held for the plan. None of the parts they concern is built yet, so each rule below stands in the part's row of ``signoff/pending`` until the part lands with it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - SR-1
     - high
     - Pairing each cell only with itself hides its two roles. A lumped pair with Cc = Cgnd = 100 fF, a step behind 1 kOhm and a 1 kOhm holder peaks at 0.192 of VDD, and at 0.261 of VDD with a 2 kOhm holder (two ngspice runs of the pair, 2026-12-22). An hdll cell with twice its hd twin's resistance would read 0.192 in both same-cell pairs.
     - Mixed pairs are run, tabulated, gated and reported: each hdll cell as aggressor against its hd twin as holder, and the reverse, each role on its own row.
     - ``pinch study --pairings mixed`` runs each cell beside its twin in both roles, each on its own row (column ``aggressor_library``) and in its own group of the uncertainty table; ``pinch couple --pairings same,mixed`` writes the mixed pairs' coupling tables; the hd coupled bench judges an unseen mixed point of every cell and corner in both roles under the engine rows, and mixed table points under row ``table`` (see the manual's Coupled bench). In a study run of the six cells at tt_025C_1v80 on case 1, ratio 1.82, 100 ps, distributed form, both pairings (``pinch study --pairings same,mixed``, code of commit 500d312, 2026-12-24, the aggressor switching in every side state in the glitch modes), every hd holder's low-side peak rose beside the hdll aggressor (hd nand2_2 0.1244 beside itself, 0.1357 beside hdll nand2_2) and every hdll holder's fell beside the hd aggressor (hdll nand2_2 0.1412 beside itself, 0.1294 beside hd nand2_2), which the same-cell pairs alone do not show.
   * - SR-2
     - high
     - Bounding the uncertainty by the sum of its two delays' bounds lets a model with 1045 ps and 945 ps against ngspice's 1100 ps and 900 ps pass with half the true 200 ps uncertainty.
     - The uncertainty is bound by its own value, 5% of the ngspice uncertainty or 2 ps, the larger, widened only for a measured reason to at most twice that for the whole class.
     - The coupled bench's ``uncertainty`` row (``coupled_items``, unit tests ``CoupledShares.UncertaintyBoundJustPastItsLimitOnEachSide`` and ``CoupledItems.UncertaintyByComparisonInEitherOrder``).
   * - SR-3
     - medium
     - With only the fixed sample in ``build/``, the coupled bench judges 6 of 36 cell corners, and a wrong holding curve of another cell ships unjudged.
     - The full model with its holding tables, the left-out parts included, is committed apart from the release, loaded into ``build/`` in CI under the fresh sample, and a missing cell, corner or arc fails. The holding tables of the released cells are already committed beside each Liberty.
     - The coupled bench reads the full model from ``models/`` (stage and holding tables of every cell and corner) with the sample of ``build/drive/`` laid over it, and stops on a missing cell, arc, stage or holding curve.
   * - SR-4
     - medium
     - Choosing CI points by a 10 ns stop time drops case 3 at ratio 4.00 (about 4 pF behind 2 kOhm, an 8 ns time constant), so weak cells on long wires have no gated point while their tables ship.
     - CI points are chosen by cell, corner and wire case, with at least one long-wire point for each cell and corner, and a combination with no judged point is left out of the released tables.
     - ``tests/cases/unseen_points.csv`` holds a local and a global wire for every cell, corner and library, and the bench stops when one is missing (``UnseenPoints.EveryCellAndCornerHasALocalAndALongWire``). Points of row ``table`` lie on the cases' own wires, case 3's 10000 um among them, and ``pinch couple --release`` leaves out of ``liberty/`` every table that none of them judges (``TableRow.JudgedTablesOfSameAndMixedLines``, ``TablesRelease.CommittedReleaseHoldsTheJudgedTablesLessThePendingList``); the release holds 27 of the 288 tables of ``models/``.
   * - SR-5
     - high
     - Peaks took the aggressor's summary state alone; hd o21ai_2's B1 at A1=1 A2=1 peaked 0.050 of VDD above the table (coupled bench on ced23a9's tables, 2026-12-24).
     - Peaks take every sensitising side state.
     - Four o21ai_2 table points; ``EngineTable.PeakTakesTheAggressorsStrongestSideState``.


Review of the linear check (issue of the deck accuracy repair)
--------------------------------------------------------------

A pair point held back from the linear check stopped the modal evaluator. The finding, its fix and the tests that cover it are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - LC-1
     - high
     - A pi pair of 298.76 ohm, 9.994 fF and 2.884 fF behind 225.15 ohm (victim) and 305.01 ohm (aggressor), with 14.07 fF and 10.13 fF loads, under a 382.89 ps ramp. ngspice puts the peak, 0.002821 of VDD, at the ramp's end, where the glitch has levelled off. Both glitch modes of the modal evaluator stopped with ``no root is bracketed between 4.02e-10 and 4.03e-10 s``, as did the same wire at 20 segments, and the pi form gave no peak because its tpeak fell within the ramp. The greatest sample of the plateau was picked from roundoff, with the slope pointing away from the rail on both sides of it, and in a reduced solution the slope jumps at the ramp's end with no zero of its own.
     - The peak search samples each ramp's start and end with the next double, follows a slope that still points away from the rail to its change of sign, which must lie at such a breakpoint, and takes the breakpoint itself where the slope jumps. The modal sum takes each ramp's DC share from the direct solve, so the slope of a levelled glitch is no longer the eigensolver's error. The L and pi forms compute tpeak after the ramp so that it cannot round below the ramp's end, and the pi form's peak is the ramp's end when its slope's zero falls within the ramp.
     - Unit tests ``PiForm.GlitchLevelledOffAtTheRampEndAgainstASecondSimulation`` (both glitch modes against the trapezoidal rule to 1e-4 of the peak), ``PiForm.GlitchLevelledOffAtTwentySegmentsMatchesNgspice`` (within 1% of ngspice's 0.002821), ``PiForm.GlitchWellAfterAFastRampAgainstASecondSimulation``, ``PiForm.TwoPoleGlitchPeaksAtTheRampEnd``, ``PiForm.TwoPolePeakTimeJustEitherSideOfTheRampEnd``, ``LModel.SlowRampPeaksAtTheRampEnd``, ``Roots.GlitchThatLevelsOffPeaksAtTheBreakpoint``, ``Roots.PeakAtABreakpointWhereTheSlopeJumps`` and ``Roots.PeakWellInsideARampIsTheZeroOfTheSlope``.


Review of the stage plan
------------------------

The plan's design review gave these findings on the stage model and the coupled bench. Each is kept here with the fix in the plan and what covers it so far.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - E-1
     - high
     - The ``resistance`` row held the single summary holding resistance (defined 10% of VDD from the rail) to the DC current at unseen voltages. The hd pull-up flattens at 1.07 mA, so 0.9 V from the rail gives about 840 ohm against about 400 ohm, and the row would fail in ordinary operation and hide the rise and fall fault.
     - Each summary figure is judged where it is defined: the switching R refitted at the middle slew on unseen loads, the holding R from a fresh DC run at 10% of VDD in the weakest state. The holding curves, which the engine uses, are judged against fresh DC runs at unseen voltages.
     - ``resistance_items`` (see the manual's Resistance check) and its unit tests on a switch stand-in against the hand calculation. In the coupled bench on signoff's hd netlist the row's worst item was 0.227 of the bound at tt_025C_1v80 and 0.217 at ss_n40C_1v44 (buf_8's fall switching R at tt). The fault ``tests/faults/rise_fall_resistance_swapped.patch`` stands in ``signoff/hd.toml`` against the row.
   * - E-2
     - high
     - A mixed pair in the hd bench has no hdll subcircuit in ``$SIGNOFF_NETLIST``, so ngspice stops; filling it from the project's netlists would judge the model against itself.
     - Mixed pairs run in the hd bench only, the hd cell from ``$SIGNOFF_NETLIST`` and its hdll twin from the project's netlist prepared from the hdll kit's own CDL, which is the netlist that signoff's hdll run simulates; the engine reads the twin's own stage and holding tables.
     - ``reference_decks`` (see the manual's Coupled bench) and unit test ``CoupledBench.MixedPairDeckHoldsTheHdllTwinFromTheKitsHdllNetlist``, which prepares hdll nand2_2 from the kit's CDL, renders a mixed deck in both roles and reads the hd cell from the stand-in signoff netlist and the twin from the prepared file; an hdll bench that finds no hdll cell in signoff's netlist stops naming it. ``UnseenPoints.HdHoldsAMixedPairOfEveryCellAtEveryCorner`` holds one mixed point per cell and corner in the hd list and none in the hdll one. The mixed points' own figures in CI are in the manual's Coupled bench table.
   * - E-3
     - high
     - A strong aggressor's peak noise falls from 0.80 of VDD at a step to 0.29 at 50 ps and 0.16 at 100 ps, so interpolation at 50 ps is 0.19 of VDD off, nine times the bound, on a grid that never gains points.
     - Coupling tables keep the named slews and ratios and gain points until the engine's midpoint is within half the row's bound of the interpolation, on either axis, as the NLDM index does. The refined tables of every cell, corner and pairing are committed with the full model in ``models/``.
     - ``refine_table`` (see the manual's Coupling tables) and unit tests ``RefineTable.StopsJustInsideHalfTheBoundAndAddsAPointJustPastIt`` (midpoints 0.0099 and 0.0101 of VDD off the line give no point and one point), ``RefineTable.RatioMidpointIsInTheLogarithm``, ``RefineTable.DelayBoundIsFivePercentOfTheValueOrTwoPicoseconds`` and ``RefineTable.NewSlewAtEveryRatioAndNewRatioAtEverySlew``. In the 288 tables that ``make models`` wrote into ``models/`` (see the manual's Coupling tables) refinement added ratios and no slew: on these cells and wires the engine's peak at one ratio spreads by at most 0.0123 of VDD over the slews (hd buf_8 at ff_100C_1v95, case 4, ratio 4.00), under the 0.02 bound, so the fall that the finding describes does not occur here; the refinement would add slews where it did. The coupled bench's ``table`` row judges lookups at off-grid slews and ratios against transistor runs at every library and corner.
   * - E-4
     - high
     - mux2i_1's S reaches the output devices through an internal inverter, so a stage driven by V(S) switches one inverter delay early. einvp_2's TE has the same hidden inverter.
     - Stages are found from the channel-connected components of the prepared netlist. An arc whose output is switched by an internal node gets a first stage to that node, and three-state groups carry none.
     - Unit tests ``Stages.BufferHasAFirstStageToItsInternalNode``, ``Stages.ThreeStateGroupsCarryNoStage``, ``Stages.TwoNetsThatEachSwitchTheOutputFail`` and ``Stages.RealCellsOfEveryFlavour`` (the six cells in all three flavours, mux2i_1's S with a first stage at A0=1 A1=0 and none at A0=0 A1=1). ``StageBenches.MuxSplitsOnlyTheArcThroughItsInverse`` and ``StageBenches.MuxLastStageThroughTheInverseMatchesTheWholeCell`` run the two stages of mux2i_1's S apart, and ``make models`` (commit f6dcc08) ran the stages of every combinational group and side state of the six cells in both libraries at three corners.
   * - E-5
     - medium
     - Holding curves stop at the held rail, while a held node is pushed past it by a Miller kick or by a neighbour at ratio 4.00, and clamping would let the held line float.
     - Holding curves span past both rails like the last stage, and a lookup outside a table is an error that names the point.
     - Unit tests ``HoldingVoltages.StageOutputsWithTheTenPercentPoints`` (the sweep spans the stage table's output axis at 1.44, 1.8 and 1.95 V, with no point on a rail), ``HoldingBench.Nand2PastBothRailsAgreesWithOperatingPoints`` (hd nand2_2 from -1.98 to 3.78 V held high and low, current and capacitance at -0.18 V and 3.33 V against a deck written apart), ``HoldingBench.CapacitorStandInGivesItsCapacitance``, ``HoldingLookup.BetweenPointsInTheLastIntervalAndJustOutside`` (a lookup just past either end fails with the voltage named) and ``HoldingTable.CurveShortOfEitherEndFails``. The committed holding tables in ``liberty/`` and ``models/`` still run from rail to rail, without the capacitance column, until ``make models`` writes them again.
   * - S-1
     - high
     - hd einvp_2 beside itself on case 1 at ratio 4.00, step input, opposite mode, takes the victim's driver node to -0.69 V (hdll -0.72 V), past a prototype's table edge of -0.61 V, where its lookup extrapolated.
     - Every voltage axis of a stage runs from -VDD to 2 VDD, fine between the rails and coarse outside, and a lookup just past an edge fails.
     - Unit tests ``StageLookup.NodeAtMinus072VoltsInsideTheFullSpan`` (at VDD 1.44, 1.8 and 1.95 V, and a table with its edge at -0.61 V, which fails) and ``StageLookup.JustOutsideEachEdgeFailsNamingThePoint``.
   * - S-2
     - high
     - A stage table written with its two Miller directions swapped, or taken at 10 GHz, passes every coupled row, and no tool reads the table, so such a model would ship unjudged.
     - The ``stages`` bench plays the tables back in ngspice (row ``playback``) and holds the Miller charge to a transient run with the output held by a source (row ``miller_charge``). A planted fault swaps the Miller directions in the stage-table writer.
     - ``StageCharge.MillerDirectionsKeptApartInBothOrders`` keeps the two directions in their own columns through write and read, and ``StageDecks.Nand2StackNodeFollowsAtOneMegahertz`` shows what 10 GHz does to a stack. ``pinch bench stages`` runs in both configurations at every corner with the rows ``playback`` and ``miller_charge``, and ``MillerCheck`` unit tests catch the swap on stand-ins whose directions differ, in both orders. The planted fault ``tests/faults/miller_directions_swapped.patch`` stands in both configurations, and on a patched copy run outside signoff at hd tt_025C_1v80 every stage's Miller items failed with it (8.87 to 16.1 of the bound, see the manual's Miller charge check).
   * - S-3
     - low
     - The driver figures said the stage capacitances come from transients and gave a first stage to the buffers only, so a stage built that way would behave like the fast tables that the prototype rejected.
     - The capacitances come from AC runs at 1 MHz, and first stages are given to the buffers and to mux2i_1's S.
     - Unit tests ``StageDecks.Nand2StageAgreesWithItsHoldingCurve`` and ``StageDecks.BufferStagesAgreeWithTheWholeCell`` (the AC deck at 1 MHz) and ``Stages.RealCellsOfEveryFlavour``.
