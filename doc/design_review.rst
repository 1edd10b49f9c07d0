Design review
=============

The design review of the architecture had one round with three reviewers, each hunting one kind of failure: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). A second review of the plan added four cases, entered below as R1 to R4. Each row gives the failing case, the fix now in the project, and the test or run that covers it, or the row of signoff/pending that keeps it open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ``reset`` draws the kit's mismatch again, so one Monte Carlo draw ran on many circuits, and draws shared cache entries.
     - high
     - Stimulus, slews and loads change with ``alter``, which needs no reset. ``Engine.reset`` issues ``setseed`` with the draw's seed first. A deck carries its seed as ``.param mc_seed``, so the seed is part of the deck hash.
     - tests/test_engine.py, the reset and seed cases on a tt_mm deck.
   * - 2
     - ngspice 45 ran two OpenMP threads whatever OMP_NUM_THREADS said.
     - high
     - The engine sends ``set num_threads=1`` before its first ``source``, and every worker's run folder holds a .spiceinit with that line.
     - tests/test_engine.py, one thread in the worker after a transient.
   * - 3
     - A sigma check against 10% fails a correct model by sampling error alone.
     - high
     - Not built. Monte Carlo and the fresh-draw check come with the LVF work.
     - signoff/pending, rows ``plan:lvf:*``.
   * - 4
     - The CI budget did not add up.
     - high
     - CI builds the two-cell sample only. The manual's budget table is built from counted runs and the stage times that .ci/run prints.
     - The budget section of doc/manual.rst and the stage table of every CI run.
   * - 5
     - The kit's grids are too coarse for the between-point bound.
     - high
     - Every interval of every table is checked by a run at its midpoint and split where it misses 5% or 2 ps for delay and slew, or 2 ps for constraints. Added points are reported with the error that required them.
     - tests/test_characterise.py, the split cases. The report doc/grids.txt of the CI build.
   * - 6
     - Each ngspice instance keeps every plot and deck, so memory grows.
     - high
     - The engine saves only the measured vectors and destroys each plot after reading it. Each worker process sources one deck only, and each deck has a pool of workers of its own, kept until the characterisation ends (finding B1).
     - tests/test_engine.py, 100 transients with flat memory.
   * - 7
     - The ring oscillator does not start below about 1.2 V.
     - high
     - Not built. The divider confirmation comes with the VR corner.
     - signoff/pending, row ``plan:divider``.
   * - 8
     - The kit's Liberty templates hold placeholder indices.
     - medium
     - Grids are read from each cell's own timing groups at each corner. Transient windows are sized per point from its slews and load, and a search bracket is widened by doubling up to a stated count.
     - tests/test_kit.py, grids at tt and ss. tests/test_search.py, the doubling limit.
   * - 9
     - Sigma measured at tt only was written and used elsewhere.
     - medium
     - Not built. The plan runs Monte Carlo at every library corner and at VR.
     - signoff/pending, rows ``plan:lvf:*``.
   * - 10
     - The path A rule found nothing in dlxtn_1, whose input stage is a clocked inverter.
     - medium
     - Path A also takes the clock-gated devices of a clocked-inverter input stage.
     - tests/test_graph.py, every sequential cell's extracted netlist checked by nets.
   * - 11
     - OpenSTA ignores constraint sigma, and the plan gave hold the lower tail.
     - medium
     - Not built. The manual states the rule for the LVF writer.
     - signoff/pending, row ``plan:lvf:writer``.
   * - 12
     - One sensitivity coefficient per device type misses the kit's mismatch size.
     - medium
     - A is calibrated per device type from an operating-point Monte Carlo of one device of the type at its most common width in the cell, 500 draws on the corner's ``_mm`` section with a seed block of its own (uglis/variation/threshold.py). Sharing one block of seeds made the types' thresholds correlate (nfet against pfet at -1.000), so their sampling errors added up. At tt the calibration gives 57.20 mV (nfet_01v8, 0.42 um), 21.26 mV (pfet_01v8_hvt, 0.42 um) and 21.02 mV (special_nfet_01v8, 0.36 um), doc/sensitivity_tt_025C_1v80.txt. A/sqrt(W) still overstates the nfet at 0.64 and 0.65 um by 37% to 38%, and the special_nfet's voff term is not folded in.
     - tests/test_sensitivity.py, one device's offset sigma by hand, and the planted fault tests/faults/sqrt_width.patch. signoff/pending, row ``plan:lvf:sensitivity``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 14 58

   * - No.
     - Case
     - State
     - Rule or fix
   * - R1
     - Early and late sigma taken at the one-sigma quantiles lose the skew, and STA adds them to the nominal value, not to the draws' mean.
     - fixed in the sigma rule; tables, writer and draw count open
     - Each sigma is one third of the distance from the NLDM value to the fitted skew-normal's 0.135% or 99.865% quantile (uglis/variation/sigma.py, tests/test_sigma.py with the half-normal case). In 200 draws of dfxtp_2 clock-to-Q at tt_025C_1v80 and ss_100C_1v60 (doc/variation_tt_025C_1v80.txt and doc/variation_ss_100C_1v60.txt, from ``uglis variation`` with base seed 1000, at a 10 ps clock and 0.5 fF and at 0.5 ns and 20.6 fF) the one-sigma rule gave early and late within 0.04 ps of each other everywhere, while the new rule gave 12.29 and 16.64 ps for the fall delay at ss_100C_1v60 and the fast point. The draws' mean lay 0.6 to 2.4 ps above the nominal value. Early and late sigma carried bootstrap relative standard errors of 6.7% to 9.4% at 200 draws, so the plan's 5% holds for the standard deviation only, and 400 to 701 draws are needed. Rows ``plan:lvf:*``.
   * - R2
     - The scan and enable flip-flops would ship with unchecked DE, SCD and SCE pins and no CLK min_pulse_width.
     - fixed in the writer; cells built
     - The writer refuses a cell that lacks any arc that uglis/cells.py requires of it, and the list for sdfxbp_1 and edfxtp_1 holds DE, SCD and SCE setup and hold and CLK min_pulse_width. tests/test_liberty.py drops one arc at a time. Release run AN writes both cells with every one of those arcs.
   * - R3
     - The pushout criterion does not fit latch setup and hold or removal.
     - fixed in the measurements; cells built
     - Latch setup is D-to-Q pushout against an early D. Latch hold and removal are pass-fail with Q held within 10% of vdd of its stored level. Recovery is clock-to-Q pushout. Each criterion is one function that judges a single offset (uglis/measure/latch.py, uglis/measure/asynchronous.py, tests/test_latch.py, tests/test_asynchronous.py). In one-off runs at tt_025C_1v80 with 10 ps ramps and 0.5 fF, the flip-flop criterion on dlxtn_1 with a 2 ns open phase implied setups of 1.884 ns (rise) and 1.954 ns (fall) to the closing edge, and Q crossed 688 ps and 786 ps before the closing edge. The new definitions gave a latch setup of 0.177 and 0.119 ns and a hold of -0.164 and -0.110 ns. On dfrtp_1 Q never crossed its threshold once RESET_B was released 212.6 ps or more after CLK, so the pushout reference run failed, while the new removal gave 0.213 ns and recovery -0.175 ns. Release run AN characterises dlxtn_1, dfrtp_1 and dfstp_4 with these definitions. The direct-run constraint check (uglis/verify/constraints.py) runs its own decks on the setup and hold of the five flip-flops, and its decks for latch setup and hold, recovery and removal are not built (rows ``plan:check:latch-direct`` and ``plan:check:direct-release``).
   * - R4
     - The result cache returned old numbers after the measurement code was corrected.
     - fixed
     - The deck hash holds the content hash of the engine, the bench, the kit reader, the cell list, the measurement code and the deck templates. tests/test_bench.py changes each of these files in a copy of the tree and requires a new hash.

Findings of the first build
---------------------------

The first build of the CI sample found the cases below. Each is entered with its fix, or with the reason it stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - No.
     - Case
     - State
     - Fix, or what stays open
   * - B1
     - Every further deck sourced into one libngspice instance loads more slowly than the one before (4.8, 11, 19 and 28 s for four loads), so a worker that switches decks spends most of its time loading models.
     - fixed
     - A worker process sources one deck only. Each deck has a pool of workers of its own, kept from pass to pass, and a pass hands out its jobs one at a time, heaviest first by expected cost.
   * - B2
     - Python 3.11's ProcessPoolExecutor with max_tasks_per_child stopped handing out work once its first workers were replaced, and the characterisation hung.
     - fixed
     - The pool is multiprocessing.Pool, whose worker replacement does not hang.
   * - B3
     - A PWL breakpoint at the stop time of a transient made ngspice shrink its step to 1e-22 s and abort.
     - fixed
     - Sources hold their last level past the end, and a wave whose edge ends after the stop is an error. tests/test_waveform.py.
   * - B4
     - ngspice drops a malformed device line with a warning and simulates the rest of the deck.
     - fixed
     - The engine treats such a line as an error. tests/test_engine.py, the truncated device case.
   * - B5
     - Leakage averaged 20 ns after the last edge was 20 times the settled value for dfxtp_2, because internal stack nodes settle through leakage alone.
     - fixed
     - Leakage is averaged over the last 20 us of a 200 us run, which agrees with the sign-off's operating point.
   * - B6
     - The low min_pulse_width of dfxtp_2 at ff was measured capturing a 1 only, and capturing a 0 needs a wider pulse.
     - fixed
     - Both stored values are tried and the wider requirement is written. tests/test_flop.py.
   * - B7
     - With the 2 ps bound, every interval of every constraint table still missed after two splits, and checking every interval of a 17-point grid would cost about two core-hours a corner.
     - open
     - Constraint grids are not split past 11 points an index, a cap that the CI budget holds now that CI builds one corner. The midpoints of the last grid are still run. At tt_025C_1v80 one interval still misses, the min_pulse_width fall table by 2.16 ps, and it is listed in signoff/pending with its error.
   * - B8
     - The kit's ss_100C_1v60 and ff_n40C_1v95 tables cannot be met within the 10% kit median by the models that the sign-off simulates. The delay and slew medians are 17.5% and 22.7% in the signoff run of .ci/run in run C of the first slice, with dfxtp_2 clock-to-Q faster than the kit at ss and slower at ff. At tt the median is 5.9%. At the kit's own grid, dfxtp_2 clock-to-Q lies 14.1% (ss) and 18.0% (ff) from the kit with libs.tech/combined, which the sign-off simulates, and 4.0% and 8.3% with libs.tech/ngspice (manual, Results of the CI build).
     - open
     - No change to the method can serve both the sign-off's own simulation (within 5%) and these kit tables, and the specification's corners do not accept ``unlike_kit``. Both corners are left out of the written library and stand in signoff/pending by name with their measured medians, rows ``*:liberty:ss_100C_1v60/present`` and ``*:liberty:ff_n40C_1v95/present``, which serve both configurations. The revised lock holds no constraint goal at those corners until they return (finding 14 of the shared review).
   * - B9
     - The constraint medians against the kit are 13.8% (tt), 28.8% (ss) and 13.4% (ff) in the same signoff run, over the locked goal of 10%. The kit's setup and hold change more steeply with the clock transition than the simulated cell's. At a 1.5 ns clock transition and a 10 ps D transition at tt, the kit's setup of -45.4 ps (rise) and -96.7 ps (fall) lies below the pass-fail setup of the simulated cell, -20.1 ps and -71.9 ps, so the cell does not capture at the kit's offsets. Constraint loads from 0.5 to 104 fF, either model set and the plain netlist left the gap open.
     - closed by the revised specification
     - With the constraint grids split to 11 points an index the tt median was 12.846% (a CI run of the first slice, whose commit did not land), and the left-out corners gave no figure. The revised lock bounds the class of constraint arcs at tt_025C_1v80 by 20% and holds no goal at the left-out corners (finding 14 of the shared review). The gap to the kit stays as measured: 12.858% on the CI build of commit 489468b.
   * - B10
     - Two parts of the tt constraint gap have a cause that the reference CSV of a CI run of the first slice, whose commit did not land, shows. First, the kit's flip-flop samples later on a slow clock than the simulated cell. At a 10 ps clock transition the kit's clock-to-Q rise of dfxtp_2 lies within 0.4 ps of the cell's, and at 1.5 ns it is 30.9 ps slower, while its setup lies 16 to 70 ps lower and its hold 4 to 40 ps higher on the same rows. Second, the kit's min_pulse_width of dfxtp_2 at 0.5 ns and 1.5 ns transitions is 0.8333 ns and 2.5 ns for both levels, the transition divided by 0.6, which is the full 0 to 100% time of the kit's ramp. The cell itself takes a pulse of 0.50 ns (low) and 0.28 ns (high) at 0.5 ns. These 22 entries lie 40% and 66% from the kit at the median.
     - kept as measured
     - The written pulse width stays the least pulse that the cell takes, which is what the sign-off simulates. With the pulse-width entries equal to the kit's, the tt median of that run would still be 11.5%, so neither part alone closes the goal. The case belongs to B9.
   * - B11
     - The direct-run constraint check of dfrtp_1 failed one of its 36 points when the constraint grids were split at a 2 ps midpoint error. At hold rise, CLK 0.07 ns and D 0.07 ns, the cell still held its value 2 ps outside the written -39.50 ps, because the search gave -41.43 ps there. The bilinear value was 1.93 ps off, inside the grid's bound, and the direct decks and the search differ by about 0.1 ps. A grid bound equal to the check's margin leaves no room for either.
     - fixed
     - Constraint and pulse-width grids are split where a midpoint misses 1.5 ps. The CI stage ``constraint check`` runs the 36 points of dfxtp_2, and the release build those of dfrtp_1 too.
   * - B12
     - The removal and the RESET_B low pulse of dfrtp_1 depend on the cell's history. At 10 ps transitions the removal was 212.6 ps after a clock pulse under the clear and 276.7 ps from the operating point, and the RESET_B pulse was 180.9 ps with CLK low and 298.4 ps with CLK high. The first characterisation took one history each, and the sign-off's arcs check found the cell still failing at the written values.
     - fixed, one part open
     - Removal is the greater of the two histories and the RESET_B pulse the wider of the two clock levels. Recovery is measured after a clock pulse only, and whether the operating point is a state the cell reaches in use is not settled. Row ``plan:measure:sky130_fd_sc_hd__dfrtp_1/recovery-history``.
   * - B13
     - The fresh-draw sigma check cannot see early and late sigma swapped. At its fixed points the two differ by at most 1.63 ps, under the 2 ps bound, so the swapped library passed all 40 comparisons.
     - closed as the architecture places it
     - The writer test on a skewed case catches the swap, as the architecture's table of planted faults says, and it stands as the [[fault]] ``swapped_sigma_writer_test``. The entry against the sigma check is gone. At the check's present points written early and late differ by at most 1.37 ps, so the check still cannot see the swap, and it is not claimed to.
   * - B14
     - Icarus Verilog 13 parses the timing checks of the Verilog models but does not apply them, so a setup violation does not make Q unknown. Yosys 0.69 with ``read_verilog -specify`` refuses the notifier argument and ``$width``.
     - open
     - The models are read with a plain ``read_verilog`` and their specify numbers are checked by the sign-off's liberty check. Rows ``plan:test:verilog-setup-violation`` and ``plan:check:yosys-specify``.

Findings of the shared review after the first build
---------------------------------------------------

The shared design review holds findings 13 to 29, from the first build, from a reading of the revised plan and from the review after the first landing. Each is entered with its failing case, its severity there, the fix or the reason for none, and the test or run that covers it. Runs P, Q and R are those of the manual's Results section.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 13
     - The delays and slews of the combined models lie 17.5% (ss_100C_1v60) and 22.7% (ff_n40C_1v95) from the kit's tables at the median, over the 10% bound, while the sign-off holds each table to 5% of its own runs of the same models.
     - high
     - The two corners stay in the specification and are left out of the written library. Each stands in signoff/pending by name with its measured median, 17.455% and 22.673% from run C of the first slice, until a later run measures them again.
     - Rows ``uglis:liberty:ss_100C_1v60/present`` and ``uglis:liberty:ff_n40C_1v95/present``. tests/test_config.py, the written corners.
   * - 14
     - A constraint is the difference of two path delays, so the 10% constraint-median goal failed a correct model at tt (13.588% in the first build), and the left-out corners had goals with no figure.
     - high
     - The locked goal is one figure for the class of constraint arcs at tt_025C_1v80, 20%, with its reason in the lock file. The ss and ff goals return with their corners. The direct-run check keeps its 2 ps bound.
     - The goals check of runs P and Q. ``uglis kit-report``, whose constraints median is the goal's figure (tests/test_kit_report.py).
   * - 15
     - CI ran 3,273 s on eight cores with four cells and 500-draw Monte Carlo, past the 60 minutes that it must meet on two.
     - high
     - CI characterises dfxtp_2 and inv_1 at tt_025C_1v80 with 200 draws, and dfrtp_1 and dlxtn_1 belong to signoff/release.toml and ``make release``. A constraint midpoint is checked by the two runs at the ends of the 1.5 ps bound about the bilinear value, and only a miss is searched to 0.1 ps, which cut the constraint runs of dfxtp_2 from 38,588 to 23,435 and its characterisation on two cores from 2,039 s to 1,425 s.
     - Run P, on two cores, and the budget section of the manual. tests/test_characterise.py, the bound check against full searches on a kinked table.
   * - 16
     - Early and late sigma at the one-sigma quantiles lose the skew: a half-normal's 99.865% point lies at mean + 3.99 s where STA would form mean + 3.04 s.
     - high
     - Each sigma is one third of the distance from the nominal value to the point's 0.135% or 99.865% quantile.
     - tests/test_sigma.py, the shape's quantiles on four populations and the skewed table in both senses.
   * - 17
     - edfxtp_1 had no DE setup or hold, so STA found no check on a late DE.
     - high
     - The writer refuses a cell that lacks any constraint arc of its function or its CLK min_pulse_width.
     - tests/test_liberty.py, two missing arcs in both orders, for dfxtp_2 and for the new cells: sdfxbp_1 without its SCE hold and SCD setup, and edfxtp_1 without its DE setup and D hold (``test_a_scan_or_enable_flop_lacking_two_arcs_is_refused_naming_both``). tests/test_verilog.py, the same refusals by the Verilog writer. tests/test_settings.py, the worse of the two SCE and DE settings on unequal inputs in both orders. tests/test_direct_constraints.py, the direct-run check of SCE setup rise and DE hold fall and setup fall at (0.01 ns, 0.01 ns), inside passing under every setting and outside failing under the one that the table holds. The release build of the Results section writes the two cells with every arc.
   * - 18
     - Pushout does not define latch setup, latch hold or removal.
     - medium
     - Case R3 above: latch setup by D-to-Q pushout against an early D, latch hold and removal by pass-fail with a 10% disturbance limit.
     - tests/test_latch.py and tests/test_asynchronous.py. For the new cells, DE setup fall and DE hold rise of edfxtp_1 leave Q as it was and are judged pass-fail with the same 10% limit (tests/test_settings.py, and the direct-run check of DE setup fall in tests/test_direct_constraints.py), and the SET_B removal and low pulse of dfstp_4 take the clear's definitions with the stored level inverted (tests/test_settings.py, and the second simulation of the preset delay in tests/test_second_simulation.py). Row ``plan:check:latch-direct`` for the direct-run check of the latch.
   * - 19
     - A corrected measurement left every cache key unchanged.
     - medium
     - Case R4 above: the key holds the content hash of the engine, bench and measurement sources.
     - tests/test_bench.py.
   * - 20
     - Early and late sigma from a per-point skew-normal fit carry about 9% relative error at 200 draws, against 5% for the standard deviation, and 43% of 200-draw half-normal sets had no fit.
     - high
     - One Pearson type III shape per table from the pooled standardised draws of its Monte Carlo points, each point with its own mean and standard deviation; a zero spread or a nan is an error that names the table and point. The sigma check's bootstrap refits the shape on each resample. The CI check points come from a pilot on seeds of their own (doc/sigma_points.txt), and the check gates the figures whose pilot miss probability lies under 1%. At 200 draws early and late still carry 6.7% to 9.4%, so no dfxtp_2 position gates cell_rise.
     - tests/test_sigma.py and tests/test_sigma_check.py. Row ``plan:lvf:fresh-check`` for the ungated figures.
   * - 21
     - A corner that the kit does not ship has no header, no grid and no check, and the divider prediction reads the Liberty at tt_025C_VR.
     - high
     - Not built. VR is not fixed yet, and no configuration names a corner that the kit does not ship. The corner-goal rule of finding 22 already treats such a corner as needing no kit goal.
     - Rows ``plan:corner:VR`` and ``plan:divider``.
   * - 22
     - A corner brought back without its constraint goal would pass with a constraint median of 28.8%.
     - medium
     - ``config.constraint_goal_gaps`` names every corner that a configuration gives a ``lib``, that the kit ships, and whose included lock bounds no constraint median.
     - tests/test_config.py, a configuration just past the rule and one inside it, and both project configurations.
   * - 23
     - At one model load a draw, the LVF and sigma-check Monte Carlo would spend 24 minutes of loads on two cores.
     - high
     - A draw is ``setseed`` and ``reset`` on a deck loaded once per worker. The stage times come from measured runs.
     - tests/test_monte_carlo.py, a draw by reset equal to a fresh source. Runs P and Q.
   * - 24
     - The release limits would not be locked.
     - none
     - No change: signoff/release.toml includes the locked signoff/release.limits.toml.
     - ``signoff lock`` in the project's tree.
   * - 25
     - From run S, a second history for every setup and hold search, the Cinv fault, the skew matrix and constraint Monte Carlo would bring the two-core CI to about 68 minutes.
     - high
     - A grid point is searched in full under the closed history and the open history is run at that figure, searched on only where it fails, so the second history costs about two runs a point rather than a search. CI runs only the rows of Tables 1 and 2 of the skew study, for dfxtp_2 at the fastest point, and the full matrix belongs to the release build. The Cinv fault searches again only the 38 setup entries that the direct-run check reads. Constraint Monte Carlo is not built yet and keeps its row.
     - The two-core CI run AR, with its stage times in the Budget section of the manual. Row ``plan:lvf:tables``.
   * - 26
     - Constraint Monte Carlo needs over 10,000 transients in CI, and a draw searched under another history than its nominal value biases the sigma.
     - high
     - Not built. build/char/CELL/CORNER.json now records at every grid point which history the written figure holds, so each draw can be searched under it.
     - Row ``plan:lvf:tables``.
   * - 27
     - With the worse history written, the direct-run check would fail a correct table under the benign history, whose outside run can pass.
     - high
     - Every point runs reference, inside and outside under both histories. The inside run must pass under both and the outside run must fail under at least one, which for a correct table is the history that it holds. The history is part of every job's points and so of the cache key.
     - tests/test_direct_constraints.py, judge cases on unequal histories in both orders, and real runs at hold fall (1.4 ns, 1.4 ns): a table lowered by 3 ps fails inside under closed and passes under open, and a correct worse-of value passes with the open outside run passing. tests/test_characterise.py and tests/test_bench.py, two jobs that differ only in their history.
   * - 28
     - Leaving out a required table drops its cell, so dfxtp_2 would leave the CI library for a pulse-width miss of 2.16 ps.
     - medium
     - The caps on points and rounds are a budget. Past it an interval is split while it misses the 2 ps limit, at a kink where a neighbour's line confirms one, for at most six more rounds. A cell whose table still misses the limit is left out of the written library and printed. A miss at a cell's centre belongs to the index whose interpolation makes it.
     - tests/test_characterise.py (a table past the limit split past its cap, one between 1.5 and 2 ps listed, both orders of two tables of which one misses, kinks, the owning index) and tests/test_liberty.py (a cell over the limit left out). The grid reports of the CI and release runs.
   * - 29
     - The combined library's sf and fs sections drive opposite to their labels.
     - medium
     - The skew study labels each section by the measured drive of nfet_01v8 and pfet_01v8_hvt against tt and fails where a drive contradicts the expected label. The kit's fs section stands for the document's SF and its sf section for the document's FS (manual, Skew study).
     - tests/test_skew.py, the labels of tt, sf and fs from their measured drives, the architecture's currents within 0.5%, and a contradicting label that fails. The drive table of doc/skew_dfxtp_2.txt (run AR).
   * - 30
     - Four corners of four dfxtp_2 constraint tables at 200 draws cost about 17 minutes on two cores against a 6 minute row, and eight points cannot fill the tables.
     - high
     - Not built; constraint Monte Carlo comes with its own issue.
     - Row ``plan:lvf:tables``.
   * - 31
     - OpenSTA breaks the ring where its own levelizer closes the loop, so the stage past the break differs from a correct SDF by 4 to 11 ps.
     - medium
     - Not built; the divider views come with their own issue.
     - Rows ``plan:check:views``, ``plan:check:timed-paths`` and ``plan:writer:sdf``.
   * - 32
     - An SDF of IOPATH and SETUPHOLD alone leaves the width check and the net arcs unannotated.
     - medium
     - Not built.
     - Row ``plan:writer:sdf``.
   * - 33
     - Icarus starts every net unknown, so neither the ring nor the divider makes an edge, and it warns for each timing check in an SDF.
     - medium
     - Not built.
     - Row ``plan:check:views``.
   * - 34
     - A midpoint checked under one variant, or required to fail under the variant that a grid point holds, misjudges a table that holds the worse of several histories or settings.
     - high
     - A midpoint's upper end must pass under every history and setting, each against its own reference, and its lower end must fail under at least one, the direct-run check's rule. The variants that hold the grid points around it run first, and a miss is searched in full under every variant.
     - tests/test_settings.py (an open history 13 ps above the closed one in both orders, a benign variant passing below the bracket, the held variant run first at the lower end, every variant below, a pass-fail table, an unknown variant named) and tests/test_characterise.py (the held variants of a midpoint, most frequent first, with and without settings). Release runs AE and AN (their rounds; the direct-run check failures of sdfxbp_1 and edfxtp_1 at the fastest transitions in run AE are case C13).
   * - 35
     - The work order allowed today's stages 35 minutes where the budget table gives them 29, and with the new steps the total would pass 60 minutes on the slower machine.
     - high
     - The target for today's stages is the table's 29 minutes on two idle cores of the reference machine. Open: the constraint searches are not yet halved, and CI runs of this project's machine stand in the manual's Budget section beside the target.
     - The Budget section and row ``plan:ci:time``.
   * - 36
     - The sigma check's 2 minutes were run W's delay arcs alone; the fresh check of constraint sigma costs 215 s to 373 s more on two cores.
     - medium
     - The row covers delay and constraint arcs at 3 minutes. The constraint fresh check is not built.
     - Rows ``plan:lvf:tables`` and ``plan:lvf:fresh-check``.
   * - 37
     - A constraint transient was priced at run V's six-core figure, 0.158 s, where the reference machine implies 0.18 s to 0.195 s.
     - medium
     - The benchmark line at the start of .ci/run measures a constraint-search transient beside a model load, a 3 ns transient, a batch run and a draw, and a line that cannot be read back fails CI.
     - tests/test_benchmark.py (the line read back, a missing, repeated, garbled or non-positive cost, and a missing operation) and the benchmark stage of runs AG and later.
   * - 38
     - On the slower machine the stages slowed by 1.13 to 2.0 times while its transient slowed 1.2 times, because batch checks and draws slow with the model load.
     - high
     - Each stage of the Budget section is counted work times its own unit cost from the benchmark line.
     - The Budget section.
   * - 39
     - Work moved out of CI only past 60 minutes on the machine at hand, so a 50-minute run on the reference machine would take 75 on the slower one and trigger nothing.
     - medium
     - The trigger is 40 minutes on the reference machine or 60 scaled to the slowest machine measured. The Monte Carlo and sensitivity reports, which gate nothing, now run in the release build.
     - The Budget section and .ci/run.

Cases of the review after the first landing
-------------------------------------------

The review after the first landing brought the cases C1, C4, C5 and C8 to C11. C2, C3, C6 and C7 came up while they were mended. Runs T, U and V are those of the manual's Results and Release sections. The history probe and the accuracy probe were one-off scripts on the extracted dfxtp_2 at tt_025C_1v80, not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 32 26

   * - No.
     - Failing case
     - Severity
     - Fix, or what stays open
     - Covered by
   * - C1
     - Written tables kept midpoint misses over the 2 ps limit because refinement stopped at its cap: dfxtp_2 CLK min_pulse_width fall (2.16 ps), and in the release library dfrtp_1 CLK min_pulse_width fall (2.22 ps), RESET_B min_pulse_width fall (2.78 ps) and removal_rising rise (2.42 ps), dlxtn_1 setup_rising fall (3.07 ps) and hold_rising fall (2.58 ps).
     - high
     - The caps are a budget. Past it an interval is split while it misses the limit, at a kink where one is confirmed, for at most six more rounds, and a cell whose table still misses the limit is left out and printed (finding 28).
     - tests/test_characterise.py and tests/test_liberty.py. The grid reports of runs U and V and the ``plan:grid:`` rows of signoff/pending.
   * - C2
     - With the cap lifted, a miss at a cell's centre that came from the bend along the data transition split every interval of the clock index beside it. The first build with the lifted cap grew setup rise of dfxtp_2 to 33 by 34 points and ran 123,060 transients in 2,618 s on seven workers.
     - high
     - A centre's miss belongs to the index whose interpolation makes it, found from the interval's two points on the cell's edges. The next build held 9 to 14 points an index.
     - tests/test_characterise.py, a bend along either index in both orientations.
   * - C3
     - A kink taken from a line drawn through the midpoint confirmed itself, so a smooth bend was split away from its midpoint. Hold fall of dfxtp_2 kept the cell from 0.01 ns to 0.247 ns of D transition, and the direct-run check failed at (0.07 ns, 0.07 ns), whose inside run missed its limit by 0.5 ps under both histories.
     - high
     - A kink is taken only where the line on the midpoint's side runs through a neighbour and reproduces the midpoint within half the bound. The check then passed all 36 points.
     - tests/test_characterise.py, a smooth bend split at its midpoints, which fails with the old rule, and a kink in the first interval found once a midpoint gives it a neighbour.
   * - C4
     - Hold of dfxtp_2 depends on the data history: at hold fall (1.4 ns, 1.4 ns) the inside run of the direct-run check passed when the data's previous edge came while the master was open and failed when it came while the master was closed.
     - high
     - Setup and hold are searched under both histories at every grid point, and the table holds the worse. Run T measured the closed history worse by up to 2.24 ps in hold fall and by 0.52 to 1.34 ps in setup fall, with the two within 0.32 ps in the rise tables. The cause is the floating node a_561_413 of the master's feedback (manual, Data histories).
     - tests/test_flop.py and tests/test_characterise.py, the worse of two unequal histories in both orders and two cache entries for two histories. The direct-run check of run U under both histories.
   * - C5
     - The searches at reltol=1e-3 put hold fall of dfxtp_2 at (1.4 ns, 1.4 ns) 1.1 ps earlier than the check's decks at 1e-4. Over the check's 36 points the accuracy probe found the 1e-3 figures up to 1.34 ps from those at 1e-4, past the 0.5 ps that the grid bound leaves inside the check's margin.
     - high
     - The searches run at reltol=3e-4, at most 0.42 ps from 1e-4 in the probe, at 1.56 times the cost of a run.
     - The accuracy probe, and the direct-run check of run U.
   * - C6
     - A previous data edge late in the open phase raises hold rise: with its crossing 0.50 ns before the clock's instead of 0.73 ns, by 3.0 ps at (0.07 ns, 0.07 ns) in the history probe, because the master node a_466_413 has not settled.
     - medium
     - Open. The tables hold a previous edge at the start of the open phase.
     - Row ``plan:measure:sky130_fd_sc_hd__dfxtp_2/previous-edge-lead``.
   * - C7
     - lib/release/uglis_tt_025C_1v80.lib said that ``make library`` generated it, while the release stages had.
     - low
     - The first line names the make target and configuration that wrote the library.
     - tests/test_liberty.py, the first line under both configurations. The samples of runs U and V.
   * - C8
     - A cache entry cut short gave a raw JSONDecodeError traceback from ``make characterise``.
     - medium
     - A damaged entry is named on one line, measured again and replaced.
     - tests/test_bad_input.py, four kinds of damage, a sound entry read without a run, and a real ngspice run of a cut-short entry.
   * - C9
     - A characterisation record cut short gave a traceback from ``uglis liberty``, after the new header.lib had been written beside the old library.
     - medium
     - Every command renders its files before it writes any and renames them together, and a damaged record is named on one line.
     - tests/test_bad_input.py, a cut-short record that leaves the old library byte-equal with no new or temporary file.
   * - C10
     - A configuration with a TOML syntax error reached the CLI as "argument --corners: expected one argument".
     - medium
     - The configuration reader names the file and the TOML error, and a failed query for cells or corners stops make with that line.
     - tests/test_bad_input.py, through ``uglis corners`` and through ``make -n library``.
   * - C11
     - PDK_ROOT unset gave a KitError traceback.
     - medium
     - The CLI prints the kit's error on one line with status 2, and checks the kit files before any run.
     - tests/test_bad_input.py, PDK_ROOT unset, a PDK_ROOT without the kit, and each kit file missing or damaged.

   * - C12
     - In release run AC the midpoint checks of edfxtp_1 DE hold rise missed by 12.7 to 13.2 ps at 21 of 25 midpoints checked past the cap, and the table grew to 31 by 28 points without meeting the bound. A one-off probe found the measured figure smooth, but under setting stored1_d0 the open history 12.4 to 13.0 ps worse than the closed one, while a midpoint check runs the closed history alone.
     - high
     - The midpoint check follows the rule of finding 34: every history and setting at the upper end, at least one failure at the lower end, the variants that hold the neighbouring grid points first.
     - Finding 34 above, and release run AE.
   * - C13
     - In release run AE the direct-run check failed 9 points of sdfxbp_1 and 4 of edfxtp_1, all at 0.01 ns and 0.07 ns transitions. D, SCD and SCE hold rise of sdfxbp_1 and D hold of edfxtp_1 were written over 2 ps above the direct runs' figure, and SCD setup fall of sdfxbp_1 and D setup fall of edfxtp_1 below it. The searches' phases came from a 1.2 ns window and were about 0.6 ns long at those transitions, and internal nodes of the two cells' input multiplexers had not settled.
     - high
     - Constraint and recovery runs settle from a 3 ns window (manual, Measurements).
     - tests/test_second_simulation.py, the search's runs against the direct-run deck at the fastest point of edfxtp_1 D hold rise and of sdfxbp_1 SCD setup fall, and release run AN, whose direct-run check passed every point of the five flip-flops.

Findings of the skew study
--------------------------

The skew study of issue 11 met the cases below. Runs AR and AS are named in the manual's section Skew study.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No global corner bounds setup. Inside a corner, the Cinv A NMOS and the Cinv B PMOS made fast (Skew 1) give the worst setup in every column of every cell at both points, 1.06 to 1.90 times the worst global corner's figure, and 1.14 (rise) and 1.43 (fall) times for dfxtp_2 at the fastest point.
     - high
     - None in the written library yet, which holds tt_025C_1v80 with the sigma of the delay arcs only. The study reports the gap by cell, point and column. The constraint sigma of the LVF tables is the part of the plan that must cover it.
     - doc/skew_dfxtp_2.txt (run AR) and doc/skew_release.txt (run AS). Row ``plan:lvf:tables``.
   * - S2
     - No global corner bounds hold. The same two devices made slow (Skew 2) give the worst hold in every column, and in eight columns of dfxtp_2, dfrtp_1, dfstp_4 and dlxtn_1 they turn hold positive where every global corner's hold is negative, by up to 101.5 ps (dfxtp_2 hold rise at the middle point, -38.68 ps at FS and +62.86 ps at FS(Skew 2)).
     - high
     - As for S1.
     - doc/skew_release.txt (run AS). Row ``plan:lvf:tables``.
   * - S3
     - The rows of the document's Table 2 miss the worst hold fall of dfxtp_2, dfrtp_1, dfstp_4 and sdfxbp_1, which comes from SF(Skew 2). CI runs those rows only, so its report names FF(Skew 2) at +5.78 ps for dfxtp_2 at the fastest point, where the full matrix finds +10.04 ps.
     - medium
     - The release build runs the full matrix at both points for every cell. The manual says that the CI report's worst row is the worst of the document's rows.
     - doc/skew_release.txt (run AS). Row ``plan:skew:ci-rows``.

Findings of the repairs
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 32 26

   * - No.
     - Failing case
     - Severity
     - Fix, or what stays open
     - Covered by
   * - P1
     - edfxtp_1 clock-to-Q and CLK high pulse ran with D a quarter span before the clock, inside its setup window, so cell_fall read 24 ps slow.
     - high
     - D moves with the falling clock, half a span ahead.
     - tests/test_direct_delays.py, release run AX.
   * - P2
     - inv_1 cell_fall missed 5% inside a slow grid cell whose centre stood at the limit, since delay grids were refined to the limit itself.
     - medium
     - Delay and slew midpoints are held to 3.75% or 1.5 ps.
     - tests/test_direct_delays.py, runs AW and AX.
