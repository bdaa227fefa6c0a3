pinch-couple reference manual
=============================

Design
------

pinch-couple characterises sky130 hd and hdll cells with ngspice and writes the result as Liberty. One program, ``pinch``, holds the stages, one subcommand each. Each stage reads files of the kit and of earlier stages and writes its own at the paths of its options, so a stage can be rerun alone. The cells characterised are clkbuf_4, buf_8, nand2_2, o21ai_2, mux2i_1 and einvp_2. The paths below are the defaults.

.. list-table::
   :header-rows: 1

   * - stage
     - reads
     - writes
   * - ``pinch kit``
     - shipped Liberty of each library (the header of every corner, and the cells and pins of the first), kit SPICE (hd) and CDL (hdll), kit layout and magicrc (hd, through Magic)
     - ``corners.csv``, ``catalogue.csv`` and ``netlists.csv`` in ``build/kit/``, and the prepared netlists under ``build/kit/netlists/``
   * - ``pinch drive``
     - ``netlists.csv`` and the prepared netlists of ``pinch kit``, the shipped Liberty of the library and corner, the corner's device models and, with ``--leave-out``, the pending list
     - Liberty of one library and corner (``build/drive/LIBRARY__CORNER.lib``) and beside it the ``.summary`` of every table, the driver table (``.driver.csv``), the holding table of the cells written (``.holding.csv``) and, where a table missed, a ``.misses`` file
   * - ``pinch study``
     - the paper's text with the wire cases, the prepared netlists, the shipped Liberty and device models of each corner, and the ``.summary`` and ``.driver.csv`` that ``pinch drive`` wrote beside the committed Liberty in ``liberty/`` (with ``--hd-flavour hd_plain``, also those in ``build/models/hd_plain/``)
     - every point in ``build/study/results.csv`` and the delay uncertainty in ``results.uncertainty.csv`` beside it, or with ``--export`` a job list and the uncached decks under ``build/export/``
   * - ``pinch couple``
     - the paper's text with the wire cases, the prepared netlists, the shipped Liberty and device models of the corner, the ``.summary`` and ``.driver.csv`` beside the committed Liberty in ``liberty/``, and the stage and holding tables of the full model in ``models/``
     - the coupling tables of the cells and cases in ``build/couple/pinch_couple_LIBRARY__CORNER.coupling.csv.gz``
   * - ``pinch report``
     - the ``.driver.csv`` and ``.misses`` files of the folders given (``liberty/``)
     - ``reports/driver_resistance.md``
   * - ``pinch report --paper``
     - the paper's text (result tables and wire cases), the Liberty files in ``liberty/`` and the header of the shipped hd Liberty at tt_025C_1v80
     - ``reports/paper_tables.md``
   * - ``pinch model-sets``
     - the prepared netlists, and the shipped Liberty and device model set of each setup
     - ``reports/ss_model_sets.md``, or with ``--slopes`` ``reports/ff_slew_slopes.md``
   * - ``pinch bench linear``
     - the Liberty files in ``liberty/``, the paper's text with the wire cases and the header of the shipped hd Liberty at tt_025C_1v80
     - ``build/bench/linear.csv``, its figures on standard output as ``name = value``, and its lock in ``build/locks/``
   * - ``pinch tolerance``
     - ``tests/cases/deck_tolerance.csv``, the prepared netlists, the paper's text with the wire cases, the Liberty files in ``liberty/`` and the stage tables of the full model in ``models/``
     - ``reports/deck_tolerance.md``
   * - ``pinch stages``
     - the prepared netlists of one library and flavour and the kit's cell functions
     - the stages of every arc, on standard output

Every stage that runs ngspice also reads and writes the run cache in ``build/cache/`` and runs in ``build/runs/`` (see Simulation runner).

Every header value of a written library (thresholds, slew derate, units, voltage, temperature, process, voltage map and operating conditions) is read from the shipped Liberty of the same library and corner. The hdll headers are gzip files. The two kits differ in their slew derate (hdll 0.75, hd 1.0), and every slew that is applied or measured uses the library's own thresholds and derate.

Command line
------------

``pinch`` takes one subcommand per stage, and ``pinch STAGE --help`` lists every option of the stage with its default and unit. ``src/main.cpp`` holds only this command table, and each stage's work lives in its own folder.

.. list-table::
   :header-rows: 1

   * - subcommand
     - work in
   * - ``kit``
     - ``src/kit/kit_stage.cpp``
   * - ``drive``
     - ``src/drive/drive_stage.cpp``, with the Liberty written by ``src/write/liberty_stage.cpp``
   * - ``study``
     - ``src/couple/study_stage.cpp``
   * - ``couple``
     - ``src/couple/couple_stage.cpp``, with the tables in ``src/couple/tables.cpp``
   * - ``report``
     - ``src/report/report_stage.cpp``, with ``--paper`` ``src/report/paper_report.cpp``, with ``--kit-stages`` ``src/report/kit_stages.cpp``
   * - ``model-sets``
     - ``src/report/model_sets.cpp``
   * - ``bench``
     - ``src/couple/linear_bench.cpp`` (``bench linear``), ``src/drive/playback_stage.cpp`` (``bench stages``)
   * - ``tolerance``
     - ``src/report/deck_tolerance.cpp``
   * - ``stages``
     - ``src/drive/stages_stage.cpp``, with the finder in ``src/drive/stages.cpp``

Lists are comma-separated (``--cells clkbuf_4,buf_8``). Libraries, corners, cells, wire cases, modes, forms and flavours are checked against the names that the project knows, and counts and slews against their least values, before any stage starts. An unknown option, a missing or malformed value and an unknown name each end the program with a non-zero status and a message that names the option and the value. Slews on the command line are in ps, as the help says.

Every stage checks its outputs before its first ngspice run, and ``pinch kit`` before it starts Magic. The folder of each output file is made and a trial file is written in it and removed, and an output that already exists must be a file that can be opened for writing. A folder that cannot be made (one under a regular file, for instance) or written ends the program with the path named. The check is ``check_output`` in ``src/cli/outputs.cpp``, shared by the stages. ``pinch drive`` reads its ``--leave-out`` list before this check (see Parts left out).

Netlists
--------

.. list-table::
   :header-rows: 1

   * - flavour
     - source
     - used for
   * - hdll plain
     - kit CDL, converted to ngspice syntax (``X`` instances of the device subcircuits, W and L in microns, ``m=`` kept)
     - hdll Liberty
   * - hd plain
     - kit SPICE
     - characterised by ``make models`` for the driver resistance report only
   * - hd extracted
     - kit layout, extracted by Magic with the kit's magicrc, capacitance only, ports in the schematic's order
     - hd Liberty

The extraction is the same capacitance-only style that signoff uses for ``parasitics = "c"``, so the hd netlist that is characterised is the one that signoff simulates.

``pinch kit`` writes each of its tables (``corners.csv``, ``catalogue.csv``, ``netlists.csv``) whole beside its place and renames it into place, so a stage that reads the kit while ``make models`` runs ``pinch kit`` again sees the old table or the new one. Before, ``netlists.csv`` stood empty while Magic ran, and a ``pinch tolerance`` run beside ``make models`` stopped on "no hdll_plain netlist of sky130_fd_sc_hdll__o21ai_2".

Simulation runner
-----------------

Decks are rendered from the templates in ``templates/``. A placeholder is written ``{{name}}``, and rendering fails on a placeholder left unfilled or a value that is not finite. One deck runs up to 40 points in a ``.control`` block. Each point prints its measures between a line ``POINT key`` and a line ``END key``, one ``print`` each at ``set numdgt=17``, as ``name = value``. A missing, failed or non-numeric measure, a measure or point printed twice and a block without its ``END`` are errors that name the deck and the point. A failed ``meas`` prints no value, and the error names the measure.

``echo "$&name"`` prints six significant digits whatever ``numdgt`` says, and ``meas`` stores seven, while ``print`` gives every digit of a vector. A glitch is therefore measured as its departure from the held rail: the deck forms the vector ``v(far end) − rail`` and takes its extremes with ``vecmax`` and ``vecmin``, and their times with ``meas ... max_at`` and ``min_at``. The unit test ``PairMeasure.MicrovoltBelowTheRailIsReadBack`` holds an L pair whose glitch is 1 µV below a 1.8 V rail (by the L model) and reads 1.00002 µV from ngspice against 1.00001 µV. With the level read by ``echo`` to six digits, as the decks did before commit 1e2b356, the same deck read 0.

The device models are the kit's ``libs.tech/combined`` continuous files of the corner's process, with the typical resistor and capacitor models. The options are ``method=gear chgtol=1e-16 trtol=1 abstol=1e-12`` (``chgtol=1e-15`` on the three-state decks) with each deck kind's own ``reltol`` and largest time step, set in ``src/spice/accuracy.h`` from the deck tolerance study (see Deck tolerance). Every run folder holds a copy of the kit's start-up file ``libs.tech/combined/spinit`` as ``.spiceinit``. It selects the HSPICE compatibility mode (``ngbehavior=hsa``) that the device models are written for, and a run without it gives other delays. HOME is set to the run folder, so no user's own start-up file reaches a run.

Runs are cached in ``build/cache/``, keyed by the SHA-256 of the rendered deck, the contents of every included file (with every file that the device model files reach in turn) and of the start-up file, and the ngspice version line. The path of each included file is taken out of the deck's text before it is hashed, since its contents stand in the key, so a copy of the project in another folder finds the original's runs (signoff builds each planted fault in such a copy, and its benches would otherwise run every deck again). ``Cache.KeyFollowsAFilesContentsAndNotItsPlace`` holds one deck keyed alike from two folders and apart when the file differs. A cache entry holds the parsed measures only, and a failed run is never cached. ngspice exits 0 when it gives up on a run ("Timestep too small"), and the vectors it leaves end where it stopped, so output that holds such a line fails the deck (``Measures.RunThatNgspiceStoppedFails``, on a node that a current source runs away with). Before commit f22c651 such a run passed: the first tight rerun of hd o21ai_2 held high beside buf_8 stopped at its 1 fs input edge and read a glitch of 3e-8 of VDD, where the run at the deck's own options read 0.697. Decks run in parallel, one ngspice process each in its own folder under ``build/runs/``, held to one thread by ``set num_threads=1`` in the start-up file. The worker count defaults to the core count and is set with ``--workers``. Every batch prints one progress line with its decks, points, runs and time.

Deck tolerance
--------------

Every ngspice run that makes or judges a figure is held to a tighter rerun of itself. ``pinch tolerance`` (``make tolerance``, outside ``make check``) reads the points of ``tests/cases/deck_tolerance.csv``, runs each at its deck kind's own options and again at the tight setting, and writes ``reports/deck_tolerance.md``. The list has 110 points: 22 delay and slew points (nldm) at the corners of the index on hd buf_8, hdll o21ai_2, hd nand2_2 at ss_n40C_1v44 and hdll mux2i_1 at ff_100C_1v95; 8 enable and 8 disable points of einvp_2; 5 input pin capacitance and 2 off-state capacitance points; 3 holding states (49 voltages each); 30 coupled-pair points of the study in every mode and form, among them the weakest holder (hd and hdll o21ai_2) beside buf_8 at ratio 4.00 and a step; 12 pair decks of the linear check, each with the least driver resistance on one line and the greatest on the other; 8 capacitor-load points of the stages bench (playback) on hd nand2_2 B at A=1 and hd buf_8 A at tt_025C_1v80, a step and the cell's greatest slew on each input edge, each giving the transistor cell's delay and the played-back stages' delay; and 12 points of the Miller charge check (miller) on the last stage of hd nand2_2 B at A=1 and both stages of hd buf_8 A at tt_025C_1v80, with the output held at VDD/10 and VDD/2 and the input rising and falling. A study pair whose quiet, same and opposite points are all listed also gives its delay uncertainty.

The tight setting is reltol 1e-7, or a tenth of the kind's own where that is smaller (1e-10 for the linear check), with a largest step of 0.1 ps or the window over 4000, whichever is smaller, and ngspice's default chgtol of 1e-14 C, because at reltol 1e-7 and 1e-16 C ngspice stops on "Timestep too small" at a transistor deck's 1 fs input edge, and the 0.1 ps step bounds the tight run's steps anyway. A move is the difference between the two runs of a figure, and its share is the move over the tightest bound that judges the figure, taken at the tight run's value: 5% or 2 ps, the larger, for delays, slews and the uncertainty of the study (its own 5% of the uncertainty), 0.02 of VDD for peak noise, signoff's capacitance factor of 1.35 (the share is taken of the factor's excess, 0.35 of the value), 5% for holding currents and resistances, the linear check's 1% of the ngspice figure for its delays, peaks and uncertainties, the stages bench's bound for both delays of a playback point (5% of the transistor cell's delay or 2 ps, the larger), and 5% of the run charge for a Miller charge. The Miller charge decks keep their own chgtol of 1e-16 C at the tight setting, because 1e-14 C is above the charges that they measure, and their largest step goes from the ramp over 500 (2 ps) to 0.1 ps. At reltol 1e-7 ngspice stopped on "Timestep too small" 1 fs into the step of hd nand2_2 B's played-back stage (A=1, input rising), so the played-back decks take reltol 1e-6 at the tight setting, a hundredth of their own. That deck ran at 1e-6 and at 1e-5 with 0.1 ps steps and gave the same delay to 0.01 fs. The transistor decks of the playback kind take the tight setting unchanged. ngspice keeps a ``meas`` result to 7 significant digits, so the Miller deck's integrated run charge (``run_area``, 1.1 to 21.4 pC in magnitude over the window on these points, nearly all of it DC current) moves in steps of 1e-18 to 1e-17 C, up to 0.022 of the point's bound (hd buf_8's last stage at VDD/2, input rising, 0.46 fC). Its own and tight runs printed the same ``run_area`` on all 12 points, so the Miller moves in the table below come from the DC sweep alone and show only that any move of the run integral is below that step. The options of a kind hold where every share is at most 0.1, and the report lists every figure kind past 0.1 under Misses.

.. list-table:: Deck options and largest moves, ``pinch tolerance`` run on the code of commit 80a11a3, and the linear, playback and miller rows on the code of commit 4f6e72c
   :header-rows: 1

   * - deck kind
     - reltol
     - chgtol (C)
     - largest step
     - largest share
   * - nldm
     - 1e-4
     - 1e-16
     - (ramp + 2 time constants) / 40, at least 0.2 ps
     - 0.036 delay, 0.080 slew (hdll o21ai_2 A1 at the greatest slew and least load)
   * - enable
     - 1e-6
     - 1e-15
     - as nldm
     - 0.022 delay, 0.009 slew (hd einvp_2 TE fall at the greatest slew)
   * - disable
     - 1e-6
     - 1e-15
     - (ramp + a tenth of the pull's time constant) / 400, at least 0.1 ps
     - 0.002
   * - capacitance, off_capacitance
     - 1e-4
     - 1e-16
     - ramp / 50, at least 1 ps
     - 0.0006, 0.0035
   * - holding
     - 1e-5
     - (DC)
     - DC, and AC at 1 MHz
     - below 1e-9 (with the sweep past both rails, 2.4e-9 for the currents and 2.2e-8 for the capacitances, the three holding points alone on the code of commit a67635b)
   * - pair (the study)
     - 1e-4
     - 1e-16
     - (ramp + slower line's time constant) / 400
     - 0.005 peak noise, 0.010 victim delay, 0.092 wire delay (hdll o21ai_2 beside buf_8 on case 3 at 400 ps), 0.015 far-end slew, 0.003 uncertainty
   * - linear (the linear check)
     - 1e-9
     - 1e-16
     - as pair
     - 0.0007 delay, 0.0005 peak noise, 0.012 uncertainty
   * - playback (capacitor-load decks of the stages bench)
     - 1e-4
     - 1e-16
     - 0.5 ps
     - 0.0006 transistor delay (hd nand2_2 B rising from a step), 0.0004 playback delay (hd buf_8 A rising from a step)
   * - miller (Miller charge decks)
     - 1e-6
     - 1e-16
     - ramp / 500
     - 2.3e-9 (hd nand2_2 B at VDD/2, input rising)

Three kinds were tightened on its findings. An enable delay at the greatest slew moved 0.36 ps (0.18 of the bound) at reltol 1e-4 and 0.02 ps at 1e-6, so the three-state decks run at 1e-6 (commit b41776e). At 1e-6 with 1e-16 C, ngspice stopped 1 fs into the step input of hdll einvp_2's enable deck at ff_100C_1v95 in ``make models``, which a run that ngspice gave up on now fails (see Simulation runner); at 1e-15 C the deck runs, and a copy of it run at 1e-15 C and at the tight setting put every delay within 0.003 of the bound of the tight run, so the three-state decks take 1e-15 C. At 1e-8 the linear check's pi configuration on case 1 at ratio 0.25 (193.4 ohm victim, 38.91 kOhm aggressor, step input) put its uncertainty 0.13 fs, 0.121 of its bound, from the tight rerun; at 1e-9 the move is 0.02 fs (0.019). In timings taken with the code of commit 80a11a3, as whole ngspice processes with five runs of each setting in turn on a copy of one deck that ``pinch`` rendered and only its options line changed, the linear check's 50-point deck of a 193.4 ohm victim beside a 38.91 kOhm aggressor on the 20-segment line took 1.15 times as long at 1e-9 as at 1e-8 (median of the five ratios of processor time), and hdll einvp_2's 40-point enable deck at ff_100C_1v95 at the least slew took 1.65 times as long at 1e-6 with 1e-15 C as at 1e-4 with 1e-16 C.

From an empty cache the list took 1632 s on two workers, beside ``make models`` on six: a first run stopped after 114 s when ``make models`` rewrote the kit's netlist table (see Netlists), and the second took 1518 s, with 122 ngspice runs, most of them the tight reruns of the pair points. Its rerun after the three-state and linear decks changed took 386 s. With the playback and miller points added (the code of commit f6ee5cd), a run of the whole list on four workers, whose cache held none of its runs, took 1033 s and then stopped on the played-back deck above; its rerun with the fix of commit 4f6e72c ran the 8 tight played-back decks again and took 21 s.

Delay and slew tables
---------------------

Each arc is driven by a straight ramp whose full duration is the Liberty slew times the derate over the slew threshold span. A slew of zero is a 1 fs ramp. The output is loaded by a capacitor. Delay runs from the input threshold crossing to the last output threshold crossing, and the output slew runs between the last crossings of the slew thresholds, divided by the derate.

The index runs from 0 to the largest input slew of the cell's tables in the kit Liberty of that corner, and from the kit's smallest load to the larger of the kit's largest load and 4 pF, the largest effective load of the coupled-line study. ``max_capacitance`` is the largest characterised load, and ``max_transition`` on the output is the largest characterised input slew, because the tables hold no slower input. The first grid has geometric steps (ratio 2.5 in slew from 10 ps, 2.7 in load), and refinement then adds points.

.. list-table:: Refinement limits
   :header-rows: 1

   * - limit
     - value
   * - error halfway between two points, against a run there
     - 1% of the run, or 0.4 ps where a delay passes through zero
   * - points per axis
     - 32
   * - rounds
     - 8
   * - points per deck
     - 40

After each round every halfway point of each axis and every cell centre is run. An interval whose halfway point misses is split, and a cell centre that misses splits both of its intervals. A table that still misses when a count limit is reached leaves its cell out of the written Liberty, and the cell is named with its error in the ``.misses`` file. The 0.4 ps floor is a fifth of the 2 ps part of the arcs bound, as 1% is a fifth of its 5%.

The largest time step of a point is the larger of 0.2 ps and a fortieth of the ramp plus two output time constants. The stop time is 300 ps plus twelve time constants past the ramp. The time constant comes from one calibration run per table into the largest load.

Timing arcs
-----------

Each input gets one timing group per sense, found from the output's function in the kit Liberty. A state of the other inputs (a side state) sensitises an input when the output differs with the input low and high, and the sense is positive where the output follows the input. nand2_2 and o21ai_2 get one group per input, and mux2i_1's S gets two, negative with A0=0 A1=1 and positive with A0=1 A1=0, as both kits lay them out. No group carries a ``when``, because signoff's arcs check simulates the slowest side state that a group's ``when`` allows. An input that no side state sensitises, and a function that does not parse, stop ``pinch drive`` with the cell and pin named.

Where several side states sensitise a group (o21ai_2's B1 by three, mux2i_1's A0 and A1 by two each), every state is run for each output edge at five probe points, the four corners and the middle of the index range. The state whose delays sum largest is characterised, and on a tie the first. The two edges may take different states. The delay and transition tables are those of the characterised state. Another state that sensitises the same input can give a longer output transition, most at slow inputs and light loads (mux2i_1's A0 and A1), so a user who takes the unconditional group as covering every state can understate the next stage's input slew. The ``.summary`` beside the Liberty gives each table's timing type (``type``: combinational, three_state_enable or three_state_disable), its state (``side``), the number of states run (``side_states``) and the largest delay difference between them at one probe point (``spread_ps``, and ``spread_pct`` of the larger delay magnitude there, since a slow input on a light load can give a delay near or below zero), and how far the characterised state falls short of the slowest state at any probe point (``shortfall_ps``, zero where it is the slowest at every one). A unit test runs hdll o21ai_2 at tt_025C_1v80 with B1 rising into 20 fF at a 100 ps slew in a deck written apart from the NLDM template. It gives 96.5 ps with A1=0 A2=1, 107.1 ps with A1=1 A2=0 and 83.0 ps with both high, and the characterised state, A1=1 A2=0, gives 107.0 ps on the NLDM bench.

Three-state outputs
-------------------

einvp_2 drives Z only while TE is high, and its Liberty carries ``three_state : "!TE"`` on Z. The expression is written from the kit's ``three_state`` as a sum of minterms over the pins that it depends on. An input of the ``three_state`` expression gets a ``three_state_enable`` and a ``three_state_disable`` group after any combinational group of its own, and a side state in which the output is off at either level of the input times no combinational group. A's group is therefore characterised with TE=1, and TE's groups with A held.

.. list-table:: Three-state benches
   :header-rows: 1

   * - Group
     - Input edge
     - Output
     - Measure
   * - ``three_state_enable``, positive_unate
     - TE rises
     - started by ``.ic`` at the rail it leaves, Z rises with A=0 and falls with A=1
     - input threshold to the last output threshold crossing, and the slew between the slew thresholds, as for a combinational group
   * - ``three_state_disable``, negative_unate
     - TE falls
     - pulled toward the other rail through 100 kOhm, ``cell_rise`` (0 to Z) with A=1 and ``cell_fall`` (1 to Z) with A=0
     - input threshold to the instant Z has moved 10% of VDD from the level it stood at just before the ramp

An enable run whose output stands more than 10% of VDD from the rail it should leave when the input ramp starts, and a disable run whose output stands more than 10% of VDD from its driven rail there, stop ``pinch drive`` with the cell, group and point named. The first catches an output that is never off, the second a driver that the pull takes too far off its rail. The pull is 100 kOhm, and ``make models`` runs einvp_2 at all three corners of both libraries, and of the hd plain netlists, without a start that far off. The weakest driver among them is the hd pull-up at ss_n40C_1v44, which holds high at 10.04 kOhm 10% of VDD from the rail (run b327a707, ``reports/driver_resistance.md``). A disabled output never crosses the move when nothing pulls it, which is why the bench has the resistor. The disable delay grows with the load by about a tenth of the pull's time constant (about 40 ns at 4 pF by that estimate), so it gives the time to a visible release on that resistor rather than a property of the cell alone. A disable group carries a scalar zero ``rise_transition`` and ``fall_transition``, because a released output makes no edge of its own and OpenSTA warns (1210) on a disable group without them. Signoff neither simulates the disable groups nor compares them with the kit's tables.

The time step of a disable point is a 400th of the ramp plus a tenth of the pull's time constant. With a step of a fortieth of the ramp plus a quarter of that time constant, the step that straddles the driver's release put 2.5% of error into the stand-in's falling disable, 109.2 ps against the hand calculation's 106.5 ps in the unit test ``DisableBench.StandInMatchesHandCalculation``. Unit tests run two stand-ins with a behavioural switch. One drives Z through 1 kOhm, and each of its disable edges agrees with the hand calculation (the pull's RC time to move 10% of VDD from the divider level) within 1%, and each enable edge with 1 kOhm times the load times ln 2 within 2%. The other holds Z, once off, at 9.9% and at 10.1% of VDD above its driven level, and the bench fails on the first with no crossing and times the second.

Z's capacitance is taken with the driver off in both off states (A low and high), and each edge writes the larger as ``rise_capacitance`` and ``fall_capacitance`` on Z, with their mean as ``capacitance`` (see Pin capacitance).

Switching resistance
--------------------

The switching model of each arc and output edge is a ramp behind a resistance R, the Thevenin source of the coupled-line engine. R is fitted from the delay and slew tables. In each slew row it is the least-squares slope of the measured threshold-to-threshold time (the Liberty transition times the derate) against load, divided by ln((1 - lower) / (1 - upper)) of that edge's slew thresholds. Only the loads where the RC term is at least half of that time take part, because at slow inputs the transition is flat at light loads. The Liberty carries R interpolated at the middle of the slew range as ``rise_resistance`` and ``fall_resistance`` in each timing group, in the header's resistance unit. A unit test runs a switch stand-in (1.5 kOhm up, 1 kOhm down) through the NLDM bench and holds each fitted edge to its resistor within 1%.

The engine derives the ramp's start t0 and duration dt from the tables at an effective capacitance, so that the ramp behind R reproduces the table's delay and slew there. dt is found by a bracketed root finder with at most 40 iterations. Where no dt of zero or more reproduces the table's slew behind R, dt is zero, and the difference of the slews is returned as the mismatch rather than raised as an error.

``pinch drive`` writes every cell's resistances beside the Liberty as a driver table (``.driver.csv``), each row with the run that made it. A switching row of a multi-input cell names its side state after the edge (``A->Y rise B=1``). The run is the short hash of the netlist, device models, start-up file, deck templates and ngspice version. ``pinch report`` collects the driver tables of ``liberty/`` and of the hd plain flavour into ``reports/driver_resistance.md``.

Device model sets
-----------------

``pinch model-sets`` runs the NLDM bench on one cell at exact index points of the kit's own delay and transition tables (the first, middle and last slew and load, on both edges), and writes each point's error against the kit, with the medians of each library and setup, into ``reports/ss_model_sets.md``. A setup is a corner, a device model set and, where given, a supply other than the header's (``--setups ss_n40C_1v44:discrete:1.40``). The thresholds stay fractions of the supply. The combined set is the kit's continuous models in ``libs.tech/combined``, which ``pinch drive`` and signoff simulate. The discrete set is the kit's older binned models, selected by the process section of ``libs.tech/ngspice/sky130.lib.spice``. Every file that the section reaches through ``.lib`` and ``.include`` lines is among the deck's includes, so it enters the cache key and the run id.

Each window is sized by one run at the smallest slew into the largest load, and lasts at least that run's delay after the ramp. The step that ``pinch drive`` uses for this run fails to converge with the discrete ss models at 1.40 V, and the hd buf_8 fall delay there (362 ps at 10 ps and 0.5 fF, run 33397796) is longer than the 300 ps margin of the drive window.

``pinch model-sets --slopes`` writes ``reports/ff_slew_slopes.md`` (report "Output slew per unit load, tt against ff"). Each slope is taken between the two largest load index points of the kit's transition table at its middle input slew, and the NLDM bench is run at the same points with each model set at tt_025C_1v80 and ff_100C_1v95. Each corner keeps its own loads, because the kit's hd tt and ff tables index most cells at different loads. In either report a multi-input cell is timed from its first input that has a combinational group in the kit's Liberty, with the other inputs at the group's ``when`` or, where it has none, at the state that sensitises the arc. Where several states do (A1 of hd mux2i_1), the slowest at five of the kit's index points is kept, as ``pinch drive`` keeps it. The probes of ``pinch drive`` are not used, since they start at a zero slew on which the discrete tt models fail to converge.

The slopes account for the four hd ff_100C_1v95 cells that ``signoff/pending`` leaves out (report "Output slew per unit load, tt against ff", section Ratios, with each figure's run in section Slopes). From tt to ff the kit's rise slope falls 1.41 to 1.52 times over buf_8, nand2_2, o21ai_2, mux2i_1 and einvp_2, against 1.16 to 1.33 with the combined models and 1.53 to 1.63 with the discrete models. The fall slope falls 1.14 to 1.23 times in the kit and 1.12 to 1.13 with the combined models. At the largest ff loads the combined rise slope of the four multi-input cells is therefore 14% to 31% above the kit's, while their fall slope is within 10%. buf_8 passes only because its combined rise slope at tt is already 14% below the kit's (runs 186a4d27 at tt and e9d505cc at ff). The discrete models follow the kit's fall ratios (1.15 to 1.23) but not its rise ratios, and at tt they are 3% to 28% below the kit's slopes, so neither model set matches the kit at both corners. Other netlist flavours and temperatures were not run.

The combined set's corner and resistor files include further files (``corners/ss.spice`` includes ``corners/all.spice`` and special device models of ``libs.ref``). Every file reached that way, in both sets, is in the cache key of every deck and in the run id of ``pinch drive``, so an edit to any of them runs the decks again.

Holding resistance
------------------

A quiet victim is held at its rail by its driver. Every input vector that drives the output to a rail is a holding state, found by evaluating the kit's Liberty function (and its ``three_state`` expression, for which a true value leaves the output off). For each state a source on the output is stepped over the output axis of the stage table (see Current-source stages) with 10% and 90% of VDD added, at the default steps from VDD/40 below -VDD to VDD/40 above 2 VDD in 40 points, because a Miller kick or a neighbour at ratio 4.00 pushes a held node past either rail. At each point an operating point gives the current, positive into the pin, and an AC run at 1 MHz with the source at AC magnitude 1 gives the output's own capacitance in that state, Im(Y22)/ω, as the stage decks take it. Every state's curve is written beside the Liberty as the holding table (``.holding.csv``, columns cell, level, state, voltage, current and capacitance, at 17 significant digits). The reader fails with the file and line named on a garbled number, a missing column (a table without the capacitance column among them), a voltage that does not rise and a curve that stops short of -VDD or 2 VDD. A lookup on a curve is linear, and a voltage outside it is an error that names the curve and the voltage.

The holding resistance of a state is its secant resistance 10% of VDD away from the held rail, taken at the point that the sweep adds there. The output pin carries the weakest state of each level, the one with the largest resistance, as ``steady_state_resistance_low`` and ``steady_state_resistance_high``, because a state such as nand2_2's A=B=0 sensitises no arc. The rail-to-rail sweep of 49 points before commit 9b4af9e interpolated these values, and the runs at the added points give resistances 0.05% to 0.17% lower for every cell in the committed Liberty files of both libraries (largest move hd nand2_2 held high at ss_n40C_1v44, 4830.64 to 4822.40 Ohm).

.. list-table:: Holding bench unit tests
   :header-rows: 1

   * - test
     - case
     - result
   * - ``HoldingBench.ResistorStandInHoldsAtItsResistance``
     - 2 kOhm to either rail, 40 and 17 points
     - resistance within 1%, current within 0.1% at every point from -1.845 to 3.645 V, no capacitance
   * - ``HoldingBench.CapacitorStandInGivesItsCapacitance``
     - 2 kOhm and 10 fF to VGND
     - 10 fF within 0.1% at every point
   * - ``HoldingBench.HdllBufferAgreesWithASecondSimulation``
     - hdll buf_8 at tt_025C_1v80
     - current at 10% of VDD within 1% of an operating point run apart
   * - ``HoldingBench.Nand2PastBothRailsAgreesWithOperatingPoints``
     - hd nand2_2 at tt_025C_1v80 held high (A=0 B=1) and low (A=1 B=1), steps of VDD/5 and VDD/4, 17 points
     - current and capacitance at -0.18 V and 3.33 V within 1e-6 of a deck written apart; capacitance 2.85 to 4.52 fF between the rails (the kit's 4.43 fF on A sets the scale, since it gives Y none) and 1.42 to 5.68 fF past them

The output capacitance of a two-stage cell can come out negative past the rails. At the default steps, clkbuf_4 and buf_8 held low give negative values below 0 V at every corner of both libraries except hd ff_100C_1v95, down to -37.6 fF at -0.936 V for hd buf_8 at ss_n40C_1v44. Between the rails every state of the six cells is positive, from 1.04 fF (hdll mux2i_1 at ff_100C_1v95) up. These figures come from ``HoldingBench.DISABLED_SixCellsOfBothLibraries`` on the code of commit a67635b, which takes about a minute and runs with ``--gtest_also_run_disabled_tests``, and the resistance moves above compare the resistances that it prints with the Liberty files in ``liberty/`` at commit 31f055b.

Current-source stages
---------------------

The coupled-line engine is to drive each line with its arc's stages, as in the CCS-noise form, so every stage is found from the netlist and its tables are held on one grid. ``pinch stages`` (``src/drive/stages.cpp``) finds the stages of every timing arc in the prepared netlists of one library and flavour and prints them. A channel-connected component is a set of transistors joined through their drain and source nets, never through VPWR, VGND, VPB or VNB, and the component that drives the output is the arc's last stage. The gate nets of that component that follow the related pin are each toggled alone, at switch level, from the state before each input edge, with the side inputs in the arc's state, and exactly one of them must take the output to its final rail. The whole netlist must also give the catalogue function's value before and after the edge. When the switching net is an internal node, the arc has a first stage from the pin to that node.

.. list-table:: Stages found, the same in all three flavours
   :header-rows: 1

   * - cell and arc
     - stages
   * - clkbuf_4 and buf_8, A
     - first A to the internal node, last the node to X
   * - nand2_2, o21ai_2, and mux2i_1's A0 and A1
     - last, from the pin
   * - mux2i_1 S, negative_unate (A0=0 A1=1)
     - last, from S; the internal inverse of S is idle
   * - mux2i_1 S, positive_unate (A0=1 A1=0)
     - first S to the inverse (Sb in hdll, a_283_205 in hd), last the inverse to Y; S is idle at the output's component
   * - einvp_2 A (TE=1)
     - last, from A, with TE's internal inverse at 0
   * - einvp_2 TE (three-state groups)
     - none

S and its inverse both gate mux2i_1's output component in both of S's states, and the side state decides which one switches Y, as the table shows. A netlist that gives no single switching net, an output with no driving component, a component with no gate input and a gate net that nothing drives each stop ``pinch stages`` with the cell and the node or the arc and state named (``Stages`` unit tests on hand-written inverter, buffer, nand stack and three-state netlists in ``tests/cases/stages/``, and the six cells of every flavour in a kit prepared by the test).

A stage's tables are held in a stage table (``src/drive/stage_table.cpp``), a CSV file with one row per stage and bias point, which ``pinch drive`` writes gzipped beside the Liberty as ``LIBRARY__CORNER.stages.csv.gz``. The input axis runs from -VDD to 2 VDD with both rails on it, in steps of VDD/20 between the rails and VDD/8 outside. The output axis lies on odd multiples of VDD/40 between the rails and runs out in the same coarse steps to VDD/40 past -VDD and 2 VDD, so no bias point is at Vds = 0. A stage has 37 by 38 points. The axes cover a coupled node at -0.72 V, where hdll einvp_2 takes its victim's driver node on case 1 at ratio 4.00 (``StageLookup`` unit tests at VDD 1.44, 1.8 and 1.95 V). Each row holds the output current (positive into the output pin), the input and output capacitances (Im(Y11)/ω and Im(Y22)/ω), the two Miller capacitances (-Im(Y12)/ω, the input's charge per output volt, and -Im(Y21)/ω, the output's charge per input volt) and their trapezoidal integrals along the input and the output voltage. The engine takes the difference of the output's Miller charge across a step, because a step input crosses a whole row of the table in one time step. Every quantity is interpolated bilinearly, and a lookup outside either axis is an error that names the stage, the quantity and the point.

The voltages are written at full precision and the values at eight significant digits. The reader fails with the line named on a garbled number, a missing column, a grid that is not a full rectangle, an axis that does not increase and a charge column that stands more than 1e-6 of the stage's largest charge from the integral of its Miller column. A gzip file is written with no name or time in its header, so the same tables give the same bytes, and a file that does not decompress fails (``StageTableFile`` unit tests).

The tables are filled by two decks per stage (``src/drive/stage_decks.cpp``, ``templates/stage_dc.sp`` and ``templates/stage_ac.sp``), with the stage's input and output held by sources and a net inside the cell forced as ``xdut.net``. The DC deck runs one nested ``dc`` sweep for each pair of equal-step runs of the two axes and prints the current and both voltages of every point, and a point that ran at other voltages than its axes give fails. At every bias point the AC deck sets the sources by ``alter`` and runs ``ac`` at 1 MHz twice, with the 1 V source first on the input and then on the output, and takes the admittances as Y = −i(source). On hd nand2_2 A to Y at tt_025C_1v80 the DC deck took 0.95 s and the AC deck 2.6 s, each one ngspice process on one thread from an empty cache (``StageDecks.DISABLED_Nand2DefaultGridTimes``, commit 5f5772c). That case measures seconds, so it is disabled and ctest leaves it out, and it runs with ``--gtest_also_run_disabled_tests``.

``pinch drive`` runs the decks of every stage that ``pinch stages`` finds, in every side state of every combinational group. An arc with a last stage only keeps the whole cell, with the related pin swept, the side inputs at their levels and the output held, so the cell's own gates drive its internal nets. An arc with a first stage keeps each stage's transistors apart, so the internal node carries the first stage's drains and the last stage's gates once each. A capacitor that touches the cell's output goes with the last stage and every other capacitor with the first, a side net inside the cell is forced to its level, and a port that no kept instance reaches is held at its side level or at 0. An idle net of a stage follows its input through a voltage-controlled source, at VDD less the input when the two stand at opposite levels in the arc's state. On mux2i_1's S at A0=1 A1=0, S follows the inverse of S that way in the last stage. A cell with any element other than a transistor or a capacitor stops ``pinch drive`` when its stages are run apart. The ``StageBenches`` unit tests hold that split on hd mux2i_1, with every port driven once and every transistor and capacitor in exactly one stage, and hold the last stage of S at A0=1 A1=0 to the whole cell's holding curve with S low within 1e-6.

The unit tests hold hd nand2_2 A to Y (B=1) and both stages of hd buf_8 at tt_025C_1v80 on a 14 by 15 grid to the holding curve of the same state, or to an operating point of the whole cell, within 1e-6, with every capacitance positive between the rails and both Miller capacitances below the input's. The input capacitance at vin 0 V and vout 0.18 V is 3.91 fF on nand2_2 A (Liberty 4.41 fF, a ramp charge) and 5.87 fF on buf_8's first stage (6.67 fF). On nand2_2 B to Y with A high, the stack node hangs from Y through the A device, and at 10 GHz the output capacitance falls from 5.96 to 4.24 fF and the input's Miller capacitance from 0.636 to 0.303 fF, while on A to Y, where the B device holds the node at VGND, 10 GHz and 1 MHz agree within 0.2% (``StageDecks.Nand2StackNodeFollowsAtOneMegahertz``).

Each timing group of the Liberty carries the stages of the side state of its rise table, and the stage table holds every state. ``make models`` also writes the full model to ``models/``: every cell at every corner, those left out of the release included, as a gzipped Liberty with its holding table and stage table. It takes 8.0 MB, of which the stage tables are 6.6 MB (commit f6dcc08 and after). The grid's measurement and the arcs left out are in Stage playback.

Stage playback
--------------

The stage tables are read by no outside tool, so ``pinch bench stages --library hd|hdll`` (``src/drive/playback_stage.cpp``, with the circuits and figures in ``src/drive/playback.cpp``) builds every arc's stages in ngspice from its tables and holds the result to the transistor netlist. Signoff runs it once per corner as the bench ``stages`` of both configurations. It reads the full model's stage table (``models/pinch_couple_LIBRARY__CORNER.stages.csv.gz``), and at tt_025C_1v80 lays the freshly characterised sample (``build/drive/pinch_couple_LIBRARY__tt_025C_1v80.stages.csv.gz``) over it where that file is present. A sample stage replaces the model's stage of the same cell, arc, kind and state. Every table must have been taken at the corner's VDD. The stages that ``find_stages`` gives the six cells on the prepared netlists are then looked up by cell, kind, input, output and state, and a cell with no stage, or a missing stage, stops the bench with each one named.

Each arc (a timing group in one side state) becomes a subcircuit with the cell's ports, which the capacitor-load decks and the coupled-pair decks of ``pinch study`` take in place of the cell. A buffer's two stages meet on the internal node, which carries the first stage's output charge and the last stage's input charge once each.

.. list-table:: Elements of one stage
   :header-rows: 1

   * - element
     - form
   * - DC current
     - XSPICE ``table2d`` (``order=2``) over the stage's input and output nodes, driving ``%id(OUT 0)``, since the table holds the current into the output pin
   * - output charge, input charge
     - a ``table2d`` voltage equal to the terminal's charge over 1 fF on a helper node, a 0 V sense source and a 1 fF capacitor, and an F source that copies the capacitor's current from the terminal to ground

Charges in ``ddt()`` expressions of B sources stopped on "Timestep too small" in 12 of 16 prototype runs, which is why the charges go through native capacitors. The terminal charges are taken from the table's planes as follows, with ``M`` the column ``miller_charge``, ``N`` the column ``input_miller_charge``, ``v0`` the input point nearest 0 V (0 V itself), ``w0`` the output point nearest 0 V and ``o1`` and ``i1`` the first points of each axis.

.. list-table::
   :header-rows: 1

   * - terminal
     - charge at (vin, vout)
   * - output
     - −(M(vin, vout) − M(v0, vout)) plus the integral of ``output_capacitance`` at v0 from o1 to vout
   * - input
     - −(N(vin, vout) − N(vin, w0)) plus the integral of ``input_capacitance`` at w0 from i1 to vin

Along the input the output charge moves by exactly the table's Miller charge at every output voltage, which is what a step input needs. Along the output it follows ``output_capacitance`` exactly only at v0, because the AC capacitances are not exactly the derivatives of one charge. On hdll nand2_2 B (A=1) the two orders of integration differ by up to 0.53 fC at vout 1.74 V, and taking the Miller part from VDD in place of 0 V moved the worst item below from 48.46 to 48.11 ps.

``table2d`` takes its derivatives as differences in point steps over the mean step around the nearest point, which is wrong where an axis changes its step. Newton then fails, as hd buf_8 did where its inner node crossed 0.075 V beside a change from VDD/4 to VDD/24 steps and where it rested at VDD beside a change from VDD/48 to VDD/8. Each plane is therefore sampled bilinearly on equal steps from the first to the last point of each axis, at the axis's smallest step. On the stage table's grid every point lies on that lattice, so the bilinear surface is unchanged (``PlaybackCharges`` unit tests). Past an axis end ``table2d`` holds its edge value without a message, so every deck measures the minimum and maximum of each node that a table reads, and a point whose node leaves its axis fails with the node, stage and axis end named.

The judged items are listed below. Delays run from the input's threshold crossing to the output's (far end on a pair), by the header's thresholds (50%), and peak noise is the victim's greatest departure from its rail toward the other, as the study measures it.

.. list-table::
   :header-rows: 1

   * - load
     - items
   * - capacitor
     - every arc of every cell present, both input edges, a 1 fs step and a straight ramp of the cell's largest kit index slew, on 1.07 times the geometric mean of the kit's smallest and largest index load
   * - coupled pair, both lines the same cell
     - the first arc of nand2_2 (a stack), buf_8 (two stages) and einvp_2 (A to Z): wire cases 1 and 2 at Ccoup/Cgnd 2.70 and a 150 ps slew, which no table or study point has, 5 fF on each far end, a glitch at each held input level and the opposite mode on both victim edges

The transistor decks include ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` when signoff sets them, and the project's prepared netlists with the combined models of the corner's process otherwise. Each delay is judged against the larger of 5% of the ngspice delay and 2 ps, and each peak noise against 0.02 of VDD. ``playback_share`` is the greatest ratio of error to bound over every item, and the bench prints it with the item that set it. Every item goes to ``stages.csv`` in ``$SIGNOFF_DIR``, or to ``build/bench/stages_LIBRARY_CORNER.csv``. The playback and transistor decks of each arc are left beside their tables (in ``$SIGNOFF_DIR/playback`` or ``build/bench/stages_LIBRARY_CORNER/``) for rerunning a point alone. A failed transistor run, a missing file or a garbled table ends the bench with a non-zero status, and no figure is printed then. A played-back run that ngspice gives up on, or whose node leaves its axis, is the model's failure: the batch of played-back decks is run again deck by deck, every failed point is named, and every other point is judged. With such a point on an arc that is not left out, the bench prints no ``playback_share``, so signoff fails the row for want of a value, and it still prints ``miller_charge_share``. The Miller-swap fault takes hdll buf_8's played-back pair that way. The same bench then runs the Miller charge check (see Miller charge check) on every stage of the cells, with benches built by ``stage_benches`` on the netlist of the transistor decks and the device models of ``$SIGNOFF_HEADER`` when signoff sets it, and prints ``miller_charge_share`` with the item that set it. Its items go to ``stages_miller.csv`` beside the playback items.

.. list-table:: Options of ``pinch bench stages``
   :header-rows: 1

   * - option
     - default
   * - ``--library``
     - hd
   * - ``--corner``
     - ``SIGNOFF_CORNER``, or tt_025C_1v80
   * - ``--model``
     - ``models/pinch_couple_LIBRARY__CORNER.stages.csv.gz``
   * - ``--sample``
     - the CI sample at tt_025C_1v80, where present; a given file must exist
   * - ``--cells``
     - the six cells, whose stages the model must hold
   * - ``--out``
     - as above
   * - ``--workers``
     - 1 (signoff's configurations pass 2)

``--model`` plays back any stage table, so two grids are compared by running the bench on each table (written by ``pinch drive --stage-fine --stage-coarse``) and comparing the two item files.

On the full model of commit f6dcc08 (the default grid, VDD/20 inside and VDD/8 outside), with the code of commit ab60ab9 on the project's prepared netlists, each corner ran 44 decks (16 arcs, 64 capacitor-load and 24 coupled-pair items) in 17 to 38 s on two workers. No run failed and no node left its table. Every coupled-pair item held (worst delay 0.19 of the bound, worst peak noise 0.035 of it), while capacitor-load items missed.

.. list-table:: ``playback_share`` by corner
   :header-rows: 1

   * - library
     - tt_025C_1v80
     - ss_n40C_1v44
     - ff_100C_1v95
     - item that set it
   * - hd
     - 2.17
     - 2.32
     - 2.16
     - mux2i_1 A1 (A0=0 S=1), step (tt: 69.70 ps played back, 62.87 ps in ngspice on 6.27 fF)
   * - hdll
     - 2.43
     - 2.18
     - 2.14
     - o21ai_2 A2 (A1=0 B1=1), rising step (tt: 41.62 ps against 36.76 ps on 7.23 fF)

.. list-table:: Worst share per cell at tt_025C_1v80
   :header-rows: 1

   * - cell
     - hd
     - hdll
   * - clkbuf_4
     - 0.16
     - 0.12
   * - buf_8
     - 1.31 (rising ramp of 8.33 ns, 159.68 ps against 170.91 ps)
     - 0.22
   * - nand2_2
     - 0.84 (B, rising step)
     - 1.04 (B, rising step, 48.43 ps against 46.05 ps)
   * - o21ai_2
     - 1.92 (A2, rising step)
     - 2.43
   * - mux2i_1
     - 2.17
     - 1.84 (A1, rising step)
   * - einvp_2
     - 0.38
     - 0.79

The misses are on capacitor loads of 5 to 13 fF, mostly at a step input, and in the stacked cells whose prototypes did not cover them (o21ai_2, mux2i_1). On hd mux2i_1 A1 (A0=0 S=1) at a rising step the error falls from 6.83 ps on 6.27 fF to 3.31 ps on 62.7 fF (0.18 of the bound, from the same decks rerun alone with the load altered), which points at the cell's own charge rather than its DC current. The same cells on coupled pairs were not run, since the pairs take one cell of each stage kind. hd buf_8's rising ramp at the largest slew depends on the grid. On tables written at the code of commit 25be30a (a stand-in of the stage runs, since removed) its delay was 177.91 ps at VDD/40 and VDD/8 and 180.09 ps at VDD/80 and VDD/16, against 159.68 ps on the model's VDD/20 and 170.91 ps in ngspice. Halving those steps on hd and hdll nand2_2 and buf_8 moved the step delays by at most 0.29 ps and the peak noise by at most 0.0002 of VDD, but the ramp delays by 0.16 to 2.18 ps and the pair delays by up to 1.37 ps (a 6.66 ns delay on case 2), so that grid does not meet the 0.2 ps rule.

The committed grid was measured the same way with ``pinch drive --stage-fine 0.025 --stage-coarse 0.0625`` against the default VDD/20 and VDD/8, on hd and hdll buf_8, nand2_2 and einvp_2 at tt_025C_1v80 (commit c31bf85). Halving moved 17 of the 28 played-back delays in hd and 18 of 28 in hdll by more than 0.2 ps. The largest moves were 100.8 ps on a 15.66 ns einvp_2 delay on case 2 (0.64%), 8.37 ps on hd buf_8's 8.33 ns rising ramp and 2.55 ps on hd nand2_2 B's rising ramp. The halved grid would make the stage tables of ``models/`` about four times their 6.6 MB, past the folder's 10 MB, so the grid stays at VDD/20 and VDD/8 and the rule stands unmet in ``signoff/pending`` (row ``pinch:drive:stage_grid``).

An arc whose stages miss either row is left out of the release and listed in ``signoff/pending`` as ``pinch:stages:CELL/CORNER/PIN/STATE``, the side state as PIN=LEVEL words in name order joined by commas (``pinch:stages:sky130_fd_sc_hd__o21ai_2/tt_025C_1v80/A2/A1=0,B1=1``). ``pinch drive --leave-out`` drops that arc's stages from the stage table beside the Liberty and its ``ccsn_first_stage`` and ``ccsn_last_stage`` groups from the timing group, while its timing tables stay, and the full model in ``models/`` keeps them. ``pinch bench stages --leave-out signoff/pending``, as both configurations run it, still plays them back and checks their Miller charge, prints each left-out arc's worst item with the words "left out", marks its items in both CSV files, and judges only the others. A row whose arc falls within both bounds is printed as such, so that the row can go. The reader fails with the line named on a cell, corner, pin or side level that is not one of the project's (``DriveLeaveOut`` unit tests).

On the stage tables of commit f6dcc08 (runs of ``pinch bench stages`` of 2026-12-23 on the code of commit 75435a6 with the Miller check added to the bench), 52 arcs over the six library corners miss a row and are listed: 10 of the 16 arcs at hd tt_025C_1v80, 6 at hd ss_n40C_1v44, 10 at hd ff_100C_1v95, 9 at hdll tt_025C_1v80, 8 at hdll ss_n40C_1v44 and 9 at hdll ff_100C_1v95. The rows cover o21ai_2's A1, A2 and B1 (A1=1 A2=0) at all six library corners, while its B1 in the other two states holds. They also cover every mux2i_1 arc at one corner or more, hd buf_8 at tt_025C_1v80 and ff_100C_1v95 (the rising ramp) and hdll nand2_2 B at tt_025C_1v80 and ss_n40C_1v44. Three arcs, mux2i_1's S at A0=0 A1=1 in hd at tt and ff and in hdll at ff, miss the Miller charge only. clkbuf_4, einvp_2, nand2_2 A and hd nand2_2 B hold both rows at every corner.

CCS-noise groups
----------------

Each timing group whose arc has stages carries them in the form of the kit's hd CCS-noise libraries, a ``ccsn_first_stage`` group where the arc has a first stage and then a ``ccsn_last_stage`` group. Three-state groups carry none. The stages are those of the side state of the group's rise table.

.. list-table:: Contents of a stage group
   :header-rows: 1

   * - attribute or group
     - value
   * - ``dc_current``
     - template ``pinch_ccsn_dc`` (``input_voltage``, ``output_voltage``), index_1 and index_2 at the stage table's own input and output points, one row of values per input point, in the library's voltage and current units
   * - ``is_inverting``
     - true where the output current at VDD/2 moves toward the cell as the input goes from 0 V to VDD
   * - ``is_needed``
     - true
   * - ``miller_cap_rise``, ``miller_cap_fall``
     - the output's Miller charge moved per volt as the input crosses from one rail to the other, at 0 V for rise and at VDD for fall, in the library's capacitance unit
   * - ``stage_type``
     - both

The DC current has the Liberty sign, positive where the cell drives current out of its output pin, which is the opposite of the stage table. Values are written to 6 significant digits to keep the files small. On the default grid of 37 by 38 points a stage adds about 16.4 kB to the Liberty (``make sample`` on the code of commit a67635b, four stages in 65749 bytes in hd and 65515 bytes in hdll), so the 15 stages of the six cells add about 250 kB to each library and corner. OpenSTA and Yosys read both sample files with no warning.

A stage's output edge starts at one rail while the input crosses the whole swing, and the Miller charge couples onto the output before it moves. The Miller values therefore come from the table of the output's charge (``miller_charge``) at the rail where the edge starts. The charge difference between the input at VDD and at 0 V, divided by VDD, is the mean of the output's Miller capacitance over the swing there, the same for either direction of the input. The input's own Miller plane does not enter. A value below zero stops the writer with the stage named, since Liberty takes none. So do a stage run at another VDD than the library's and a group whose stages are not at most one first stage followed by exactly one last stage.

The ``LibertyCcsn`` unit tests write a buffer with both stages from a 5 by 5 stand-in table whose currents all differ and read each value back at its index, sign flipped and in mA. The stand-in's Miller capacitance to the output is 2 fF + 1 fF/V times the output voltage + 0.5 fF/V times the input voltage, which gives 2.45 fF for rise and 4.25 fF for fall, with a falling slope the order reverses, and with the two Miller planes swapped in either order the values follow the output's plane. The same tests read the written file with OpenSTA (``read_liberty``, no warning or error, one cell) and Yosys (``read_liberty -lib``, one cell imported), and either tool missing fails them.

Stages beside the kit
---------------------

The hd kit ships CCS-noise tables at one corner, ff_n40C_1v95, in ``sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib``, and they are the only noise data that the project's stages can be set beside. ``pinch report --kit-stages`` (``make kit-stages``, ``src/report/kit_stages.cpp``) characterises the stages of the six hd cells on their extracted netlists at that corner and compares the DC current of every last stage with the kit's ``dc_current`` table at each of the kit's 29 by 29 index points, by bilinear lookup in the project's table. The header is read from the CCS-noise Liberty itself (VDD 1.95 V, -40 C), the device models are those of process ff, and the pins and functions come from the catalogue, which is the same at every corner. The corner is not one of ``kit::corner_names``, so ``pinch drive`` refuses it and no Liberty is written there. The comparison gates nothing and is outside ``make check``. The report is ``reports/kit_stages.md``.

The kit's groups are read by ``src/kit/ccsn.cpp``, which fails with the file and line on a missing cell, template or attribute, a garbled number and a table whose rows or columns do not match its indices (``Ccsn`` unit tests, on an excerpt of the kit file in ``tests/fixtures/`` cut by the ``sed`` command in its first line). The kit writes a single-stage arc as a ``ccsn_first_stage`` alone (nand2_2, o21ai_2, mux2i_1's A0, A1 and S negative_unate, einvp_2's A), so the stage that drives the output is the group's ``ccsn_last_stage`` where it has one and its ``ccsn_first_stage`` otherwise. The kit's current is in mA and positive where the stage drives current out of its output into the net, the opposite of the stage table's sign. The kit's values are therefore negated, and the signs agree at every point whose kit current is at least 5% of the table's largest. A kit group matches a project stage of the same cell, related pin and sense whose side state meets the group's ``when``. None of the six cells' combinational groups carries a ``when``, so each of the project's states of a sense is set beside the same kit table (three for o21ai_2's B1, two each for mux2i_1's A0 and A1). The kit's pin-level groups (mux2i_1's S, einvp_2's TE and Z) lie outside any timing group and are listed but not compared.

The difference at a point is the magnitude of the project's current less the kit's, divided by the kit's largest magnitude in that table, because a relative error at points near zero current says nothing. The worst is also taken over the points whose input and output both lie between the rails. The figures are those of the runs named in the table (one run id per cell, the stage decks on the default grid of 37 by 38 points). On two ngspice workers from an empty cache the six cells' batches took 52 s, and the whole ``make kit-stages`` 59 s.

.. list-table:: hd last stages against the kit at ff_n40C_1v95 (share of the kit's largest current)
   :header-rows: 1

   * - cell, arc and state
     - run
     - median
     - worst (vin, vout in V)
     - worst between the rails
   * - clkbuf_4 A
     - 25a085cd
     - 0.42%
     - 94.2% (2.925, -1.95)
     - 1.01%
   * - buf_8 A
     - bf64956e
     - 0.93%
     - 224.5% (3.9, -1.95)
     - 5.63%
   * - nand2_2 A, B=1
     - 6e2a8293
     - 0.48%
     - 107.7% (2.925, -1.95)
     - 1.27%
   * - nand2_2 B, A=1
     - 6e2a8293
     - 0.38%
     - 108.4% (3.9, -1.95)
     - 1.36%
   * - o21ai_2 A1, A2=0 B1=1
     - 017b6f1e
     - 0.60%
     - 156.1% (0.195, 3.9)
     - 1.05%
   * - o21ai_2 A2, A1=0 B1=1
     - 017b6f1e
     - 0.50%
     - 158.5% (0.4875, 3.9)
     - 1.13%
   * - o21ai_2 B1, A1=0 A2=1
     - 017b6f1e
     - 0.51%
     - 155.6% (3.9, 3.9)
     - 1.27%
   * - o21ai_2 B1, A1=1 A2=0
     - 017b6f1e
     - 0.51%
     - 155.8% (3.9, 3.9)
     - 1.27%
   * - o21ai_2 B1, A1=1 A2=1
     - 017b6f1e
     - 1.03%
     - 169.2% (3.9, 3.9)
     - 2.98%
   * - mux2i_1 A0, A1=0 S=0
     - cf2c33ed
     - 0.28%
     - 188.1% (2.925, -1.95)
     - 0.46%
   * - mux2i_1 A0, A1=1 S=0
     - cf2c33ed
     - 0.28%
     - 189.5% (2.925, -1.95)
     - 0.46%
   * - mux2i_1 A1, A0=0 S=1
     - cf2c33ed
     - 0.26%
     - 188.9% (2.925, -1.95)
     - 0.40%
   * - mux2i_1 A1, A0=1 S=1
     - cf2c33ed
     - 0.26%
     - 190.3% (2.925, -1.95)
     - 0.40%
   * - mux2i_1 S negative_unate, A0=0 A1=1
     - cf2c33ed
     - 0.32%
     - 190.3% (3.9, -1.95)
     - 0.48%
   * - mux2i_1 S positive_unate, A0=1 A1=0 (kit last stage)
     - cf2c33ed
     - 0.24%
     - 190.1% (3.9, -1.95)
     - 0.48%
   * - einvp_2 A, TE=1
     - 0524a652
     - 0.44%
     - 143.6% (2.925, -1.95)
     - 1.30%

The medians lie between 0.24% and 1.03%. Every stage's worst lies at an output of -1.95 or 3.9 V, where a junction of the output is forward biased by a full VDD. There the project's current is 2.2 to 4.1 times the kit's, with the same sign. Between the rails the worst is 5.63% on buf_8 (vin 1.95 V, vout 0.39 V) and at most 2.98% on every other stage. The study's coupled nodes reach -0.72 V at the lowest, and the difference over the output span that the study reaches was not taken on its own.

Miller charge check
-------------------

The engine moves a stage's output charge by the stage table's Miller charge difference across an input step, and the coupled rows cannot tell the two Miller directions apart (a symmetric Miller table passed every coupled row in a prototype). ``check_miller_charge`` (``src/drive/miller_check.cpp``, ``templates/miller_charge.sp``) therefore holds that difference to a transient run of the stage's own bench, the one that the stage decks run. The output is held by a DC source at VDD/10, VDD/2 and 9 VDD/10, and at each voltage the input ramps from 0 to VDD and from VDD to 0 in 1 ns. The charge that the held source delivers into the output is integrated from the start of the ramp to 10 ns after its end. A ``dc`` sweep of the input over the swing in 2000 steps, at the same output voltage and in the same deck, gives the DC part, which is the mean DC current over the swing times the ramp plus the DC current at the final input times the 10 ns window. The remainder is the run's charge, and it is compared with minus ``miller_charge_step`` of the table at the same output voltage. An item's share is the difference divided by 5% of the run's charge, and the figure that the row ``miller_charge`` judges is the largest share. The largest time step is the ramp over 500, at reltol 1e-6 and chgtol 1e-16 C. At reltol 1e-7 no share of the stages below moved by more than 0.0007, and at 1e-5 by up to 0.008 (hd nand2_2 A at 9 VDD/10, ``MILLER_RELTOL`` on the code of commit ae3dc76). The deck tolerance study reruns 12 of the check's points at reltol 1e-7 and a largest step of 0.1 ps, and no run charge moved by more than 2.3e-9 of its bound. The run integral is printed to 7 significant digits, 1e-18 to 1e-17 C on those points (up to 0.022 of a point's bound), which limits what both the study and the check resolve (see Deck tolerance).

Both sweep ends, the input at the start and end of the ramp and the held output are compared with the point, and a missing measure, a point off its voltages or a run that ngspice stopped fails with the stage and point named. Each bench is paired with its table by cell, arc, kind and side state, never by net names, and a stage that is on one side only fails. The device model lines can be given in place of the setup's own (``header_options``), so that a bench can run the check on signoff's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. With the header that signoff wrote for tt_025C_1v80 (``MILLER_HEADER``), every run charge of the stages below came out equal in all six digits printed to the run on the project's own model lines. A probe bench run by ``signoff sim`` at tt_025C_1v80 showed that signoff's hd netlist, which ``parasitics = "c"`` makes from the kit's layout by Magic, names every net and instance of nand2_2, buf_8 and einvp_2 exactly as ``pinch kit`` does, and that its hdll netlist is the kit's schematic, as the project's plain flavour is. The kit's plain hd SPICE, which signoff also writes, ends internal names in ``#`` (``a_27_47#``) and numbers its instances otherwise, so the benches are always found on the netlist that they run.

A faster ramp leaves the stack node of hd nand2_2 B behind, since it charges from Y through the A device in subthreshold while B is barely on and for tens of ns after B falls. A slower ramp or a longer window makes the DC part large against the Miller charge, and its error then shows on the buffers. The ramp and window were chosen on the stages below, with the code of commit c935c92 (``MillerCheck.DISABLED_SampleStages`` with ``MILLER_RAMP`` and ``MILLER_SETTLE``).

.. list-table:: Worst share by ramp and window after the ramp
   :header-rows: 1

   * - ramp
     - window
     - hd nand2_2 B
     - hd einvp_2 A
     - every other stage
   * - 0.1 ns
     - 0.2 ns
     - 1.27
     - 0.65
     - 0.074
   * - 0.3 ns
     - 0.6 ns
     - 0.94
     - 0.20
     - 0.024
   * - 1 ns
     - 2 ns
     - 0.58
     - 0.057
     - 0.011
   * - 3 ns
     - 6 ns
     - 0.60
     - 0.029
     - 0.013
   * - 10 ns
     - 20 ns
     - 0.75
     - 0.017
     - 0.031
   * - 30 ns
     - 60 ns
     - 0.86
     - 0.048
     - 0.070
   * - 1 ns
     - 10 ns
     - 0.45
     - 0.058
     - 0.012
   * - 1 ns
     - 30 ns
     - 0.46
     - 0.055
     - 0.049
   * - 1 ns
     - 100 ns
     - 0.51
     - 0.104
     - 0.106

With the chosen 1 ns ramp and 10 ns window, every stage of hd nand2_2, buf_8 and einvp_2 A and of hdll buf_8 at tt_025C_1v80 on the default grid passes, with the figures below (commit c935c92, the tables written by ``write_stage_table`` and read back). The charge moved is 1.6 fC or more at every point. The seven decks (42 items, each with its DC sweep) took 10.4 s on two ngspice workers. Only hd nand2_2 B at 9 VDD/10 goes above 0.06 (0.452 with the input rising, 0.089 falling). There the run charge of the rising input moved from -4.82 to -4.92 and -5.03 fC at ramps of 0.1, 1 and 30 ns (windows of 0.2, 10 and 60 ns), against -4.81 fC in the table, and that of the falling input from 4.52 to 4.79 and 4.89 fC.

.. list-table:: Miller charge check at tt_025C_1v80, 1 ns ramp and 10 ns window
   :header-rows: 1

   * - stage
     - charge moved (fC)
     - worst share
     - at
   * - hd nand2_2 A, B=1
     - 2.16 to 2.77
     - 0.012
     - vout 1.62 V, vin rising
   * - hd nand2_2 B, A=1
     - 2.40 to 4.92
     - 0.452
     - vout 1.62 V, vin rising
   * - hd buf_8 first stage
     - 3.69 to 4.14
     - 0.011
     - vout 1.62 V, vin rising
   * - hd buf_8 last stage
     - 9.23 to 10.46
     - 0.011
     - vout 1.62 V, vin falling
   * - hd einvp_2 A, TE=1
     - 1.62 to 2.57
     - 0.058
     - vout 0.18 V, vin rising
   * - hdll buf_8 first stage
     - 3.24 to 3.89
     - 0.011
     - vout 1.62 V, vin rising
   * - hdll buf_8 last stage
     - 8.64 to 10.37
     - 0.009
     - vout 1.62 V, vin falling

The same check on every stage of the full model under ``models/`` (the tables of commit f6dcc08, 19 stages per library and corner, ``MILLER_TABLES`` with the code of commit 4087eb6) passes only at hdll tt_025C_1v80. Every other library and corner has a stage past the bound, and these stay listed as misses.

.. list-table:: Miller charge check on the full model, 1 ns ramp and 10 ns window
   :header-rows: 1

   * - library and corner
     - worst share
     - stage and point
     - other stages above 0.9
   * - hd tt_025C_1v80
     - 1.008
     - mux2i_1 S negative_unate at A0=0 A1=1, vout 0.18 V, vin rising
     - none
   * - hd ss_n40C_1v44
     - 3.65
     - mux2i_1 S negative_unate at A0=0 A1=1, vout 0.144 V, vin rising
     - o21ai_2 A1 (0.991) and A2 (0.973), nand2_2 B (0.957)
   * - hd ff_100C_1v95
     - 1.81
     - mux2i_1 S negative_unate at A0=0 A1=1, vout 0.195 V, vin falling
     - none
   * - hdll tt_025C_1v80
     - 0.361
     - mux2i_1 S negative_unate at A0=0 A1=1, vout 0.9 V, vin falling
     - none
   * - hdll ss_n40C_1v44
     - 1.03
     - nand2_2 B at A=1, vout 0.72 V, vin rising
     - mux2i_1 S negative_unate (0.968), mux2i_1 S positive_unate last stage (0.971), o21ai_2 A2 (0.957)
   * - hdll ff_100C_1v95
     - 1.36
     - mux2i_1 S negative_unate at A0=0 A1=1, vout 0.195 V, vin falling
     - none

On hd mux2i_1 S at A0=0 A1=1 and ss_n40C_1v44, the run charge with the input rising stayed 9% to 16% below the table at vout 0.144 and 0.72 V with ramps of 0.3, 1 and 3 ns and with a 1 ns ramp and a 40 ns window, so that miss does not follow from the choice of ramp. At tt_025C_1v80 its item at vout 0.18 V went from 1.008 to 0.026 with the 40 ns window, while the falling item at vout 1.62 V went from 0.212 to 0.735. The cause of these misses was not found.

The planted fault ``tests/faults/miller_directions_swapped.patch`` makes ``write_stage_table`` write ``miller_to_input`` where ``miller_to_output`` belongs and the reverse, with both charges integrated from the swapped planes, so the reader accepts the file. With the patch applied to a copy of commit c935c92 and the same run, every one of the 42 items failed, at shares from 3.46 (hd einvp_2 A) to 16.1 (hd nand2_2 B).

The ``MillerShare``, ``MillerRunCharge``, ``MillerMeasures`` and ``MillerCheck`` unit tests run on stand-ins (``tests/cases/miller_charge_standins.spice``) whose DC current into the output grows with the square of the input. A 2 fF capacitor from input to output gives a run charge within 0.1% of 2 fF times the swing and a share below 0.02 on its own table. Two stand-ins carry 2 fF of the input's swing to the output and 0.5 fF of the output's swing to the input, one each way round, through voltage copies. Each passes on its own table and fails on the swapped one, at shares of 15 and 60. The unit tests also hold a share just past 1 with the table above and below the run, the worst item in both orders, the DC part on both edges and the failures named above.

Resistance check
----------------

``resistance_items`` (``src/drive/resistance_check.cpp``) holds the driver figures of one cell in a written Liberty to fresh transistor runs, for the ``resistance`` row of the coupled bench. Each item sets a model value beside a fresh value, and its share is the difference over 5% of the fresh value, so an item fails above 1. The row's figure is the largest share over the items, the first one on a tie.

.. list-table:: Items of one cell
   :header-rows: 1

   * - item
     - model value
     - fresh value
   * - switching, each output edge of each combinational group
     - ``rise_resistance`` or ``fall_resistance`` of the timing group
     - R fitted to NLDM runs at the middle slew of the edge's transition table, on the geometric midpoint of each pair of neighbouring loads of its index
   * - holding, each level
     - ``steady_state_resistance_low`` or ``steady_state_resistance_high`` of the output pin
     - holding resistance of the weakest state, with every holding state of the Liberty's function run at 10% of VDD from the rail
   * - curve, each curve of the cell in the holding table, at each curve item voltage
     - the curve's current, linear between its points
     - the current of an operating point at that voltage

The switching runs are those of ``run_points``, the NLDM bench of ``pinch drive``, in the side state that the ``.summary`` beside the Liberty gives the group and edge, with the window sized by one run into the largest load of the fit. The middle slew is halfway between the first and last points of ``index_1``, as in the switching-resistance fit (see Switching resistance). The fresh R is that fit on the one row of runs. The fit takes at least two slew rows, so the row is entered twice, 1 fs apart, and its own fit is taken. The geometric midpoints are neither loads of the index nor the arithmetic midpoints that the table refinement runs.

The holding runs are those of the holding bench at a fine step of VDD/10 and a coarse step of VDD, 16 points a state. Between the rails they stand at the odd multiples of VDD/20 and at 10% and 90% of VDD. The curve item voltages are the odd multiples of VDD/20 between the rails that lie at least 10% of VDD from the held rail, so the current is far from zero. At 1.8 V these are nine points from 0.27 to 1.71 V on a curve held low and from 0.09 to 1.53 V on one held high. On a curve at the default stage steps each of them is the midpoint of two neighbouring points, and an item voltage that is a point of its curve fails.

The runs take the setup's netlist, so a bench can give signoff's, and the device models of the setup's process and model set. A switching item takes two ngspice runs (the window and the points), and a holding state takes one. A Liberty file that does not parse, a missing cell, pin, attribute, table or index and a number that does not parse fail with the cell, file and line named. A holding state with no curve in the table, a curve of the cell that is no holding state and a combinational group with no side state in the summary fail with the cell named, before any run.

.. list-table:: Resistance check unit tests
   :header-rows: 1

   * - test
     - case
     - result
   * - ``ResistanceShare``
     - model 5.05% and 4.95% above and below the fresh value, with positive and negative values
     - share above and below 1, and a fresh value of zero or not a number fails
   * - ``ResistanceItems``
     - shares 0.3 and 0.7 in both orders, a tie, no items
     - the larger, the first of a tie, and a failure
   * - ``LibertyDriver``
     - ``tests/cases/resistance_standin.lib`` and edited copies
     - values and units read, and every failure named above
   * - ``ResistanceCheck.SwitchStandInGivesItsResistors``
     - switch stand-in (1.5 kOhm up, 1 kOhm down) with its hand curves
     - fresh R 1498.1 Ohm rising and 994.1 Ohm falling, holding R 1000 and 1500 Ohm, every curve current within 0.1% of the hand value; with the edges and the levels swapped in the Liberty every switching and holding share is above 5
   * - ``ResistanceCheck.HdBuf8AtTt``
     - hd buf_8 at tt_025C_1v80 on its own Magic extraction against the committed Liberty, holding table and summary
     - 22 items with finite shares, 6 ngspice runs

``ResistanceCheck.DISABLED_HdCellsAtTt`` runs the six hd cells at tt_025C_1v80 on the netlists of ``make kit`` against the committed files, each cell in an empty cache on two workers, while other work ran on the machine. On the code of commit 02df562 it gave these figures.

.. list-table:: Resistance check of the hd cells at tt_025C_1v80
   :header-rows: 1

   * - cell
     - items
     - ngspice runs
     - time (s)
     - worst switching share
     - worst holding share
     - worst curve share
   * - clkbuf_4
     - 22
     - 6
     - 0.9
     - 0.033
     - 0.000
     - 0.125
   * - buf_8
     - 22
     - 6
     - 1.4
     - 0.227
     - 0.000
     - 0.128
   * - nand2_2
     - 42
     - 12
     - 2.1
     - 0.063
     - 0.000
     - 0.106
   * - o21ai_2
     - 80
     - 20
     - 3.9
     - 0.067
     - 0.000
     - 0.106
   * - mux2i_1
     - 82
     - 24
     - 5.4
     - 0.036
     - 0.000
     - 0.101
   * - einvp_2
     - 22
     - 6
     - 1.0
     - 0.066
     - 0.000
     - 0.100

The holding shares are zero to the printed digits because the fresh run at 10% of VDD is the same operating point as the committed one, on the same netlist and device models. The worst curve items lie where the current bends most between the curve's points: from 0.27 to 0.45 V held low on the buffers (shares 0.12 to 0.13) and at 1.53 V held high on the other cells. With buf_8's rise and fall resistances swapped in the Liberty, the same fresh values give switching shares of 12.0 and 30.7.

Pin capacitance
---------------

Input capacitance is the charge drawn from the input source while the input ramps, from the start of the ramp to its end, divided by the swing. The ramp is 100 ps (slew) with 5 fF on the output. Each edge is measured on its own, with the other inputs in the side state of the first table that the edge times: a combinational group's rise table for a positive_unate rising input or a negative_unate falling one, and a three-state group's rise table for the input edge that the group times. einvp_2's TE is therefore measured rising with A=0 (enable, Z rising) and falling with A=1 (disable, 0 to Z). The edges are written as ``rise_capacitance`` and ``fall_capacitance``, and their mean as ``capacitance``.

The window ends with the ramp because the charge that flows afterwards, while the output settles through the Miller capacitance, does not load the driver during its edge. A window that runs on until the cell settles measures the difference of stored charge between the two settled states, which is the same on both edges. Unit tests hold the bench to three stand-ins within 1% or less. A 10 fF capacitor with 5 fF behind 1 kOhm gives 14.85 fF, because the load lags the 167 ps ramp by 5 ps. Two Miller stand-ins carry 10 fF to ground and 5 fF to an inverted output, which one edge pulls over during the ramp and the other only after it. The first edge gives 20 fF and the second 13.75 fF, in both orders (``DriveCapacitance.MillerRiseAboveFall`` and ``MillerFallAboveRise``). A window that runs on until the lagging pull has acted would count 20 fF on both edges of each, and the unit tests fail with the window that ran 2 ns past the ramp before commit 1fa8cc5.

.. list-table:: Pin capacitance at tt_025C_1v80 (fF, rise / fall)
   :header-rows: 1

   * - pin
     - kit
     - window to 2 ns after the ramp (b86ad22)
     - ramp only
   * - hd einvp_2 A
     - 4.529 / 4.105
     - 4.826 / 4.826
     - 4.648 / 3.883
   * - hd nand2_2 B
     - 4.621 / 4.215
     - 4.698 / 4.638
     - 4.566 / 4.137
   * - hd buf_8 A
     - 7.337 / 6.676
     - 7.342 / 7.342
     - 7.080 / 6.255
   * - hdll einvp_2 A
     - 4.660 / 4.093
     - 4.512 / 4.512
     - 4.145 / 3.468
   * - hdll buf_8 A
     - 7.391 / 6.349
     - 6.769 / 6.766
     - 6.388 / 5.740

Over the 24 rise and fall values of the hd input pins, the ramp-only charge is 3.6% from the kit's tables on average, against 8.9% for the longer window (``make models``, runs 18ff0886 for einvp_2, 788fb8b6 for nand2_2 and 34330ee4 for buf_8). The hdll values are 15.1% from the kit on average, and below it on all 24, because the hdll netlist is the kit's CDL, which carries no junction or wiring capacitance (runs 18260d36 for einvp_2 and ab9efb68 for buf_8). That is a difference of the netlist and is not corrected.

Z of einvp_2 is measured the same way with the driver off and nothing else on Z, in both off states, and each edge writes the larger. The larger state is the worst load on a bus. A unit test charges hdll Z with A=0 and TE=0 from ground by a constant 36 uA, which crosses the swing in about the bench's ramp time, on a deck of its own, takes I t over VDD at the instant Z reaches VDD, and holds the written state to it within 5% (3.31 fF against 3.47 fF).

.. list-table:: Z with the driver off at tt_025C_1v80 (fF, rise / fall)
   :header-rows: 1

   * - netlist
     - A=0 TE=0
     - A=1 TE=0
     - written
     - kit
   * - hd extracted (run 18ff0886)
     - 4.458 / 4.074
     - 3.768 / 4.215
     - 4.458 / 4.215
     - 2.437
   * - hd kit SPICE, ``hd_plain`` (run 5c1cf0a5)
     - 3.034 / 2.814
     - 2.451 / 2.674
     - 3.034 / 2.814
     - 2.437
   * - hdll kit CDL (run 18260d36)
     - 3.309 / 3.119
     - 2.396 / 2.623
     - 3.309 / 3.119
     - 2.564

The kit gives Z a single ``capacitance``. On hdll, the state accounts for most of the difference: with A=1 the bench gives 2.51 fF on average against the kit's 2.56 fF. No netlist reproduces the hd kit's 2.437 fF. The kit's own SPICE comes closest with A=1 (2.56 fF on average), and the capacitance-only extraction that the hd Liberty is built from gives 3.8 to 4.5 fF.

Coupled-line study
------------------

``pinch study`` runs two parallel coupled lines at transistor level. Each line has a kit cell as its driver, a wire and a load at the far end equal to the mean ``capacitance`` of the same cell's first input pin at that corner, measured by the same bench and with each edge in the same side state as the Liberty's pin capacitance (see Pin capacitance). Victim and aggressor use the same cell and the same input slew, and both inputs cross their input threshold at the same instant.

A cell is run on every combinational timing group of its Liberty. einvp_2 is studied enabled, as aggressor and as holder: its A group carries TE=1 as its side state, its holding states are those in which Z is on, and its enable and disable groups are not run on a wire. The switching input of each line is the group's input, with the other inputs in the side state that ``pinch drive`` characterised for the line's output edge, read from the ``.summary`` beside the committed Liberty (for ``--hd-flavour hd_plain``, the one that ``make models`` writes under ``build/models/hd_plain/``). That state is the slowest for timing, which for noise is the weakest pull, so in the glitch modes the aggressor switches in every side state that gives the group its sense, one point each, within each holding state of the victim: o21ai_2's B1 at A1=0 A2=1, A1=1 A2=0 and A1=1 A2=1, and mux2i_1's A0 and A1 in two states each (``mode_lines``, unit test ``Modes.GlitchAggressorSwitchesInEverySideStateOfItsGroup``). A held line sets every input to its holding state. The results carry the group (``arc`` and ``sense``) and the victim's state, its holding state when it is held and its side state when it switches, and the delay uncertainty is taken within each group. A quiet point's state also names the aggressor's level and holding state after a semicolon (``A2=0 B1=1; aggressor high A1=0 A2=0 B1=1``), and a glitch point's the aggressor's side state (``A1=0 A2=0 B1=1; aggressor switching A1=1 A2=1``) where its group has side inputs.

The four wire cases are read from the Simulation Configuration table of the paper's text (Noise and Delay Uncertainty Studies for Coupled RC Interconnects), kept in ``tests/fixtures/`` as it was received. The text runs some rows together (case 2's last value carries case 3's number), and the parser splits a glued number off only where that places every row and value. Each case is swept over the Cc/Cgnd ratios 0.25, 0.55, 1.00, 1.82 and 4.00, keeping Rint and Cgnd + Ccoup, and over the input slews 0, 100, 200 and 400 ps, each the full duration of a straight ramp (0 ps is a 1 fs ramp).

A wire takes one of three forms. The distributed form has N pi segments (20 by default), the L form puts all capacitance at the far end, and the pi form half of it at each end. Linear drivers (a ramp behind a resistor) use the same decks. The hd cells run their extracted netlists unless ``--hd-flavour hd_plain`` asks for the kit SPICE.

A pair deck holds up to 40 points of one circuit (form, segment count, drivers and victim kind), and its circuit lines carry the first point's values. Each point, the first included, sets all of its values with ngspice ``alter`` on the devices before its transient run. These are the segment resistors and capacitors, the coupling capacitors, the two loads, the linear driver resistors, the side-input sources and both input ramps (``alter @vvictim_in[pwl] = [ ... ]``). The values are computed in the program and written with 17 significant digits, so ngspice reads back the program's own numbers. No ``reset`` is needed, so the device models are loaded once a deck rather than once a point.

.. list-table:: Modes
   :header-rows: 1

   * - mode
     - victim wire
     - aggressor wire
   * - glitch_low
     - held low, in every holding state
     - rises, in every side state of the group
   * - glitch_high
     - held high, in every holding state
     - falls, in every side state of the group
   * - quiet
     - rises or falls
     - held in its weakest holding state
   * - same
     - rises or falls
     - moves the same way
   * - opposite
     - rises or falls
     - moves the other way

The quiet aggressor is held in the cell's weakest holding state. Over the holding states of both levels, it is the one with the largest holding resistance among the ``holding`` rows of the driver table beside the summary, and on a tie the first in the order of the holding states. hd o21ai_2 at tt_025C_1v80 is held high with A1=0 A2=0 B1=1, at 4.59 kOhm against 1.17 to 2.34 kOhm for its other states (run a62fc4c8). A weak holder lets the quiet line follow the victim's edge further through the coupling capacitance, and the victim's delay is then shorter. A neighbour in a design can sit in any of its holding states, so the quiet delay is taken on the weakest, where a strong holder would understate the opposite mode's increase over it. A driver table that is missing, that has no figure of a holding state or of the cell, or that names a state the function does not give stops ``pinch study`` with the cell and the table named.

``--pairings mixed`` runs each cell beside its twin of the other library, in both roles: the hd cell as victim (or holder) beside the hdll cell as aggressor, and the reverse, with ``--pairings same`` (the default) the cell beside itself, and both together with ``same,mixed``. Mixed pairs need both libraries in ``--libraries``. The victim's arc meets the twin's group of the same pin and sense, and the twin switches in its own side state, is held in its own weakest holding state in the quiet mode and is loaded by its own receiver. The point takes the victim's header for its thresholds (every input and output threshold of both kits' headers is 50% at each of the three corners). Each row names the victim's library in ``library`` and the aggressor's in ``aggressor_library``, so a cell's two roles stand on their own rows, and the uncertainty table is grouped by both. The engine and the summary model take the twin's own stages, holding curves and Liberty. On hd and hdll buf_8 and nand2_2 at tt_025C_1v80, case 1, ratio 1.82 and a 100 ps slew, every mode, in both pairings beside the same-cell pairs (112 points), the engine's worst error was 0.042 of the bound (code of commit 9c2c03a with the mixed pairs).

Input edges and holding states come from the cell's function in the catalogue. A point is one transient run of one pair deck, and fixes the library, corner, cell, timing group, wire case, form and segment count, Cc/Cgnd ratio, input slew, mode and victim edge (or, in a glitch mode, the victim's holding state). Its figures are defined as follows.

.. list-table:: Figures of a point
   :header-rows: 1

   * - figure
     - definition
   * - peak noise (``peak_vdd``)
     - the sample of the victim's far end furthest from its held rail, over the whole run, divided by VDD and signed: positive toward the other rail, negative past the held rail (below ground when held low)
   * - victim delay (``delay_ps``)
     - from the victim driver input's first crossing of the library's input threshold to the far end's last crossing of the output threshold on the victim's edge, so a far end that crosses back and again is timed at its final crossing
   * - cell and wire delay
     - the same delay split at the driver's output pin, whose last crossing is taken the same way
   * - far-end slew (``far_slew_ps``)
     - between the last crossings of the library's lower and upper slew thresholds at the far end

A run starts its ramps 20 ps in and stops the ramp plus ten time constants after the input threshold crossing, where the time constant is the slower line's driver resistance plus wire resistance times its ground, twice its coupling and its load capacitance. The largest time step is the ramp plus that time constant over 400, and no less than 10 fs. On the 3.7 ns wire of the segment test, 1/400 keeps the peak within 0.01% of a run at 0.5 ps. The driver resistance is the largest switching resistance of the cell in the driver table beside the committed Liberty.

The netlists are those of ``pinch drive``. The hdll cells run the kit's CDL converted for ngspice, which drops only the layout-only instance parameters (``topography``, ``area`` and ``perim``) and keeps every other one, among them ``sa``, ``sb``, ``sd`` and ``mult``, which set the devices' stress and multiplicity in the kit's models. Worst and best delay are found by comparison over the quiet, same and opposite modes, and the delay uncertainty is their difference. ``pinch study`` writes every point to ``build/study/*.csv`` and the uncertainties to ``*.uncertainty.csv``. A run whose ``--modes`` lack any of quiet, same and opposite writes its points but no uncertainty table, removes one that an earlier run left at that path, and prints a line saying that the uncertainty is left out.

``pinch study --export FILE`` writes every deck that is not cached into ``build/export/KEY/`` and one shell line for each into FILE, which GNU Parallel can run. A later ``pinch study`` takes up each finished run's output into the cache in place of starting ngspice. ``--cached-only`` makes any deck that is not cached fail.

The change from ``alterparam`` and ``reset`` (commit 2f3010c) to ``alter`` (commit 3129303) left the study sample byte for byte equal (``make study-sample``, 640 points). Both CSV files and ngspice's ``echo`` of each measure keep 6 significant digits, so a change of one unit in the sixth digit would have shown. Each 40-point deck of hd buf_8 on case 1 at tt_025C_1v80 was run with ``ngspice -b`` pinned to one core, 5 runs of each version in turn on an otherwise idle machine. The glitch deck took 25.33 s before and 25.10 s after (median of the run-by-run ratios 0.956), and the quiet deck 26.49 s and 24.94 s (0.965). The same decks with their transient runs left out, 10 runs of each version in turn while other runs shared the machine, took 2.44 s and 0.64 s (glitch) and 1.93 s and 0.46 s (quiet), so the set-up of a point fell from 41 to 54 ms to 4 to 9 ms, and a deck takes 1.01 to 1.02 times its transient time against 1.07 to 1.09 before. The 16 decks of the study sample, exported by ``pinch study --export`` from both commits and run two at a time on two cores, took 130.0 s and 130.2 s before and 119.2 s and 115.3 s after, in two rounds.

Linear evaluators
-----------------

The evaluators solve a coupled pair whose drivers are linear: each line is a source behind a resistance, ramping when the line switches and at a level when it is held, with the wire in the L, pi or distributed form and a capacitor load at each far end. ``pair_network`` builds the network with the node names of the pair decks (``victim_0`` at the driver to ``victim_N`` at the far end), so a node of the equations is the node of the same name in ngspice. The L form has no near-end node, because no capacitance sits there, and its driver and wire resistances are one resistor. A wire value that is zero, negative or not a number stops the evaluation with the part named, as does a node with no capacitance or with no resistive path to a source. A load of zero is no load.

The modal evaluator writes the network as C dv/dt + G v = B u(t), with u the source voltages. Eigen's ``GeneralizedSelfAdjointEigenSolver`` separates G x = λ C x into C-orthonormal modes, and each mode's response to each ramp is summed in closed form. Every node starts at the DC solution of the sources' first levels. A mode of rate λ driven by a unit ramp of duration T that starts at time 0 responds as follows.

.. list-table:: Mode response to a unit ramp
   :header-rows: 1

   * - time
     - response
   * - during the ramp
     - (λt − 1 + e\ :sup:`−λt`) / (λ²T)
   * - after the ramp
     - 1/λ − e\ :sup:`−λ(t−T)` (1 − e\ :sup:`−λT`) / (λ²T)
   * - step (T = 0)
     - (1 − e\ :sup:`−λt`) / λ

Each response is the ramp's own share, the fraction of the ramp gone over λ, less the mode's lag behind it. The sum over the modes of their shares is the node's DC share of the ramp, which the evaluator takes from the same direct solve as the starting levels, so only the lags are summed over the modes. Summed mode by mode, the shares carry the eigensolver's error, and on a held victim (a DC share of zero) that error is a slope of about 1e-3 V/s on a 20-segment pair under a 383 ps ramp, more than the true slope of a glitch that has levelled off.

A slew of 0 ps is a step in the equations and a 1 fs ramp in the decks. Peak and crossing times are roots found by Boost.Math ``toms748_solve`` to 40 bits of the time, in at most 100 iterations. The bracket comes from samples of the waveform on an even grid of 4000 intervals from the first ramp's start to the deck's stop time, merged with a geometric grid of 4000 points that begins at a twentieth of the fastest time constant (or of the ramp, when that is shorter). tpeak is the change of sign of dv/dt beside the sample furthest from the held rail, and the victim's delay ends at the last crossing of the output threshold in the victim's direction, as the deck's ``LAST`` measure takes it.

A glitch that levels off during a slow ramp peaks at the ramp's end, and the search treats the inputs' breakpoints (each ramp's start and end) apart. On the pi pair of 298.76 ohm, 9.994 fF and 2.884 fF behind 225.15 ohm (victim) and 305.01 ohm (aggressor), with loads of 14.07 fF (victim) and 10.13 fF (aggressor), a 382.89 ps ramp carries the glitch to 0.002821 of VDD long before the ramp ends. Its slowest time constant is 12.3 ps, so the slope at the ramp's end is 7e-5 V/s, and the zero of dv/dt lies 6e-24 s after the end. The samples of the plateau differed only by the roundoff of the modal sum (1e-15 V), so the greatest of them fell 0.6 ps before the ramp's end with the slope pointing away from the rail on both sides, and in both glitch modes the search stopped with ``no root is bracketed between 4.02e-10 and 4.03e-10 s``. At 20 segments the error of the summed DC share also set the slope's sign. In a reduced solution (``ModalSolution`` with kept modes, and the pi form) the slope jumps at the ramp's end, because the dropped modes stop following the ramp at once, so the peak can be the breakpoint itself with no zero of dv/dt at all.

The search therefore samples every breakpoint inside the window together with the next double after it. The evaluator's slope at a breakpoint is the slope just before it, so the pair of samples reads the slope on both sides. When the slope beside the greatest sample still points away from the rail, the search follows it to its change of sign, which must then lie at a breakpoint or in a sample interval that begins or ends at one. A change between a breakpoint and the next double is a jump, and the breakpoint is the peak. Otherwise the zero is found by the root finder as before. A change of sign that is neither beside the greatest sample nor at a breakpoint, a greatest sample or a change of sign at either end of the window, a root that no two samples bracket and a root finder that reaches its iteration limit each stop the evaluation with the point named.

On the pair above, the exact pi solution now peaks at the ramp's end in both glitch modes and agrees with the four nodal equations stepped by the trapezoidal rule at 0.01 ps to 1e-4 of the peak (it agrees to 4e-13 held low and 8e-11 held high), and a 20 ps ramp on the same pair peaks 3.5 ps after the ramp's end at the zero of the slope (``PiForm.GlitchLevelledOffAtTheRampEndAgainstASecondSimulation`` and ``PiForm.GlitchWellAfterAFastRampAgainstASecondSimulation``). At 20 segments the modal evaluator gives 0.0028210 of VDD, where ngspice 45 gives 0.002821033 held low and 0.002822222 held high on the pair decks at ``reltol=1e-6`` (``PiForm.GlitchLevelledOffAtTwentySegmentsMatchesNgspice``, 1% bound). The search's own cases are in the ``Roots`` unit tests: a levelled glitch with sample noise, a slope that jumps at a corner between samples, a peak well inside a ramp, and the failures.

The charge-sharing peak noise is the paper's (Noise and Delay Uncertainty Studies for Coupled RC Interconnects, section Noise Analysis For Charge Sharing Model). Without resistance, a step of Vs on the aggressor divides between the coupling capacitance and the victim's capacitance to ground, so Vpeak = Vs Cc1 / (Cc1 + C'1 + CL2). The formula in the text shows C'1 alone, and the load CL2 is added because the model's figure places it on the victim's node. It bounds the L model's peak from above, and the L model reaches it when the victim's holder opens.

The L model is the paper's Lumped L Model. The aggressor's source Vs1 drives node B through Rd1 and R1, with C1 and CL1 to ground, the victim's source Vs2 drives node C through Rd2 and R'1, with C'1 and CL2, and Cc1 joins B and C. The nodal equations at B and C give

   VC(s) = [(1 + b1 s) Vs2 + a2 s Vs1] / (M2 s² + M1 s + 1)

   VB(s) = [(1 + a1 s) Vs1 + b2 s Vs2] / (M2 s² + M1 s + 1)

.. list-table:: Symbols of the L model
   :header-rows: 1

   * - symbol
     - value
   * - M1
     - (Rd1 + R1)(C1 + CL1 + Cc1) + (Rd2 + R'1)(C'1 + CL2 + Cc1)
   * - M2
     - (Rd1 + R1)(Rd2 + R'1)[(C1 + CL1)(C'1 + CL2 + Cc1) + Cc1 (C'1 + CL2)]
   * - a1, a2
     - (Rd2 + R'1)(C'1 + CL2 + Cc1), (Rd2 + R'1) Cc1
   * - b1, b2
     - (Rd1 + R1)(C1 + CL1 + Cc1), (Rd1 + R1) Cc1
   * - s1, s2
     - the roots of M2 s² + M1 s + 1, s1 the slower

The discriminant M1² − 4 M2 is a square plus 4 (Rd1 + R1)(Rd2 + R'1) Cc1², so the poles are real and distinct whenever Cc1 is above zero. For a ramp of v0 over Ts on Vs1 with the victim quiet, the victim's far end follows

   vc(t) = v0 a2 / (M2 Ts) [1/(s1 s2) + e\ :sup:`s1 t` / (s1 (s1 − s2)) + e\ :sup:`s2 t` / (s2 (s2 − s1))]

during the ramp, and the same expression at t less its value at t − Ts after it. The glitch rises through the whole ramp, and the zero of its slope after the ramp is

   tpeak = ln[(1 − e\ :sup:`−s2 Ts`) / (1 − e\ :sup:`−s1 Ts`)] / (s1 − s2)

which for a step becomes ln(s2/s1) / (s1 − s2). The peak noise is vc(tpeak). Written this way, tpeak loses its precision on a ramp many time constants long: on the L form of the pair above it rounds to below Ts at 5 ns, and at 20 ns the exponentials overflow. The evaluator takes it as

   tpeak = Ts + [ln(1 − e\ :sup:`s2 Ts`) − ln(1 − e\ :sup:`s1 Ts`)] / (s1 − s2)

which is never below Ts, and which is the ramp's end to the last bit once the glitch has levelled off (``LModel.SlowRampPeaksAtTheRampEnd``, where the modal evaluator finds the same peak at 5 ns to 1e-9). The victim's own source enters through 1 + b1 s in the same way, so the L model also gives the victim's delay in each mode. On an L pair whose values all differ, the modal evaluator agrees with the L model's waveforms to 1 nV and finds the same tpeak by root finding to 1e-9 (unit tests ``Modal.MatchesTheLModelOnAnUnevenPair`` and ``Modal.RootFoundPeakMatchesTheClosedFormTpeak``).

The victim's delay runs from its input's threshold crossing to the far end's last output-threshold crossing, with the aggressor quiet (held at the rail that the victim leaves), switching the same way and switching the opposite way, on the same slew and threshold instant. Worst and best delay are found by comparing the three delays, and the delay uncertainty is worst minus best. The exact pi solution is the modal evaluator on the pi network.

Vittal's step form is the L model's peak for a step, which the paper sets beside its own in section Peak Noise Results (column L[Vittal]). With r = s2/s1 the peak time ln(s2/s1)/(s1 − s2) gives e\ :sup:`s1 tpeak` = r\ :sup:`1/(1−r)` and e\ :sup:`s2 tpeak` = r\ :sup:`r/(1−r)`, so

   Vpeak = v0 a2 (r\ :sup:`1/(1−r)` − r\ :sup:`r/(1−r)`) / (M2 (s1 − s2))

in closed form (``vittal_step_peak``, held to the L model's glitch at its tpeak to 1e-12 in ``VittalStep.ClosedFormIsTheLModelPeak``). The paper's KS column (Kawaguchi and Sakurai) prints the same figures, as its section Previous Work on Signal Integrity says that their step-input expressions are Vittal's.

Pi model
--------

The pi model is the paper's (sections Peak Noise For Pi Model, Delay Uncertainty and Delay Function). Its figure names the aggressor's near node A and far node B, and the victim's near node D and far node C. Each line's ground capacitance is split into halves at its two ends (C2 and C1 on the aggressor, C'2 and C'1 on the victim), the loads CL1 and CL2 sit at B and C, and the coupling is split into Cc2 between A and D and Cc1 between B and C. Vs1 drives A through Rd1 and Vs2 drives D through Rd2, and R1 and R'1 join the ends of each line. The text's equations did not survive extraction, so the forms below are derived again from the circuit and from what the sections state: a voltage function at node C with two natural frequencies s1 and s2 and their coefficients, tpeak from the zero of its slope, and a delay function.

The nodal equations at A, B, D and C are Y(s) V = J, with Y(s) = G + sC.

.. list-table:: Nodal admittance of the pi model
   :header-rows: 1

   * - node
     - own admittance
     - to the other nodes
     - source term
   * - A
     - 1/Rd1 + 1/R1 + s (C2 + Cc2)
     - −1/R1 to B, −s Cc2 to D
     - Vs1/Rd1
   * - B
     - 1/R1 + s (C1 + CL1 + Cc1)
     - −1/R1 to A, −s Cc1 to C
     - 0
   * - D
     - 1/Rd2 + 1/R'1 + s (C'2 + Cc2)
     - −1/R'1 to C, −s Cc2 to A
     - Vs2/Rd2
   * - C
     - 1/R'1 + s (C'1 + CL2 + Cc1)
     - −1/R'1 to D, −s Cc1 to B
     - 0

By Cramer's rule VC(s) = [Nv(s) Vs2 + Na(s) Vs1] / D(s), with D(s) = det Y(s) / det Y(0), Na(s) the cofactor of A and C over Rd1 det Y(0), and Nv(s) the cofactor of D and C over Rd2 det Y(0). ``PiModel`` expands these determinants as polynomials in s, exactly, so D is a quartic with D(0) = 1. Its four roots are the network's natural frequencies. They are real and negative, as in any RC network, and they are found as the eigenvalues of the quartic's companion matrix in s scaled by the sum of the time constants, then polished by Newton steps on D itself. A root that is not real, not negative or equal to another stops the model with the point named.

For a unit step on a source with numerator N, the far end is dc + Σ k\ :sub:`i` e\ :sup:`si t`, with dc = N(0) and k\ :sub:`i` = N(s\ :sub:`i`) / (s\ :sub:`i` D'(s\ :sub:`i`)). The two-pole form keeps two of the four terms, and the other two settle at once. For a ramp of duration Ts it gives the text's voltage function at node C,

   vc(t) = [k0 + k1 t + k2 e\ :sup:`s1 t` + k3 e\ :sup:`s2 t`] / Ts during the ramp

   vc(t) = k1 + [k2 e\ :sup:`s1 t` (1 − e\ :sup:`−s1 Ts`) + k3 e\ :sup:`s2 t` (1 − e\ :sup:`−s2 Ts`)] / Ts after it

with k1 the summed dc of the switching sources weighted by their swings, k2 and k3 their summed step coefficients over s1 and s2, and k0 = −(k2 + k3), so that vc starts at the sources' first levels. With the victim quiet, the zero of the slope after the ramp is

   tpeak = ln[−k\ :sub:`a2` (1 − e\ :sup:`−s2 Ts`) / (k\ :sub:`a1` (1 − e\ :sup:`−s1 Ts`))] / (s1 − s2)

and for a step ln[−k\ :sub:`a2` s2 / (k\ :sub:`a1` s1)] / (s1 − s2), where k\ :sub:`a1` and k\ :sub:`a2` are the aggressor's step coefficients. The peak noise is vc(tpeak), and tpeak after a ramp is computed in the L model's form, with ln(−k\ :sub:`a2` / k\ :sub:`a1`) added. When the two coefficients share a sign, the form gives no peak and says so.

The zero of the slope after the ramp can fall within the ramp. The two-pole form's slope jumps at the ramp's end, because the dropped frequencies follow the ramp at once and stop with it, by the dropped step coefficients times the ramp's rate (−2.9e7 V/s on the pair of the Linear evaluators section, whose zero falls 0.74 ps within its 382.89 ps ramp). The glitch then rises to the ramp's end and falls from it, so tpeak is Ts when the slope just before Ts points away from the rail and the slope just after it points toward the rail, and otherwise the form gives no peak. On that pair the form's peak at the ramp's end is 0.002860 of VDD against the exact 0.002821, and the modal reduction to the same two modes finds the same breakpoint by the peak search, to 5e-16 V (``PiForm.TwoPoleGlitchPeaksAtTheRampEnd``). The ramp at which the zero reaches the ramp's end is found from the form's coefficients by bisection, and 1% shorter the peak follows the ramp while 1% longer it is the ramp's end (``PiForm.TwoPolePeakTimeJustEitherSideOfTheRampEnd``).

The sections do not legibly say which two frequencies are kept. The form keeps the two that carry the most of the far end's first moment, the magnitude of k\ :sub:`i`/s\ :sub:`i` summed over the switching sources with their swings, so that the Elmore delay of the response is kept. The slowest two are not always those: a symmetric pair switching the same way excites only its even modes, so its slowest mode, an odd one, carries none of the response (``PiForm.SymmetricPairAgainstAHandCalculation``). On the 6400 L and pi points of the linear check, in ``pinch report --paper`` runs of commit ccdd96a and of the same commit built with the two slowest kept, the first-moment choice gave 97.0% of peaks and 95.2% of delays within 15% of ngspice on the pi network (24 and 8 points without a figure), and the two slowest gave 95.0% and 93.2% (40 and 24 without).

The delay function is the last time at which this voltage function crosses the output threshold, with the victim and aggressor ramps of the mode. A sum of a ramp and two exponentials has no inverse in closed form, and the text's closed form cannot be read, so the crossing is found by the same bracketed root finding as the modal evaluator's. For a step the search starts just after the inputs switch, and when the kept terms are past the threshold there already (the dropped frequencies settle at once) the form gives no delay and says so. Best, worst and uncertainty are taken over the three modes as for the other evaluators.

The modal evaluator gives the same reduction of the same network. ``ModalSolution`` takes a set of kept modes, and every other mode keeps its DC share and follows its inputs at once: a ramp's share gone over the mode's rate, in place of the mode's own response. Its rates are −s\ :sub:`i` and its kept modes are those of the pi form. On a pi pair whose values all differ, at a step and at 150 ps, the two routes agree on the far end's value to 1e-6 of VDD and on its slope to 1e-6 of VDD per 100 ps at every tested time, on the glitch, the quiet-aggressor and the opposite-aggressor responses, and the four natural frequencies agree with the rates to 1e-9 (``PiForm.TwoPoleReductionMatchesTheModalReduction``). On a symmetric pair of two 1 kOhm ladders with 100 fF at each node and 50 fF of coupling at each end, the hand answer splits into even and odd modes of 100 and 200 ps, each with roots (3 ± √5)/2 of its time constant. The form reproduces the four frequencies, the step coefficients b/(2(b − a)) and a/(2(b − a)), tpeak = 200 ps ln 2 / a and the peak of 0.5854 (1/2 − 1/4) of the step, and the victim's 50% crossing from the quadratic in e\ :sup:`s1 t` (``PiForm.SymmetricPairAgainstAHandCalculation``).

The pi form is compared with ngspice in ``reports/paper_tables.md`` and is never gated. The 1% linear check holds the exact L and pi solutions and the line of 20 segments.

Linear check
------------

``pinch bench linear`` is signoff's bench ``linear``, defined in ``signoff/hd.toml`` and ``signoff/hdll.toml`` with ``no_corners`` and judged by the row ``linear_check`` of ``signoff/linear.limits.toml``. It renders the points as pair decks from ``templates/pair.sp`` with linear drivers, runs them through the runner, and evaluates each point with the L model (L form) or the modal evaluator (pi form and the line of 20 segments). A held victim's figure is its peak noise and a switching victim's is its delay, each defined as in the study. A configuration's third figure is its delay uncertainty, taken from its quiet, same and opposite points: worst minus best of the evaluator's three delays, and of ngspice's three, each picked by comparison (``delay_uncertainty``). The uncertainty is held by its own value, not by the bounds of its two delays.

.. list-table:: Figures of the linear check
   :header-rows: 1

   * - figure
     - of
     - share
   * - peak noise
     - a held victim's point
     - \|model − ngspice\| / (1% of ngspice)
   * - victim delay
     - a switching victim's point
     - \|model − ngspice\| / (1% of ngspice)
   * - delay uncertainty
     - a configuration: form, case, ratio, slew, resistance pair and victim edge
     - \|model − ngspice\| / (1% of the ngspice uncertainty)

The bench prints the worst share of each form and figure with the point or configuration that set it, and the greatest of all as ``worst_share``. Every point and every configuration goes to ``build/bench/linear.csv``, an uncertainty row with the worst and best mode of each side.

.. list-table:: Points of the linear check
   :header-rows: 1

   * - axis
     - values
   * - wire case
     - 1 to 4, from the paper's fixture
   * - Cc/Cgnd
     - 0.25, 0.55, 1.00, 1.82, 4.00
   * - input slew
     - 0, 100, 200, 400 ps, on both lines
   * - form
     - L, pi, and the line of 20 pi segments (``distributed``)
   * - victim and aggressor resistance
     - least and least, least and greatest, greatest and least, greatest and greatest, middle and middle
   * - kind
     - glitch_low, glitch_high, and quiet, same and opposite on a rising and on a falling victim
   * - loads
     - the least input pin capacitance on the victim, the greatest on the aggressor

The least and greatest resistance are taken over every ``rise_resistance``, ``fall_resistance`` and ``steady_state_resistance`` of the Liberty files in ``liberty/``, the middle is their geometric mean, and the loads come from every input pin's ``capacitance``. In the bench runs of commits 9fbebbc and 8506d2e and of the code of commit 80a11a3 on the committed Liberty these are 193.4 ohm and 38.91 kOhm, and 1.578 fF and 7.222 fF. VDD and the thresholds are those of the shipped hd header at tt_025C_1v80. The grid gives 9600 points in 192 decks, and 2400 configurations of a delay uncertainty.

The bench's decks run ngspice with ``reltol=1e-9``, where the study keeps ``1e-4``. In a run of the bench with its decks at 1e-4 (the code of commit 9fbebbc before the tolerance was set), the worst point was 1.48 of the bound, a victim behind 38.9 kOhm beside a 193 ohm aggressor at ratio 1.00, step input, same mode. The coupling carries the victim's far end to 0.48 of VDD, and its own driver takes it across the threshold slowly from there, so a small error in voltage is a large one in time. The deck of the L-form point on case 1 (``linear_L_case1_ratio2_slew0_victim2_aggressor0_same_rise``), rendered by the bench and run with ``ngspice -b`` at each setting, gave 165.70 ps at 1e-4, 167.74 ps at 1e-6 (both at the study's largest time step, 26 ps there) and 167.86 ps at 1e-7 with 0.1 ps steps, and the L model gives 167.86 ps.

The delay uncertainty needs more. A 193.4 ohm victim beside a 38.91 kOhm aggressor has an uncertainty of 0.09 to 2.0 ps, so 1% of it is 1 to 20 fs. At ``reltol=1e-6`` (the bench run of commit 8506d2e) 10 of the 2400 configurations missed, every one of them such a pair, by up to 1.946 of the bound (pi on case 1 at ratio 0.25, a step, 0.1100 ps in ngspice against 0.10786 ps). The evaluators give the same uncertainty on a rising and a falling victim, and ngspice's two differed by up to 2.1% of the uncertainty, so the error was ngspice's. Copies of three of these decks with only the ``tran`` line's largest step cut to 0.01 ps moved onto the evaluators' figures (0.1079 ps on that pi configuration). A smaller step on every deck costs a long window, because the weak aggressor sets it, so the tolerance was tightened instead. On the 3840 points of the two uneven resistance pairs, run with the code of commit 85549cf at each setting, the worst uncertainty share was 1.964 at 1e-6 with the largest step at a 2000th of the window's time scale, 0.922 at 1e-7 with it at a 400th or a 1000th, and 0.162 at 1e-8 with a 400th, which also ran fastest (30 s on seven workers, against 33 s at 1e-7 and 100 s at 1e-6 with a 2000th). The deck tolerance study then found a configuration of the check whose ngspice uncertainty moved 0.121 of its bound from 1e-8 to its tight rerun (see Deck tolerance), and the decks went to 1e-9.

.. list-table:: Linear check, run on the code of commit 80a11a3
   :header-rows: 1

   * - form and figure
     - points
     - worst share
     - point
     - median share
   * - L, peak noise
     - 800
     - 0.0008
     - case 1, ratio 0.25, 400 ps, 193.4 ohm holder, 38.91 kOhm aggressor, glitch_high
     - 0.0002
   * - L, delay
     - 2400
     - 0.0009
     - case 4, ratio 1.00, step, 38.91 kOhm victim, 193.4 ohm aggressor, same, rising
     - 0.0001
   * - L, delay uncertainty
     - 800
     - 0.027
     - case 1, ratio 0.25, 100 ps, 193.4 ohm victim, 38.91 kOhm aggressor, rising
     - 0.0001
   * - pi, peak noise
     - 800
     - 0.0010
     - case 1, ratio 0.25, 100 ps, 193.4 ohm holder, 38.91 kOhm aggressor, glitch_high
     - 0.0001
   * - pi, delay
     - 2400
     - 0.0007
     - case 4, ratio 1.00, step, 38.91 kOhm victim, 193.4 ohm aggressor, same, rising
     - 0.0001
   * - pi, delay uncertainty
     - 800
     - 0.049
     - case 4, ratio 0.25, 100 ps, 193.4 ohm victim, 38.91 kOhm aggressor, rising
     - 0.0001
   * - 20 segments, peak noise
     - 800
     - 0.0062
     - case 1, ratio 0.25, step, 193.4 ohm holder, 38.91 kOhm aggressor, glitch_high
     - 0.0002
   * - 20 segments, delay
     - 2400
     - 0.0026
     - case 4, ratio 4.00, 400 ps, 38.91 kOhm victim, 193.4 ohm aggressor, same, rising
     - 0.0001
   * - 20 segments, delay uncertainty
     - 800
     - 0.075
     - case 1, ratio 0.25, 100 ps, 193.4 ohm victim, 38.91 kOhm aggressor, falling
     - 0.0002

Its ``worst_share`` is 0.075, against 0.162 at 1e-8 in the run of commit a5ebc94. The peak noise shares fell from 0.18 (L and pi) and 0.27 (the line) in the run of commit 8506d2e to 0.006 or less, because the glitch now reaches the bench at every digit of its departure from the rail (see Simulation runner). From an empty cache, the bench took 100 s on six workers, beside the two of the tolerance run (503 s of processor time).

Signoff starts the command once for each of the three corners, at the same time, although no corner bears on it, and notes the bench as one that simulates no corner. The bench holds a lock on ``build/locks/linear_bench.lock`` while it runs, so the three runs follow one another and the second and third find every deck in the cache.

Current-source engine
---------------------

The engine (``src/couple/engine.cpp``) integrates both lines of a coupled pair with their drivers' stages. Its network is the pair's wires and loads as the pair decks build them, with each line's driver pin as node 0, so the L form keeps a pin node ahead of its single resistor. A switching line is driven by its arc's stages from the stage table: the last stage from its input to the pin and, for the buffers and mux2i_1's S, a first stage from the input pin to the inner node. The inner node is an unknown of its own, carrying the first stage's output charge and the last stage's input charge. The input pin follows the same ramp as in the pair decks, and both inputs cross their threshold at the same instant. A held line is its output's holding curve in the point's holding state, with the charge taken as the integral of the curve's capacitance, which is exact for a capacitance linear between points. The stage and holding tables hold the current into the cell's pin, which is the current out of the node.

Every node's charge slope at the new time point is the variable-step second-order gear formula, the method that the pair decks give ngspice, and the first step after each corner of an input ramp is backward Euler. A stage's terminal charges are read from the same terminal charge planes that playback builds (see Stage playback), so the charge that a step input moves across a whole row of the table is the difference of the table across the step. All planes are bilinear between points, and a lookup outside a table fails naming the point, the plane and both voltages.

For each step's leading coefficient a0 the matrix a0 C + G of the network is split at the two pins. The linear nodes are factored once per coefficient (Eigen's LU, with up to 64 coefficients kept), and Newton then runs on the two pins and the inner nodes only, at most four unknowns. Newton halves its update until the residual falls, because a full update can swing between two cells of a bilinear table without end (hdll o21ai_2 A2 beside itself on case 1 at ratio 4.00, step input, same mode, did so at its 1 fs input edge before the halving was added). A step has converged when the largest update is below 1e-7 of VDD.

The step follows the local error, taken as a fifth of the difference between the gear step and the quadratic through the last three points (the gear formula's share of that difference at equal steps). A step whose error passes 2e-5 of VDD is repeated at half its size, down to 0.02 ps, and one below an eighth of that lets the next step double, up to a hundredth of the window. After each corner of an input the step starts again at 0.1 ps. The window is that of the pair decks, with each line's driver resistance taken as half VDD over the weaker of the last stage's currents at half VDD (for a held line, its holding current there). The steps of a point, repeated ones included, are limited to 200,000 and the Newton iterations of one step to 60. A point that reaches either limit fails, naming the point, the limit and the time.

The last step before an input corner lands on it, and may be shorter than the least step, since it is never repeated; a step at the least size is taken and lets the next one try twice its size. A table's current bends at its grid lines, where the error of one step falls only as the square of the step, and before these two rules a tolerance of 2e-6 of VDD held hd buf_8 at 0.02 ps steps until the step limit.

The engine's own step tolerance was measured as ngspice's runs are (see Deck tolerance): ``pinch study --engine-only --engine-tolerance`` at 2e-5 and at 2e-6 of VDD on the study grid of all six cells in both libraries at tt_025C_1v80 on cases 1 and 3 (11,360 points) moved no peak noise by more than 0.008 of its bound and no delay by more than 0.0115 of its bound (hdll o21ai_2 B1, opposite mode, 735.28 ps against 734.859 ps), with 8.03 million steps against 3.62 million. The whole grid of the study in the distributed and pi forms (all six cells, both libraries, three corners, four cases, five ratios, four slews and every mode, 136,320 points) ran through the engine alone in 220 s on two workers. In the L form, the pin node carries only the stage's own capacitance, and the engine stops on a lookup below -VDD where an hdll single-stage cell's input falls at a step (nand2_2 A, o21ai_2 B1, einvp_2 A): its charge table puts the pin past -1.845 V after the Miller kick, while a transistor run of hdll nand2_2 on case 1 at ratio 1.00 in glitch_low takes the aggressor's pin to -1.027 V. The tables' capacitance past the rails is taken at 1 MHz where the junction conducts. This stands in ``signoff/pending`` (row ``pinch:engine:l_form_step``); hd and the other forms run.

Peak noise and delays are measured on the engine's samples as the pair decks measure them (see Coupled-line study): the far-end sample furthest from the held rail, and the last crossings of the thresholds at the pin and the far end, linear between samples.

The engine's own mode table (``src/couple/engine_modes.cpp``) gives each mode's wire motions, and each switching line takes its input edge from the arc's sense and its side state from the summary's side state of that output edge. The quiet aggressor sits in the point's holding state, the one the study chose, because that state fixes the point rather than a figure of the model. The transistor decks take their edges from the cell's function in the catalogue, so an error in either table shows as a difference between the engine and ngspice. The engine gives one point for every point of the study, and a study row that it does not give, or a different number of points, stops ``pinch study`` naming the row.

.. list-table:: Engine tests
   :header-rows: 1

   * - test
     - what it holds
   * - ``Engine.LinearDriversMatchTheModalEvaluator``
     - resistor stages (2.4 kOhm and 700 ohm to the inverse of the input, 3 fF on each pin) on a 300 ohm, 60 fF, 90 fF pair in the distributed (10 segments), pi and L forms, at a step and a 150 ps ramp, in glitch, opposite and same modes: peak noise and 50% delay within 0.1% of the modal evaluator of the same network. With backward Euler alone and a tolerance of 2e-4 of VDD the delays were up to 0.7% off.
   * - ``EnginePlayback.Nand2PairAgreesWithItsPlaybackInNgspice``
     - the second simulation: hd nand2_2 B (A=1) of the CI sample's stage table on both lines of case 1 at ratio 2.70, 5 fF loads and a step, against the same stage played back in ngspice. The engine gave 0.142245 and 0.296614 of VDD on the two glitches against 0.142181 and 0.296637, and 1479.18 and 588.145 ps in the opposite mode against 1479.02 and 588.018 ps. The test holds 1.5e-4 of VDD and 0.1%, and the same stage with both Miller capacitances doubled moves every figure by more than that (0.142464 and 0.30011 of VDD, 1488.57 and 599.058 ps), as a glitch of the wrong direction would
   * - ``Engine.StepLimitJustPastTheRun`` and ``Engine.NewtonLimitJustPastTheRun``
     - a point runs at limits equal to its own count and fails one below, naming the point and the limit
   * - ``Engine.LookupJustOutsideATableFailsNamingThePoint``, ``BilinearPlane.OffTheGridInBothAxesAndInTheLastInterval`` and ``EngineHolder.ChargeIsTheIntegralOfTheCapacitance``
     - a table cut short of the pin's level fails naming the point; lookups and slopes off the grid on both axes and in the last interval of a plane whose corners all differ, and just outside each edge; the holding charge in the last interval against the hand integral
   * - ``EngineModes.SameAndOppositeDifferOnlyInTheAggressorsEdge``
     - the engine's mode table

The engine's time was set against ngspice's on the same points, hd buf_8 at tt_025C_1v80 in the opposite mode over the study's 5 ratios, 4 slews and both victim edges, 40 points, on case 1 (1000 um) and case 3 (10000 um). ngspice ran the 40-point deck that ``pinch study --export`` wrote, and the engine ran as ``pinch study --engine-only`` on the same points, each as a whole process timed by its processor time, medians of three runs after a warm-up, the two in turn on this machine with the code of commit 5167f3d and the bench. The engine took 0.400 s and 0.444 s for the 40 points and ngspice 23.40 s and 31.02 s, 58 and 72 times as long. The engine's process with 2 of the points took 0.254 s and 0.287 s (medians of five), which is reading the stage and holding tables and starting up, so a point costs the engine 3.9 ms and 4.1 ms against ngspice's 585 ms and 776 ms, about 150 and 190 times as long. On those points the engine's delays were within 0.073 of the bound of the transistor runs (see below).

``pinch study`` writes the engine's figure beside each transistor result (``engine_peak_vdd`` or ``engine_delay_ps``, and ``engine_steps``), from the full model in ``models/`` (for ``--hd-flavour hd_plain``, the tables that ``make models`` writes under ``build/models/hd_plain/``). ``--engine-only`` runs the engine alone and leaves the transistor columns empty. On the 1,760 points of ``make study-sample`` (buf_8 on cases 1 and 4, nand2_2 and einvp_2 on case 1, both libraries at tt_025C_1v80), against the project's transistor runs, the engine's worst error was 0.073 of the bound on buf_8, 0.376 on nand2_2 and 0.403 on einvp_2, the last two at ratio 4.00, a step and the same mode with the victim falling (hdll einvp_2 A, 127.414 ps against 124.895 ps; engine of commit 5ef0363).

``pinch study`` also writes the summary model's figure beside every row (``summary_peak_vdd`` or ``summary_delay_ps``), ``--engine-only`` rows included. The column is compared and never gated. Its values come from the full model's Liberty (``models/pinch_couple_LIB__CORNER.lib.gz``, and for ``--hd-flavour hd_plain`` the ``build/models/hd_plain/pinch_couple_hd_plain__CORNER.lib`` that ``make models`` writes), read by the Liberty driver reader of the resistance check, which takes each combinational group's ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` as well. A switching line is a ramp from rail to rail behind the ``rise_resistance`` or ``fall_resistance`` of the group of its input pin and sense, starting t0 after the inputs' common threshold crossing and lasting dt (see Switching resistance). The study's slew is the full ramp and is converted to the Liberty slew by the Liberty's slew thresholds and derate. t0 and dt are looked up at the line's own total capacitance: its ground capacitance, the coupling capacitance counted once and its far-end load, in every mode. This is a choice of the project, because the share of the coupling that a driver sees depends on the neighbour, which the summary model does not know. A held line is its rail behind the ``steady_state_resistance_low`` or ``steady_state_resistance_high`` of its level. The modal evaluator solves the pair's network (form, segments, wire and loads) with these sources, and the figures are measured as the pair decks define them. A Liberty without a needed table or attribute stops ``pinch study`` with the cell, file and line named. The ``SummaryModel`` unit tests hold steps at the crossing equal to ``linear_figure`` on the same drivers, a delay larger by exactly t0 (within 0.1 fs) when both ramps start t0 later, and a held victim on an L pair equal to the hand solution with its level's steady-state resistance.

A run with transistor results prints, for each mode, the worst share of the bound of the engine and of the summary model and the rows that set them, with peak noise against 0.02 of VDD and delays against 5% or 2 ps, as the coupled bench judges them. On the 1,760 points of ``make study-sample`` (code of commit 8ed1fd6, every transistor deck found in the run cache), the summary model missed by 1.2 to 24.5 times the bound where the engine stayed within 0.41 of it. Its worst was in the same mode at ratio 4.00 and a step with the victim falling (hdll einvp_2 A, 277.666 ps against 124.895 ps), where the ramp behind hdll einvp_2's fall resistance of 2.73 kOhm lasts about 360 ps.

.. list-table:: Worst share of the bound on the study sample, code of commit 8ed1fd6
   :header-rows: 1

   * - mode
     - engine
     - summary model
   * - glitch_low
     - 0.043
     - 1.18
   * - glitch_high
     - 0.067
     - 6.03
   * - quiet
     - 0.177
     - 8.98
   * - same
     - 0.403
     - 24.5
   * - opposite
     - 0.395
     - 6.36

Coupled bench
-------------

``pinch bench coupled --library L`` is the signoff bench of the engine. Both configurations run it at every corner, with ``cell`` listing the six cells, and include ``signoff/coupled.limits.toml``, copied unchanged from the lock. It reads the unseen points of ``tests/cases/unseen_points.csv``, one line per library, corner, cell, pairing, wire case, length, ratio and slew. Every cell has two points at each library and corner, each the cell beside itself: a local wire (the make of case 1 or 4) at 1600 um and a global wire (case 2 or 3) at 7000 um, each case's resistance and capacitances per um kept, so no case has either length. The ratios (0.4, 0.7, 1.3, 2.6 and 3.3) and slews (30, 70, 150, 260 and 330 ps) lie between the study's and turn from cell to cell. A library and corner without a point of some cell, or without a long-wire point of it, stops the bench, and so does a missing or garbled line of the file, naming its line (``UnseenPoints`` unit tests).

The hd bench has a third point of every cell and corner with pairing ``mixed``: the cell beside its hdll twin, run in both roles, the hd cell as victim beside the hdll aggressor and the hdll cell as victim beside the hd aggressor. All are on a local wire (the make of case 1 or 4 at 1600 um), because the long-wire points of the same-cell pairs already hold each cell's global wire, and each runs the arcs of the cell's first input alone (A, A1 of o21ai_2, A0 of mux2i_1; ``first_input_points``, unit test ``CoupledBench.FirstInputPointsKeepThatInputsArcsAlone``), the other arcs being judged at the same-cell points. Both limits hold the CI time: with every arc, the mixed points doubled the hd bench's transistor runs, to 568 a corner before the table points. The hd cell is taken from ``$SIGNOFF_NETLIST`` and the hdll twin from the project's netlist prepared from the hdll kit's own CDL, which is the netlist that signoff's hdll run simulates (unit test ``CoupledBench.MixedPairDeckHoldsTheHdllTwinFromTheKitsHdllNetlist`` reads the rendered deck). Both cells run on signoff's model header. The engine takes the twin's stage and holding tables from the hdll model in ``models/``, with the hdll sample laid over it. A mixed item is printed as left out when either cell or either cell's stages of the arc stand in ``signoff/pending``. The hdll bench runs same-cell pairs only.

Points of row ``table`` judge the coupling tables (row ``table`` of ``signoff/tables.limits.toml``, copied unchanged from the lock and included by both configurations). Each lies on its case's own wire (1000, 5000 or 10000 um), and the bench stops, naming the line, when its length is another. Its ratio and slew lie off the tables' named grid. At each the bench runs the cell's points in all five modes, in the pairing of the line (a mixed line in both roles), and takes the worst of each table column over the arcs, edges and states by comparison, as the tables do (``row_figures``). Each column is an item: the lookup in the table of the cell or pair and case against that worst, over the column's bound (0.02 of VDD for a peak, 5% of the ngspice value or 2 ps, the larger, for a delay and the uncertainty). The tables are read from ``models/``, with the sample's tables that ``make sample`` wrote into ``build/couple/`` laid over them by name. A table that the release leaves out (either cell out of the corner's Liberty, or its own ``pinch:couple:table`` row) is printed as left out and not judged. Table rows are read by the pending list's own reader (``drive::read_table_leave_outs``), and a ``pinch:couple`` row that is not ``pinch:couple:table:CELL/CORNER/AGGRESSOR/CASE``, or that names a cell, corner or case that is not one or an aggressor that is neither the cell nor its twin, stops both the bench and ``pinch couple --release`` before any run, naming its line (``TableRow.GarbledTableRowOfThePendingListFails``). Every library and corner has a table point of a cell in its Liberty, 26 over the six library corners: at tt_025C_1v80 one same-cell point of each of the six cells in each library, two more of o21ai_2 in each library on case 1 at 50 and 130 ps near the ratios 2.70 and 4.00, where its peak noise is largest with the aggressor's B1 switching at A1=1 A2=1, and three mixed points (clkbuf_4, buf_8, nand2_2) in the hd list, and at ss_n40C_1v44 and ff_100C_1v95 one to three points of cells in the corner's Liberty. The long wires (cases 2 and 3) are taken by cells of one arc, whose points cost the fewest runs. Only the tables that the points judge are released (see Coupling tables). ``TableRow`` unit tests hold the worst pick on unequal values in both orders, the lookup off the grid in both axes with the share just past the peak bound and just inside the delay bound, the release rule, the tables that each line judges and the overlay.

At each point the bench runs the study's points of the cell in all five modes (every arc, both victim edges, every holding state of a glitch victim, and within it every side state of the switching aggressor). The six cells' local same-cell points come to 142 transistor runs, and with the global ones to 284; with the mixed and table points and the glitch aggressor's side states a library and corner takes 364 to 850 (table below). They run on signoff's netlist and model header (``$SIGNOFF_NETLIST``, ``$SIGNOFF_HEADER``). The engine evaluates the same points on the full model in ``models/``, with the sample that ``make sample`` has just written into ``build/drive/`` laid over it, its stage and holding tables in place of the model's for its cells. A cell, arc, stage or holding curve missing from the model stops the bench.

.. list-table:: Figures of the coupled bench
   :header-rows: 1

   * - figure
     - item
     - bound
   * - ``glitch_share``
     - peak noise of each glitch point
     - 0.02 of VDD
   * - ``delay_quiet_share``, ``delay_same_share``, ``delay_opposite_share``
     - victim delay of each point of the mode
     - 5% of the ngspice delay or 2 ps, the larger
   * - ``uncertainty_share``
     - worst minus best delay over the quiet, same and opposite points of one arc, victim edge and point, found by comparison
     - 5% of the ngspice uncertainty or 2 ps, the larger
   * - ``table_share``
     - each column of a coupling-table lookup at a point of row ``table`` against the worst over the transistor runs there
     - that column's bound: 0.02 of VDD for a peak, 5% of the ngspice value or 2 ps, the larger, for a delay and the uncertainty
   * - ``resistance_share``
     - the items of the resistance check (see Resistance check), from the sample's Liberty for its cells and the full model's for the others, and the holding curves of the model with the sample laid over it
     - 5% of the fresh value

Each figure is the largest share over the items of the cells and arcs in the written Liberty. An item whose cell stands in ``signoff/pending`` as left out of the corner's Liberty, or whose arc's stages stand there (``pinch:stages`` rows), is measured and printed as left out with its own worst share, and is not judged. The bench prints the item that set each figure and writes every item to ``coupled.csv`` in the signoff run folder (``build/bench/coupled_LIB_CORNER.csv`` outside signoff). A figure with no judged item is not printed, so signoff fails it. The unit tests ``CoupledShares`` and ``CoupledItems`` hold the uncertainty bound just past its limit on each side, the worst and best delay by comparison with same above opposite and below it, and the worst item in both orders apart from the left-out ones.

.. list-table:: Coupled bench in CI (worst share of each row, clean-clone run of commit 46fee2d on two cores, 2026-12-24)
   :header-rows: 1

   * - row
     - hd tt
     - hd ss
     - hd ff
     - hdll tt
     - hdll ss
     - hdll ff
   * - glitch
     - 0.034
     - 0.079
     - 0.024
     - 0.034
     - 0.046
     - 0.029
   * - delay_quiet
     - 0.028
     - 0.105
     - 0.026
     - 0.025
     - 0.056
     - 0.025
   * - delay_same
     - 0.028
     - 0.105
     - 0.018
     - 0.058
     - 0.040
     - 0.025
   * - delay_opposite
     - 0.171
     - 0.050
     - 0.011
     - 0.187
     - 0.038
     - 0.044
   * - uncertainty
     - 0.195
     - 0.048
     - 0.012
     - 0.214
     - 0.039
     - 0.049
   * - resistance
     - 0.227
     - 0.217
     - 0.346
     - 0.134
     - 0.187
     - 0.135
   * - table
     - 0.574
     - 0.239
     - 0.241
     - 0.442
     - 0.339
     - 0.343
   * - transistor runs
     - 850
     - 548
     - 512
     - 638
     - 368
     - 364
   * - bench time
     - 317.6 s
     - 342.0 s
     - 320.1 s
     - 174.0 s
     - 163.6 s
     - 152.1 s

The worst delay and uncertainty items are einvp_2 A in the opposite mode with the victim rising: hd on case 3's make at 7000 um, ratio 2.60 and 330 ps (26498.5 ps in the engine against 26727.3 ps), hdll on case 1's make at 1600 um, ratio 2.60 and 30 ps. The worst resistance item is hd buf_8's fall switching resistance at ff_100C_1v95 (330.8 ohm in the Liberty against 325.2 ohm refitted). Of the mixed points the worst items are hdll nand2_2 beside hd nand2_2 at ss_n40C_1v44 in glitch_high (0.2098 of VDD in the engine against 0.2082, 0.079 of the bound) and hd nand2_2 beside hdll nand2_2 there in the quiet mode (2915.7 ps against 2903.9 ps, 0.081). The worst table item is hd mux2i_1's uncertainty on case 1 at ratio 3.30 and 330 ps (5346.7 ps in the table against 5504.6 ps in ngspice), and the worst mixed one hd nand2_2 beside hdll nand2_2 on case 1 (0.351). The o21ai_2 table points' worst peak item is 0.272 of the bound (hd, ratio 0.40, 70 ps, peak_high, 0.15833 of VDD in the table against 0.15290), and the hdll bench's worst table item is o21ai_2's uncertainty at ratio 3.80 and 130 ps (2704.9 ps against 2766.0 ps). Against the run of commit f4af46e, with same-cell engine points alone (284 runs a corner), the mixed and table points raised the hd bench from 406 s to 1004 s over its three corners and the hdll bench from 320 s to 544 s in the clean-clone run of commit 36a6168, on a machine that ran the build in 284.8 s against 175.3 s then (see CI time). The three corners of a library run side by side in signoff, and the bench times above overlap.

Coupling tables
---------------

``pinch couple --library L --corner C`` writes the coupling tables of the cells of ``--cells`` (all six by default) on the wire cases of ``--cases`` (1 to 4) into one CSV, by default ``build/couple/pinch_couple_LIBRARY__CORNER.coupling.csv.gz``, gzip where the path ends in ``.gz``. A table belongs to one library, corner, cell and wire case, and runs over the input slew of both lines and the Cc/Cgnd ratio. Every value comes from the current-source engine on the full model's stage and holding tables in ``models/``, in the distributed form with 20 segments, with the set-up of ``pinch study``: the arcs and side states of the ``.summary`` beside the committed Liberty in ``liberty/``, in the glitch modes the aggressor switching in every side state of its arc's last stages in the model (``engine_rows``), the quiet aggressor in the weakest holding state of the driver table there, and a far-end load equal to the mean pin capacitance of the cell's first input. The set-up is ``engine_cell`` (``src/couple/engine_cell.cpp``) and the tables are built in ``src/couple/tables.cpp``.

``--pairings same,mixed`` adds, for each cell, the tables of the cell as the victim's holder beside its twin of the other library as the aggressor. The twin's stage and holding tables are read from the same model folder, its quiet state and receiver load from its own library's files in ``liberty/``, and the quiet aggressor is the twin in its weakest holding state. A mixed table is written to the victim's library's file, so the hd file holds each hdll cell as the aggressor beside its hd twin, and the hdll file holds each hd cell as the aggressor beside its hdll twin. ``EngineTable.PairWithItselfGivesTheSameCellFigures`` holds a pair table with the cell's own model as its aggressor to the same-cell table bit for bit, and shows that the hdll twin changes the peak.

``make models`` writes the tables of all six cells in both pairings at every library and corner into ``models/pinch_couple_LIBRARY__CORNER.coupling.csv.gz``, with the full model, and the release into ``liberty/`` under the same name (``--release``). The release holds a table only when a point of row ``table`` in ``tests/cases/unseen_points.csv`` judges it (``--points``) and the pending list (``--leave-out``) leaves neither of its cells out of the corner's Liberty nor lists the table as ``pinch:couple:table:CELL/CORNER/AGGRESSOR/CASE``, the aggressor being the cell itself for a same-cell table. ``pinch couple`` prints each table that it leaves out and why. A table is the worst over all of a cell's arcs, so a ``pinch:stages`` row, which leaves an arc's stages out of the Liberty, does not by itself leave the table out; the table row below judges the table as a whole. ``TablesRelease.CommittedReleaseHoldsTheJudgedTablesLessThePendingList`` holds the committed release of each library and corner to exactly these tables of ``models/`` and fails when the pending list or the points change without ``make models``. ``make sample`` writes the tables of the CI sample (buf_8 and nand2_2 at tt_025C_1v80, both pairings, both libraries) from the sample's own stage and holding tables into ``build/couple/``, and a ``[[rebuilt]]`` entry of each configuration holds them to ``liberty/sample/``.

Each value is the cell's worst case at its point, which is the figure that a timing engineer looks up. It is the largest over the cell's combinational arcs and the states or edges given below, found by comparison, and the first of equal values is kept. Each value column is followed by a ``_set_by`` column that names the arc, sense, victim edge or level and state that set it (``B->Y negative_unate rise A=1``), for a peak with the aggressor's side state (``B1->Y negative_unate high A1=0 A2=0 B1=1; aggressor switching A1=1 A2=1``), so the point can be found again in ``pinch study``. The worst delays and the worst uncertainty can come from different arcs, so the uncertainty is in general not the difference of two delay columns.

.. list-table:: Columns of a coupling table
   :header-rows: 1

   * - column
     - value
     - largest over
   * - ``library``, ``corner``, ``cell``, ``aggressor``, ``case``
     - the table: the victim's holder and the aggressor by their kit names, the aggressor the cell itself or its twin of the other library
     -
   * - ``slew_ps``, ``ratio``
     - the full input ramp of both lines, and Ccoup/Cgnd
     -
   * - ``peak_low_vdd``, ``peak_high_vdd``
     - peak noise of a victim held low (glitch_low) or high (glitch_high), as a share of VDD
     - arcs, holding states of the level, and the aggressor's side states of the arc
   * - ``delay_quiet_ps``, ``delay_same_ps``, ``delay_opposite_ps``
     - victim delay in the mode
     - arcs and both victim edges
   * - ``uncertainty_ps``
     - worst minus best of the quiet, same and opposite delays of one arc and victim edge (``delay_uncertainty``); its ``_set_by`` names the two modes (``(opposite over same)``)
     - arcs and both victim edges

The named slews (0, 100, 200 and 400 ps) and ratios (0.25, 0.55, 1.00, 1.82 and 4.00) are always kept. In each round of refinement, every interval between two neighbours on either axis is evaluated at its midpoint on every line of the other axis, halfway in slew and halfway in the logarithm of the ratio. An interval takes a point when any column there differs from the table's interpolation by more than half the column's bound, which is 0.02 of VDD for a peak and the larger of 5% of the midpoint's value and 2 ps for a delay and the uncertainty. A new slew is evaluated at every ratio and a new ratio at every slew, so a table is always a full rectangle. Rounds repeat until no interval takes a point. An axis holds at most 40 points (``--most-points``), and a table that would need more stops ``pinch couple`` with the table, the axis and the first interval that took a point named. The engine points of a round (every grid point's arcs, edges, states and modes) are spread over ``--workers`` threads, one engine point per task. The engine keeps no state between points, because each run builds its network, stages and factors afresh and only reads the model's tables.

A lookup is bilinear in slew and in the logarithm of the ratio. The caller names the wire case of its wire, and a lookup on another case's table fails, as does a point outside the table's slew or ratio range. Both errors name the table and the point, and nothing is extrapolated.

The file's first line names its generator (``# generated by pinch couple (pinch-couple); do not edit``), and the header line follows. There is one row per library, corner, cell, aggressor, case, slew and ratio, with the axes written to 10 significant digits and the values to 7. The reader fails naming the file and line on a missing column, a row with a different number of fields, an empty field, a number that does not parse, a point given twice, and a table with fewer than two slews or ratios. A table whose rows do not fill the rectangle of its slews and ratios fails naming its first line and a missing point.

.. list-table:: Coupling table tests
   :header-rows: 1

   * - test
     - what it holds
   * - ``TableLookup.OffTheGridInBothAxesAndInTheLastInterval``
     - a 3 by 3 table whose corners all differ and which is not bilinear as a whole: lookups off the grid on both axes in the first and the last cell, in the last interval of each axis and at the corners, against hand-computed values, and a ratio placed by its logarithm
   * - ``TableLookup.JustOutsideEachEdgeFailsNamingTheTableAndThePoint`` and ``TableLookup.OnlyOnTheTablesOwnCase``
     - a lookup just past each of the four edges, or on another case, fails naming the table and the point
   * - ``RefineTable.StopsJustInsideHalfTheBoundAndAddsAPointJustPastIt``, ``RefineTable.RatioMidpointIsInTheLogarithm`` and ``RefineTable.DelayBoundIsFivePercentOfTheValueOrTwoPicoseconds``
     - a stand-in function of slew and ratio whose midpoint lies 0.0099 and 0.0101 of VDD off the line (and 0.99 and 1.01 ps, and 5.1 and 5.2 ps on 200 ps): no point and one point
   * - ``RefineTable.NewSlewAtEveryRatioAndNewRatioAtEverySlew``, ``RefineTable.PointLimitOfAnAxisJustPastTheNeed`` and ``RefineTable.FigureThatIsNotANumberFails``
     - the full grid after a round that adds on both axes, a table that needs three slews passing at a limit of three and failing at two, and a figure that is not a number
   * - ``WorstFigures`` (four tests)
     - the worst of every column and the uncertainty's arc, on unequal values in both orders, the first of equal values, and a missing or doubled mode
   * - ``TablesFile.WrittenAndReadBack``, ``TablesFile.ReaderFailsNamingTheFileAndLine`` and ``TablesFile.MixedTableKeepsItsAggressor``
     - the CSV read back (plain and gzip), the table's edges exactly, each reader failure with its line, and a mixed table's aggressor, which must be the cell's twin
   * - ``EngineTable.TwoThreadsGiveTheFiguresOfOne``
     - the sample's hd nand2_2 on case 1 at three points: the figures on two threads equal those on one, bit for bit
   * - ``EngineTable.PeakTakesTheAggressorsStrongestSideState``
     - the full model's hd o21ai_2 on case 1 at ratio 2.70 and 50 ps, held high at A1=0 A2=0 B1=1: the aggressor's B1 at A1=1 A2=1 pulls more than 0.02 of VDD further than at A1=1 A2=0, and the table's ``peak_high`` is that row's value and names its state

Both libraries at tt_025C_1v80 were run with all six cells and the four cases on two threads (``--workers 2``), with the code of commit 8b75eb3, while other work shared the machine. The times include the ngspice runs of the receivers' pin capacitance (10 and 12 runs, about 0.2 s each).

.. list-table:: Coupling tables at tt_025C_1v80, code of commit 8b75eb3
   :header-rows: 1

   * - figure
     - hd
     - hdll
   * - tables
     - 24
     - 24
   * - points in the tables
     - 528
     - 560
   * - points added by refinement
     - 48
     - 80
   * - points evaluated, midpoints included
     - 1,356
     - 1,444
   * - wall time on two threads
     - 40.4 s
     - 46.1 s
   * - gzip CSV
     - 19,956 bytes
     - 21,307 bytes

Refinement added no slew in any table. It added the ratio 0.371 (between 0.25 and 0.55) or 2.70 (between 1.82 and 4.00) at every slew, 4 points, in 12 hd and 18 hdll tables, and both in hdll nand2_2 on case 3, so a table took 0 to 8 points. The uncertainty column was furthest past its half bound at 28 of these 32 ratios, and the same-mode delay at the other 4. On these cells and wires the peak noise at a fixed ratio moved by at most 0.0035 of VDD between a step and 400 ps (hd einvp_2, case 4, ratio 4.00, held high). A transistor run of hd nand2_2 A on case 1 at ratio 4.00 held low agreed: 0.164261 of VDD at a step and 0.16372 at 400 ps, against the engine's 0.164972 and 0.1644.

.. list-table:: The full model's coupling tables in ``models/``, both pairings, ``make models`` on six threads with the code of commit 500d312, 2026-12-24
   :header-rows: 1

   * - library and corner
     - tables
     - points
     - added by refinement
     - wall time
     - gzip CSV
     - released tables
   * - hd tt_025C_1v80
     - 48
     - 1,084
     - 124
     - 39.8 s
     - 40,608 bytes
     - 9
   * - hd ss_n40C_1v44
     - 48
     - 1,044
     - 84
     - 51.4 s
     - 38,428 bytes
     - 2
   * - hd ff_100C_1v95
     - 48
     - 1,076
     - 116
     - 39.3 s
     - 40,638 bytes
     - 2
   * - hdll tt_025C_1v80
     - 48
     - 1,100
     - 140
     - 41.0 s
     - 41,252 bytes
     - 9
   * - hdll ss_n40C_1v44
     - 48
     - 1,100
     - 140
     - 45.6 s
     - 40,452 bytes
     - 2
   * - hdll ff_100C_1v95
     - 48
     - 1,060
     - 100
     - 34.6 s
     - 40,373 bytes
     - 3

Over the 288 tables refinement added ratios only, and no slew. The largest spread of a peak column over the slews at one ratio is 0.0123 of VDD, under the 0.02 bound (hd buf_8 beside itself at ff_100C_1v95 on case 4, ratio 4.00, held high: 0.3999 at a step and 0.3876 at 400 ps). The released tables are those that the table points judge less the pending list's; the rest stay in ``models/``. With them ``models/`` holds 8.2 MB.

The paper's tables
------------------

``pinch report --paper`` (``make paper-tables``) writes ``reports/paper_tables.md``. It parses the paper's result tables (sections Peak Noise Results, Victim Delay Results (Best/Worst Case) and Victim Delay Variation W.R.T. Coupling) from the fixture, sets each beside the project's recomputation, and compares the paper's 15% claim. The parser reads each table from its own section, after its column headings and up to the next page. A row is its label (the case, or the ratio Ccoup/Cgnd) and a fixed number of values of one form (0.ddd for noise, best/worst integers for delays, integers for the coupling table). Extraction glued some rows' last values to the next row's label (0.0172, 21/332, 3320.55), and such a token is split only where that lets every row and every token fall into place. A missing row, a token that splits into no value and label, a value of the wrong form and a missing section each stop the parse with the table named (``PaperTables`` unit tests, on the fixture as it stands and on edited copies).

The recomputation runs the paper's four wire cases with linear drivers and no load, because the paper gives neither. One victim and one aggressor resistance are fitted so that the exact pi network's best and worst delays on case 2 at a step are the paper's pi column there (133 and 377 ps), and both are held for every other row of every table. For each victim resistance on a geometric scan from 1 ohm to 1 MOhm the aggressor's that gives the best delay is found by toms748, and then the victim's that gives the worst. The fit gives 166.5 ohm and 540.8 ohm (report runs of commit ccdd96a and of the code of commit 80a11a3), and on known drivers of 300 and 800 ohm it finds them again to 0.1% (``PaperReport.DriverFitRecoversKnownDrivers``). The coupling table does not name its slew. Its rows at the cases' own ratio (1.82) repeat the paper's worst pi delays at 400 ps and at no other slew, which the report checks on the parsed tables and fails on otherwise (``PaperReport.CouplingTableSlewFromTheDelayTable``), so it is recomputed at 400 ps with each case's Rint and total capacitance kept. Only the points of the ngspice columns are simulated.

Each row sets the paper's columns beside the pi form, the L model (Vittal's form at a step), charge sharing (steps only), the exact pi solution, and ngspice on the pi network and on the wire as 20 pi segments, all at the linear check's reltol of 1e-9. Each row names its run, a short hash of the ngspice version, the pair template, the fixture and every point of the row. The 15% comparison counts a figure as within when it differs from its reference by at most 15% of the reference, and a point where a form gives no figure as not within. It covers the paper's figures against its own SPICE column, the pi form against the paper's pi column and the 20-segment line against the paper's SPICE column, and every evaluator on the 6400 L and pi points of the linear check against ngspice on its own network and on the 20-segment line. It gates nothing.

.. list-table:: The paper's figures within 15%, report run of the code of commit 80a11a3
   :header-rows: 1

   * - comparison
     - within 15%
   * - paper pi against paper SPICE, peak noise
     - 14 of 16
   * - paper L (Vittal) and KS against paper SPICE, peak noise at 0 ps
     - 0 of 4 each
   * - paper pi against paper SPICE, best, worst and coupling delays
     - 16, 16 and 10 of 16, 16 and 10
   * - pi form against paper pi, peak noise
     - 8 of 16
   * - pi form against paper pi, best, worst and coupling delays
     - 5, 9 and 4 of 16, 16 and 10
   * - ngspice line against paper SPICE, peak noise
     - 6 of 16
   * - ngspice line against paper SPICE, best, worst and coupling delays
     - 10, 8 and 5 of 16, 16 and 10

In the same report run, with the drivers fitted on case 2, ngspice on the 20-segment line is within 5.7% of the paper's SPICE column at every case 2 entry of the peak noise and victim delay tables, and the pi form is within 12.5% of the paper's pi column on case 2's peaks and 13.2% on its worst delays, but 26 to 34% below its best delays. On case 3 the pi form is within 10% of the paper's peaks and worst delays and 34 to 38% above its best delays. On the local wires (cases 1 and 4) the recomputation gives 1.8 times the paper's peaks at a step and 2.2 to 4.4 times at 100 to 400 ps, and 1.45 to 1.65 times its worst delays at 400 ps. One pair of linear drivers does not hold both the local and the global rows, so the paper's drivers probably differed between them. On the linear check's points, the exact pi solution is within 15% of the 20-segment line at every point, the L model at 68.0% of the peaks and 58.7% of the delays, and the pi form at 100.0% and 92.9%. In the report run of commit ccdd96a the pi form gave no peak at 24 of the 800 points, where its peak fell within the ramp, and was within 15% at 97.0% of them; the form now takes the ramp's end as its peak time there (see Pi model).

Parts left out
--------------

A cell or corner whose model misses a sign-off figure is left out of the committed Liberty and stands in ``signoff/pending`` with its measured error, as ``NAME:liberty:CELL/CORNER/present`` or ``NAME:liberty:CORNER/present``. ``make models`` passes that file to ``pinch drive --leave-out``, which still characterises every cell and writes its tables to the ``.summary``, but writes only the cells that are not listed. A corner with no cell left gets no Liberty file, and its ``lib`` is dropped from the signoff configuration. ``pinch drive`` reads the whole list before its first ngspice run. Every line that is neither blank nor a comment (``#``) must be a row, a key ``NAME:CHECK`` or ``NAME:CHECK:ITEM``, then white space and a reason. A liberty row must name hd or hdll as NAME, and a ``/present`` row must name a corner of the project and, where it names a cell, one of the six cells of that library by its kit name (``sky130_fd_sc_hd__buf_8``). A line that breaks any of these rules, and a liberty key that holds ``/present`` anywhere but at its end (a key run into its reason), stop ``pinch drive`` with the line's number and text, so a mistyped row cannot leave a cell in the written Liberty unnoticed (``DriveLeaveOut`` unit tests).

The rule is applied per cell at every corner: a cell whose own entries are within the reference bound of the kit's tables at that corner (10% for the hd extraction, 25% for the hdll plain netlists) is written, and one that is not is left out. Each cell's figure is the median of its own entries in signoff's reference table, from a run on a Liberty written with every cell that has no table miss at the corner. The cells written at each corner are:

.. list-table:: Cells written
   :header-rows: 1

   * - corner
     - hd
     - hdll
   * - tt_025C_1v80
     - all six
     - all six
   * - ss_n40C_1v44
     - nand2_2 (6.9%)
     - nand2_2 (19.2%), o21ai_2 (19.3%), mux2i_1 (22.9%)
   * - ff_100C_1v95
     - clkbuf_4, buf_8
     - all six

The figures are from the signoff runs of 2026-12-23 on the models of commit 11b1a36. ``make models`` on the code of commit 80a11a3, with every measure read at full precision and the three-state decks at chgtol 1e-15, moved table values in their last digits and left out the same cells; the worst midpoint share of hdll einvp_2's disable rise table at ss_n40C_1v44 went from 3.17 to 3.13. The per-cell medians above were not measured again on those models; CI's signoff runs on them give the corner medians of the written Liberty (see CI time). hdll einvp_2 is left out at ss_n40C_1v44 for its disable table's midpoint miss, and the other left-out cells stand in ``signoff/pending`` with their figures.

Sign-off
--------

``signoff/hd.toml`` and ``signoff/hdll.toml`` each include their locked limits file and list the committed Liberty of the three corners. Both also include ``signoff/linear.limits.toml`` and define the bench ``linear`` that its row judges (see Linear check). The bench does not depend on the library, so the second run finds every deck in the cache. hd sets ``parasitics = "c"``. Both include ``signoff/stages.limits.toml`` and define the bench ``stages`` (``pinch bench stages --leave-out signoff/pending``, see Stage playback), which runs at every corner, and list the Miller-swap fault. Each configuration has two ``[[rebuilt]]`` entries that hold the CI sample's Liberty and its stage table to the committed files. The sample is buf_8 and nand2_2 at tt_025C_1v80, built by ``make sample``. ``make models`` writes its committed copy to ``liberty/sample/`` from the same runs as the full library, so it adds no runs. Parts of the specification that are not built stand in ``signoff/pending``.

``signoff/hdll.toml`` lists one planted fault, ``tests/faults/pulldown_length.patch``. It doubles the channel length of hdll buf_8's n-channel devices in the netlist preparation. Signoff applies it to a copy of the project, builds the program afresh there, characterises hdll clkbuf_4 and buf_8 at tt_025C_1v80 again into that copy's committed Liberty, and requires the arcs item of buf_8's fall delay to fail, since signoff simulates the kit's own netlist.

Both configurations include ``signoff/coupled.limits.toml`` and define the bench ``coupled`` (see Coupled bench), and list ``tests/faults/same_opposite_swapped.patch``. It exchanges the aggressor's edges of the same and opposite modes in the engine's mode table, while the transistor decks keep taking theirs from the catalogue. Its build makes the program afresh in the copy and puts it in place of ``build/cmake/pinch``, which the benches run. hd requires the row ``delay_same`` to fail and hdll the row ``delay_opposite``, so each row is held to the fault by one build. ``signoff/hd.toml`` also lists ``tests/faults/rise_fall_resistance_swapped.patch``, which writes buf_8's rise resistance as ``fall_resistance`` and the reverse. Its build characterises the sample again into ``build/drive/``, whose Liberty the bench's ``resistance`` row reads for buf_8, and requires that row to fail.

Both configurations also list ``tests/faults/miller_directions_swapped.patch`` (see Miller charge check). Its build makes the program afresh in the copy, characterises buf_8 and nand2_2 of the configuration's library at tt_025C_1v80 again into ``build/drive/``, where the stages bench lays the sample over the model, and requires the row ``miller_charge`` to fail. That build, run outside signoff for hd in a copy of commit 7ecfe86, took 286 s on two cores, and the check (``MILLER_TABLES`` on the written table) failed on every stage, the worst item of each between 8.87 and 16.1. The stages bench prints ``miller_charge_share`` (see Stage playback).

CI time
-------

``.ci/run`` prints the wall time of every step, and after each signoff run the kit median error of every corner from signoff's report (``scripts/kit_medians``). Its run on a clean clone of commit 36a6168, with the mixed and table points and the sample's coupling tables, held to two cores with an empty HOME and nothing else running, took 4625 s: set-up 1.2 s, build 284.8 s, unit tests (482) 91.4 s, kit 9.2 s, sample 282.3 s (of which the sample's coupling tables 23.6 s and 28.5 s), study sample 466.9 s, hd signoff 2240.4 s (spec 1361 s, faults 877 s) and hdll signoff 1248.6 s (spec 655 s, faults 592 s). That machine was slower than the one below throughout: the build, which the change did not touch, took 284.8 s against 175.3 s and the study sample 466.9 s against 302.0 s, so the run does not show whether the change keeps CI within 60 minutes on the machine of the run below; a run of the unchanged commit 04f199f on the same day, beside other work, took 3692 s. A run on a clean clone of commit 8669d7e, which changed only this manual since 36a6168, on the same host on 2026-12-24 with nothing else running, took 3892 s: set-up 4.9 s, build 255.1 s, unit tests (482) 84.9 s, kit 9.6 s, sample 282.8 s, study sample 443.8 s, hd signoff 1769.2 s (spec 1063 s, faults 705 s) and hdll signoff 1040.5 s (spec 505 s, faults 533 s). A run on a clean clone of commit ca44f62, the same day and set-up, took 3509 s: set-up 0.9 s, build 223.2 s, unit tests (484) 78.8 s, kit 7.7 s, sample 231.7 s, study sample 379.5 s, hd signoff 1653.8 s (spec 967 s, faults 685 s) and hdll signoff 932.9 s (spec 465 s, faults 467 s). A run on a clean clone of commit 46fee2d, whose glitch points switch the aggressor in every side state and whose list has four more table points, the same set-up on 2026-12-24, took 4219 s: set-up 1.2 s, build 228.1 s, unit tests (486) 85.6 s, kit 9.0 s, sample 292.6 s, study sample 463.7 s, hd signoff 2043.7 s (spec 1253 s, faults 789 s) and hdll signoff 1095.0 s (spec 558 s, faults 535 s). Four of these five runs on this host ended past the specification's 60 minutes and the fifth 91 s inside them, so CI's time stands in ``signoff/pending`` as ``pinch:ci:time``. The figures below are from its run on a clean clone of commit f4af46e, held to two cores by ``taskset`` with an empty HOME, while other work ran on the machine's other six cores. The set-up step found every package installed, so a fresh machine adds the package download to it. Each signoff run plays back the full model's stages, checks their Miller charge and runs the coupled bench at three corners, then builds its planted faults. Both runs ended OPEN on the liberty rows of ``signoff/pending`` alone, with every bench row and fault passing. The coupled bench added 310 s to the hd run and 223 s to the hdll run against the run of commit 8f374cf (992.0 s and 639.6 s), and the faults check took 528 s and 414 s; the fault copies find the original's runs in the cache (see Simulation runner), so a fault costs its build and the engine's evaluations. The kit median errors were 4.39%, 6.92% and 9.01% (hd, tt, ss and ff) and 12.03%, 20.64% and 9.77% (hdll).

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - set-up
     - 0.9 s
   * - build
     - 175.3 s
   * - unit tests (438 run)
     - 76.3 s
   * - kit (Magic on six hd cells)
     - 7.0 s
   * - sample (buf_8 and nand2_2 at tt_025C_1v80 in both libraries, with their stage decks)
     - 173.4 s
   * - study sample, with the engine beside every transistor run
     - 302.0 s
   * - ``signoff run signoff/hd.toml``: the linear check and the stages and coupled benches at three corners (spec 773 s), then the Miller-swap, same/opposite and resistance faults (528 s)
     - 1302.4 s
   * - ``signoff run signoff/hdll.toml``: the stages and coupled benches (spec 444 s), then the pull-down, Miller-swap and same/opposite faults (414 s)
     - 859.1 s
   * - whole run
     - 2898 s

The run of commit ca097a2, before the coupled bench, took 2524 s (hd signoff 1047.8 s, hdll 635.8 s). The run of commit 6bb4aba, before the stages bench, took 1649 s (hd signoff 416.7 s, hdll 349.8 s), and the run of commit e38ec8b, before the stage code, took 1348 s (unit tests 50.9 s, signoff 353.5 s and 260.1 s). In the run of commit 9fbebbc (the linear check on 6400 points, in the hd run only) the whole run took 982 s, the hd signoff run 107.0 s and the hdll run 157.9 s.
