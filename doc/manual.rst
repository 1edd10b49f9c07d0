UGLIS manual
============

UGLIS characterises sequential cells of sky130_fd_sc_hd with ngspice and writes Liberty and Verilog models for them. This release builds the CI sample, the flip-flop sky130_fd_sc_hd__dfxtp_2 and the support cell sky130_fd_sc_hd__inv_1, and the release library, which adds the flip-flops sky130_fd_sc_hd__dfrtp_1, dfstp_4, sdfxbp_1 and edfxtp_1 and the latch sky130_fd_sc_hd__dlxtn_1. The delay arcs of dfxtp_2 and inv_1 carry LVF sigma, and the rest holds nominal values only. The skew study measures setup and hold of every sequential cell with its clock inverters or pass devices skewed inside the five global corners. Its written library holds tt_025C_1v80. The other two library corners of the specification miss the kit median bound and are left out, as the Corners section describes. The plan for the whole library is in the project's architecture. Everything the plan holds that is not built yet stands in signoff/pending.

Every number in a written model comes from the project's own ngspice runs. No table is taken from a shipped library, a failed run never receives a default, and no tolerance is widened to pass. The kit's Liberty is read for its header definitions and for the index values of each cell's own tables, and its table values are read only by the sign-off's comparison with the kit.

Design
------

The flow is a single pass per cell and corner.

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
     - Module
   * - netlist
     - kit layout, through ``signoff extract``
     - build/extracted/CELL.spice
     - (signoff)
   * - graph
     - extracted netlist
     - Cinv A, Cinv B, path A and path B of a sequential cell
     - uglis/graph.py
   * - bench
     - cell, corner, sample, kit Liberty header
     - one deck per cell, corner and sample
     - uglis/bench.py, decks/cell.sp.j2
   * - engine
     - deck, stimulus, load
     - vectors of one transient
     - uglis/ngspice.py, uglis/pool.py, uglis/cache.py
   * - measure
     - engine
     - delay, transition, setup, hold, pulse width, capacitance, leakage
     - uglis/measure/
   * - grids
     - measured points
     - refined tables
     - uglis/characterise.py, uglis/tables.py
   * - skew study
     - extracted netlist, step-1 groups, kit model files
     - setup and hold with one group skewed inside each global corner
     - uglis/skew.py, uglis/corner_models.py, decks/drive.sp.j2
   * - writer
     - tables
     - Liberty per cell, merged per corner
     - uglis/writers/liberty.py
   * - writer
     - tables of one corner, extracted netlist
     - Verilog model with a specify block per cell
     - uglis/writers/verilog.py
   * - verify
     - written library
     - ``signoff run signoff/uglis.toml``
     - (signoff)

The command ``uglis`` has a subcommand for each stage (``graph``, ``bench``, ``characterise``, ``skew``, ``liberty``, ``verilog``, ``report``, ``benchmark``), and the Makefile chains them.

Netlist graph
~~~~~~~~~~~~~

``uglis graph CELL`` (uglis/graph.py) reads extracted/CELL.spice of the build folder, build/ unless ``--build`` names another, or the netlist path it is given, and prints the device groups of a sequential cell. Section 2.2 of the first reference document (Effect of Within-Die Variation on Sequential Circuits Characteristics) traces setup and hold to the clock generator, Cinv A and Cinv B, and to the pass transistors of path A and path B of its figure 2, and a hold violation is a data change that passes path A just before it closes. The rule that finds these groups is the architecture's. Cinv A is the CMOS inverter whose input is the clock pin, CLK or GATE_N, and Cinv B the inverter whose input is the output of Cinv A. Path A is the pair of pass devices, gated by the two Cinv outputs, whose channels join the data-side net to the master storage node. The data-side net is the one net that both nmos and pmos devices of the D input stage drive, and the master storage node is the net that both path A and the loop devices drive. In the latch the input stage is a clocked inverter, and path A is its pair of clock-gated devices whose channels run from the storage node to a stack node that reaches a rail through one device gated by the data-side net. Path B is the other devices gated by a Cinv output whose channels end on the master storage node and feed it from the latch loop. A netlist that does not give exactly one such pair for each group is an error that names the cell.

In every cell the output of Cinv A is a_27_47 and that of Cinv B is a_193_47. The table gives the groups of the six sequential cells, nmos first, by the device names of their extracted netlists in tests/fixtures/extracted, whose numbering differs from that of the kit's reference netlists. Each name was read from its netlist line, and tests/test_graph.py holds the same names.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Devices (nmos, pmos)
     - Gates
     - Channels
   * - dfxtp_2
     - Cinv A
     - X25, X4
     - CLK
     - VGND and VPWR to a_27_47
   * - dfxtp_2
     - Cinv B
     - X16, X21
     - a_27_47
     - VGND and VPWR to a_193_47
   * - dfxtp_2
     - path A
     - X22, X10
     - a_27_47, a_193_47
     - a_381_47 to a_466_413
   * - dfxtp_2
     - path B
     - X18, X3
     - a_193_47, a_27_47
     - a_592_47 and a_561_413 to a_466_413
   * - dfrtp_1
     - Cinv A
     - X26, X7
     - CLK
     - VGND and VPWR to a_27_47
   * - dfrtp_1
     - Cinv B
     - X10, X19
     - a_27_47
     - VGND and VPWR to a_193_47
   * - dfrtp_1
     - path A
     - X13, X14
     - a_27_47, a_193_47
     - a_448_47 to a_543_47
   * - dfrtp_1
     - path B
     - X23, X3
     - a_193_47, a_27_47
     - a_639_47 and a_651_413 to a_543_47
   * - dfstp_4
     - Cinv A
     - X39, X10
     - CLK
     - VGND and VPWR to a_27_47
   * - dfstp_4
     - Cinv B
     - X24, X31
     - a_27_47
     - VGND and VPWR to a_193_47
   * - dfstp_4
     - path A
     - X14, X20
     - a_27_47, a_193_47
     - a_381_47 to a_476_47
   * - dfstp_4
     - path B
     - X11, X18
     - a_193_47, a_27_47
     - a_586_47 and a_562_413 to a_476_47
   * - sdfxbp_1
     - Cinv A
     - X34, X8
     - CLK
     - VGND and VPWR to a_27_47
   * - sdfxbp_1
     - Cinv B
     - X15, X24
     - a_27_47
     - VGND and VPWR to a_193_47
   * - sdfxbp_1
     - path A
     - X13, X18
     - a_27_47, a_193_47
     - a_556_369 to a_930_413
   * - sdfxbp_1
     - path B
     - X30, X25
     - a_193_47, a_27_47
     - a_1027_47 and a_1023_413 to a_930_413
   * - edfxtp_1
     - Cinv A
     - X31, X3
     - CLK
     - VGND and VPWR to a_27_47
   * - edfxtp_1
     - Cinv B
     - X12, X22
     - a_27_47
     - VGND and VPWR to a_193_47
   * - edfxtp_1
     - path A
     - X26, X5
     - a_27_47, a_193_47
     - a_299_47 to a_986_413
   * - edfxtp_1
     - path B
     - X9, X16
     - a_193_47, a_27_47
     - a_1101_47 and a_1077_413 to a_986_413
   * - dlxtn_1
     - Cinv A
     - X16, X3
     - GATE_N
     - VGND and VPWR to a_27_47
   * - dlxtn_1
     - Cinv B
     - X5, X9
     - a_27_47
     - VGND and VPWR to a_193_47
   * - dlxtn_1
     - path A
     - X1, X15
     - a_27_47, a_193_47
     - a_465_47 and a_465_369 to a_560_47
   * - dlxtn_1
     - path B
     - X7, X13
     - a_193_47, a_27_47
     - a_650_47 and a_644_413 to a_560_47

.. list-table::
   :header-rows: 1

   * - Cell
     - Clock pin
     - Data-side net
     - Driven by
     - Master storage node
   * - dfxtp_2
     - CLK
     - a_381_47
     - the inverter of D, X24 and X6
     - a_466_413
   * - dfrtp_1
     - CLK
     - a_448_47
     - the inverter of D, X15 and X8
     - a_543_47
   * - dfstp_4
     - CLK
     - a_381_47
     - the inverter of D, X34 and X15
     - a_476_47
   * - sdfxbp_1
     - CLK
     - a_556_369
     - the scan multiplexer of D and SCD
     - a_930_413
   * - edfxtp_1
     - CLK
     - a_299_47
     - the enable multiplexer of D and the stored value
     - a_986_413
   * - dlxtn_1
     - GATE_N
     - a_299_47
     - the inverter of D, X11 and X0
     - a_560_47

In sdfxbp_1 and edfxtp_1 an input multiplexer lies before path A. The scan multiplexer of sdfxbp_1 selects D while SCE is low and SCD while SCE is high. Its D branch, X33 and X3 above and X35 and X16 below, and its SCD branch, X14 and X0 above and X11 and X29 below, drive a_556_369, and the inverter X28 and X2 makes the complement of SCE at a_299_47. The enable multiplexer of edfxtp_1 selects D while DE is high and the stored value while DE is low. That value is a_791_264, which the inverter X1 and X20 drives from the slave node a_1591_413, the node from which the output inverter drives Q, so a_791_264 holds the level of Q. Its D branch, X30 and X0 above and X28 and X32 below, and its fed-back branch, X15 and X27 above and X19 and X14 below, drive a_299_47, and the inverter X7 and X2 makes the complement of DE at a_423_343. Both multiplexers invert, so the data-side net holds the complement of the selected input.

The data-side net of sdfxbp_1 is therefore a_556_369 and that of edfxtp_1 is a_299_47, the one net that both nmos and pmos devices of the multiplexer drive. The multiplexer devices belong to no group. They are gated by data and select pins, by the complement of a select pin or by the fed-back a_791_264, never by a Cinv output, and their channels end on the data-side net, not on the master storage node. The groups are the clock generator and the clock-gated pass devices between the data-side net and the master storage node, so the multiplexer counts as the cell's input stage, as the D inverter does in dfxtp_2, and path A of both cells is the pair that joins the multiplexer's output to the master storage node.

The set devices of dfstp_4 belong to no group either. They are X16 and X38 (pmos) and X33 and X27 (nmos), all gated by SET_B, and no channel of theirs ends on the master storage node a_476_47. X16 and X33 sit in the master's loop gate, which with X8 and X37 is a NAND of a_476_47 and SET_B driving a_652_21, the net that gates X1 and X25 behind path B. A low SET_B holds a_652_21 high, and while CLK is high path B then pulls a_476_47 low through X11 and X1. X38 pulls the slave node a_1028_413 to VPWR, and X27 turns off the pull-down of the slave's loop, so Q goes high through the output inverter X2 and X23 and the output stage.

Normal operation
----------------

.. code-block:: sh

   python3 -m pip install -e .
   make library          # extract, characterise, write build/lib/CORNER/uglis_CORNER.lib
   make signoff          # signoff run signoff/uglis.toml
   make test             # pytest
   make verilog          # build/verilog/CELL.v from the tables of the first written corner
   make samples          # copy the built libraries to lib/ and the models to verilog/ for commit
   make report           # doc/grids.txt, the added grid points
   make skew             # doc/skew_dfxtp_2.txt, the rows of Tables 1 and 2 of the skew study for dfxtp_2
   make release          # the release library of signoff/release.toml in build/release, then its signoff run
   make release-samples  # copy the release Liberty to lib/release/ and the models of its other cells to verilog/

``make characterise`` takes ``WORKERS`` (default: the core count). Results are cached in build/cache, so a second run after a change outside the measurement code repeats no simulation.

Inputs
------

Netlists
   Each cell is simulated on the C-extracted netlist of the kit's layout, written by ``signoff extract signoff/uglis.toml CELL`` to build/extracted/CELL.spice. This is the netlist that ``signoff run`` simulates with ``parasitics = "c"``.

Models
   The deck loads libs.tech/combined/sky130.lib.spice with the section of the corner's process, or its ``_mm`` section for a Monte Carlo sample.

Kit Liberty header
   For each corner the kit Liberty of the same name supplies units, thresholds, slew thresholds, slew_derate_from_library, operating conditions and the normalized driver waveform. A header without any of these is an error that names the missing attribute. The header's lu_table_templates hold placeholder indices, so the starting grids are read from index_1 and index_2 of each cell's own timing groups at that corner.

Bad input
~~~~~~~~~

Every file and setting that the Makefile and ``uglis`` read is checked where it is read. A missing or damaged one stops the command with one line on stderr, ``uglis: FILE OR SETTING: WHAT IS WRONG``, and a non-zero status. A bug in the code is not caught and still shows its traceback. The Makefile takes its cells and corners from ``uglis cells`` and ``uglis corners``, and a failed query stops make with the uglis line; ``make clean`` and ``make test`` ask for neither.

A command renders everything it writes before it writes anything. Each file then goes to a hidden temporary name beside it, and all are renamed once every one is written, so a failed run leaves the previous outputs as they were, with no new header.lib beside an old library, no half set of cell files and no temporary file. This holds for the header, cell files and merged library of ``uglis liberty``, the models of ``uglis verilog``, the records and costs.json of ``uglis characterise``, the reports and plots of ``report``, ``kit-report``, ``variation``, ``sensitivity`` and ``sigma-pilot``, and the Monte Carlo and threshold records. ``uglis lvf`` reads the inputs of every cell before the first draw and writes all the records once every cell is drawn, so a failure in the last cell loses the draws of the others.

A damaged cache entry is never read as a value. The command names it, for example ``uglis: cache entry build/cache/ab/KEY.json is damaged (Expecting value: line 1 column 1 (char 0)), measured again``, runs the job again, and the new result replaces the entry. The sigma check and the sigma pilot keep each cell's draws in build/variation/fresh and build/variation/pilot as soon as they are drawn, for a later run to reuse, and treat a damaged one of those records the same way.

.. list-table::
   :header-rows: 1

   * - file or setting
     - read by
     - refused when
   * - configuration (``--config``, ``CONFIG``) and its include
     - every command and the Makefile
     - it is missing, is not TOML (the line names the file and the TOML error), has a [[corner]] without a name, a corner without process, vdd or temp or with a value of the wrong type, no corner, or a library.cells that is not a list of names; ``uglis cells`` and ``uglis corners`` also refuse an empty list
   * - ``kit`` in the configuration
     - every command that reads the kit
     - it names no kit of uglis/kit.py
   * - ``PDK_ROOT``
     - every command that reads the kit
     - it is not set, or holds no folder of the kit
   * - kit Liberty of each corner
     - characterise, liberty, bench, lvf, variation, sensitivity, the checks, benchmark
     - it is missing, its header is cut short or lacks an attribute, or a cell group is missing or cut short
   * - kit LEF
     - liberty
     - it is missing or holds no SIZE for a cell
   * - model library (libs.tech/combined/sky130.lib.spice)
     - the commands that simulate
     - it is missing or lacks the section of a corner's process; damage further in stops ngspice, whose error names the deck
   * - build/extracted/CELL.spice
     - graph, characterise, verilog, lvf, variation, sensitivity, check-constraints, bench, benchmark
     - it is missing, holds another subcircuit, or holds a line that the reader does not know, and for graph also when its subcircuit has no .ends
   * - build/cache/XX/KEY.json
     - characterise
     - it is not JSON, is not a list of results, or holds another count of results than the job's points; it is then measured again
   * - build/char/CELL/CORNER.json
     - liberty, verilog, report, lvf, check-sigma, sigma-pilot
     - it is missing, cut short, or not a record of that cell
   * - build/char/costs.json
     - ``report --costs``
     - it is missing, cut short, or an entry lacks a field
   * - build/variation/lvf/CELL.CORNER.json
     - liberty, check-sigma, sigma-pilot
     - it is missing, is not JSON, or lacks a key
   * - build/variation/CELL.CORNER.json
     - sensitivity
     - it is not JSON or not a Monte Carlo record, before any run; a missing one is noted in the report
   * - written Liberty (``--liberty``)
     - check-constraints, check-sigma
     - it is missing, the checked cell is cut short, or its text does not parse; check-sigma prints FAIL after the line
   * - models/reference.CORNER.csv
     - kit-report
     - it is missing, is not text, has other columns, or holds a row with another number of fields, a cell, timing type or table that is not one name, a table of no arc class, or a value that is not a number, each row named by its line
   * - the kit's continuous models, parameters_fet and models_global files, and the legacy model file of special_nfet_01v8
     - skew
     - the other corner's section does not include one of them, or none of them holds a skewed device's model; a section's drive contradicts its label in ``skew.KIT_LABELS``; a worst global value lies within 0.1 ps of zero
   * - build/char/CELL/CORNER.json for ``remeasure``
     - remeasure
     - it is missing, cut short, not a record of that cell, or does not hold exactly one group of a named table; an unknown table name is refused before any run
   * - ``--rows``, ``--points``
     - skew
     - the value is not tables or matrix, or not fastest or both
   * - ``--workers``, ``--draws``, ``--repeats`` (``WORKERS``, ``LVF_WORKERS``)
     - the commands that take them
     - the value is not a whole number of one or more
   * - ``--corners``, ``--corner``, ``--cells``
     - the commands that take them
     - the list has an empty name, a corner is not in the configuration, a cell is not among its cells (for lvf, among the cells with an LVF arc, and for skew, among its sequential cells), or a one-corner command gets two

``uglis graph`` reads the netlist from the ``--build`` folder and names it in its one line, for example ``uglis graph: build/extracted/sky130_fd_sc_hd__sdfxbp_1.spice: no netlist``. The bench reader, which the simulating commands and the Verilog writer share, reads a subcircuit cut short at a line boundary as sound when every line left is a known device or capacitor line, because it stops at .ends and does not require one. tests/test_bad_input.py keeps that case of edfxtp_1 and dfstp_4 as an expected failure.

doc/sigma_points.txt is read only by a test, never by the Makefile or ``uglis``.

The input driver is a linear ramp. A transition index t is a ramp whose time between the slew thresholds is t times the derate, so with thresholds of 20% and 80% and a derate of 1 the full swing takes t/0.6.

Cells and arcs
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Liberty group
     - Arcs
   * - sky130_fd_sc_hd__dfxtp_2
     - ff (IQ, IQ_N), clocked_on CLK, next_state D; Q = IQ
     - CLK to Q rising_edge (non_unate); D setup_rising and hold_rising, rise and fall; CLK min_pulse_width, high (rise_constraint) and low (fall_constraint)
   * - sky130_fd_sc_hd__dfrtp_1
     - ff (IQ, IQ_N), clocked_on CLK, next_state D, clear "!RESET_B"; Q = IQ
     - as dfxtp_2, with RESET_B held high; RESET_B to Q clear (positive_unate, cell_fall and fall_transition); RESET_B recovery_rising and removal_rising (rise_constraint); RESET_B min_pulse_width low (fall_constraint)
   * - sky130_fd_sc_hd__dfstp_4
     - ff (IQ, IQ_N), clocked_on CLK, next_state D, preset "!SET_B"; Q = IQ
     - as dfxtp_2, with SET_B held high; SET_B to Q preset (negative_unate, cell_rise and rise_transition); SET_B recovery_rising and removal_rising (rise_constraint); SET_B min_pulse_width low (fall_constraint)
   * - sky130_fd_sc_hd__sdfxbp_1
     - ff (IQ, IQ_N), clocked_on CLK, next_state "(D&!SCE) | (SCD&SCE)"; Q = IQ, Q_N = IQ_N
     - CLK to Q and CLK to Q_N rising_edge (non_unate); D, SCD and SCE setup_rising and hold_rising, rise and fall; CLK min_pulse_width, high and low
   * - sky130_fd_sc_hd__edfxtp_1
     - ff (IQ, IQ_N), clocked_on CLK, next_state "(D&DE) | (IQ&!DE)"; Q = IQ
     - CLK to Q rising_edge (non_unate); D and DE setup_rising and hold_rising, rise and fall; CLK min_pulse_width, high and low
   * - sky130_fd_sc_hd__dlxtn_1
     - latch (IQ, IQ_N), data_in D, enable !GATE_N; Q = IQ
     - D to Q combinational (positive_unate); GATE_N to Q falling_edge (non_unate); D setup_rising and hold_rising against GATE_N, rise and fall; GATE_N min_pulse_width, low (fall_constraint)
   * - sky130_fd_sc_hd__inv_1
     - combinational, Y = !A
     - A to Y combinational (negative_unate)

The ff groups carry the kit's function strings. Every input pin carries rise_capacitance, fall_capacitance and their mean as capacitance. Every cell carries leakage_power for each state of its inputs and stored value (eight for dfxtp_2, twelve for dfrtp_1 and dfstp_4, thirty-two for sdfxbp_1, sixteen for edfxtp_1, six for dlxtn_1, two for inv_1) and their mean as cell_leakage_power. A low RESET_B holds Q at 0, so dfrtp_1 has no state with RESET_B low and Q high, and a low SET_B holds Q at 1, so dfstp_4 has no state with SET_B low and Q low. The leakage run of a flip-flop writes the state with one clock edge while SCE is low or DE high, and then moves D, SCD, SCE and DE to the state's levels. An open latch holds Q at D, so dlxtn_1 has no state with GATE_N low and Q apart from D; its leakage run opens the latch with D at the stored value, closes it where the state has GATE_N high, and then moves D. Outputs carry max_capacitance, the largest load of their delay tables. The area is the kit LEF's cell size.

Corners
-------

The corners are those of the locked specification, signoff/uglis.limits.toml: tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. ``uglis`` reads them from the sign-off configuration, so a corner is named in one place.

The written library holds the corners that signoff/uglis.toml gives a ``lib``, and ``make`` builds those by default. ``uglis corners`` prints them. ss_100C_1v60 and ff_n40C_1v95 miss the kit median bound on delays and slews (case B8 of doc/design_review.rst), so they are left out of the written library and stand in signoff/pending by name with their measured errors. A left-out corner is characterised on request, for example with ``make library CORNERS=ss_100C_1v60``, and returns to the library when its measured error meets the bound.

Bench and engine
----------------

One deck is rendered per cell, corner and sample from decks/cell.sp.j2. It holds the model section, ``.temp``, ``.options``, the transformed netlist, one supply source for VPWR and VPB and one for VGND and VNB, a PWL source per input and a load capacitor per output. The transformation adds, for each transistor, a gate-series voltage source whose value is a parameter (zero by default, a positive value raising the threshold magnitude of either polarity), and for each gate net a length parameter (the drawn length by default). With every parameter at its default, tests/test_transform.py requires the transformed deck's clock-to-Q of dfxtp_2 within 0.01 ps of the extracted netlist's. Its transitions differ by up to 0.0146 ps, the solver's own spread at the timing runs' tolerance, and the test stands as a listed miss (row ``plan:test:transform-noise``). A Monte Carlo deck carries its seed as ``.param mc_seed``.

The engine loads libngspice through ctypes. Its rules:

* ``set num_threads=1`` is sent before the first ``source``, and each run folder holds a .spiceinit with that line, because ngspice 45 otherwise runs two OpenMP threads whatever OMP_NUM_THREADS says.
* Stimulus and load change with ``alter``, never with ``reset``. Where a reset is needed, ``setseed`` with the draw's seed is sent first, because a reset draws the kit's mismatch again.
* Only the measured vectors are saved, and each plot is destroyed once read.
* Each further deck sourced into one ngspice instance loads more slowly than the last (4.8, 11, 19 and 28 s for four loads of the kit models in one process). A worker process therefore sources one deck only. Each deck has a pool of workers of its own, kept from pass to pass until the characterisation ends, so that each worker loads its deck once a build. A pass runs the decks one after another, the heaviest first, and hands out each deck's jobs one at a time, heaviest first by their expected cost, so that a pool does not end on one long job.
* Every line ngspice writes to its error stream is read. An error, a convergence failure, a device line that ngspice drops, or a transient that stops short raises an exception that names the cell, corner, sample and point. No value is substituted.

The cache key of a job is the SHA-256 of the rendered deck, the content of every model file it includes, the ngspice version, the measurement settings, the job's points, and the content of the engine, bench, kit reader, cell list, measurement code and deck templates. A corrected measurement therefore never reads an old result.

Timing runs (delay, transition, capacitance, leakage) use ``reltol=1e-4 trtol=1``, and the searches ``reltol=3e-4 trtol=1``. On dfxtp_2 at tt the timing setting gives a rise transition of 21.61 ps at a 10 ps clock and 0.5 fF, against 21.55 ps at ``trtol=0.15``. The searches ran at ``reltol=1e-3`` until the direct-run check found hold fall at (1.4 ns, 1.4 ns) 1.1 ps earlier than its own decks at 1e-4. A one-off probe then searched the closed history at the check's 36 points under four settings. Against 1e-4, 1e-3 moved the figures by up to 1.34 ps and 3e-4 by at most 0.42 ps, within the 0.5 ps that the grid bound leaves inside the check's margin, for 0.164 s a run against 0.105 s at 1e-3 and 0.211 s at 1e-4 on that machine.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay
     - the input crossing its input threshold to the output crossing its output threshold
   * - transition
     - the time between the output's slew thresholds, divided by slew_derate_from_library
   * - setup, pushout
     - the least data-to-clock offset at which clock-to-Q is at most 1.10 times its value at a large offset, and Q settles to the new value; ``pushout_pct`` is 10, the kit's violation_delay_degrade_pct
   * - setup, pass-fail
     - the least offset at which Q settles to the new value within the observation window
   * - hold
     - as setup, for a data change after the clock edge that must leave the captured value intact; the offset is positive for data changing after the clock
   * - min_pulse_width
     - the least clock pulse width, between threshold crossings, at which the cell still captures and Q settles, the wider of capturing a 1 and capturing a 0; a pulse narrower than its ramps is a triangle
   * - capacitance
     - charge drawn from the pin's source over one ramp and its settling, divided by the swing; the other inputs low, except a clear or preset, which is held inactive, and DE of edfxtp_1, which is held high, with a 50 ps transition; for dlxtn_1 the D capacitance with GATE_N low (open) and high (closed) differed by 0.02% in a one-off run at tt_025C_1v80, so the open state stands
   * - leakage
     - supply power averaged over the last 20 us of a 200 us run with the state held, at ngspice's default gmin; internal stack nodes settle through leakage alone, and at 20 ns the supply current of dfxtp_2 was still 20 times its settled value

Constraints are measured with a 0.5 fF load on every output. The rise_constraint of a setup or hold table belongs to a rising constrained pin, and index_1 is the CLK transition, index_2 the constrained pin's transition. A flip-flop run first writes the stored value with one clock edge, then makes the measured edge. An input with no wave of its own in a run is held at the level that leaves the cell free to clock: RESET_B and SET_B high, SCE and SCD low, DE high. A delay of one output of sdfxbp_1 is measured with that output at the table's load and the other at 0.5 fF, the kit's smallest load index. CLK to Q and Q_N of sdfxbp_1 are measured with SCE and SCD low. A one-off probe at three points of those tables (10 ps and 0.5 fF, 0.5 ns and 23.4 fF, 1.5 ns and 159 fF) moved SCD high, or captured SCD with SCE high and D at either level, and every delay lay within 2.0 ps of the written side state's.

A search verifies a failing and a passing offset by simulation before it starts, moving an end that does not verify outward by doubling its distance from the centre, at most 8 times, and then closes the bracket to 0.1 ps. The pushout search takes false-position steps held half a resolution inside the bracket, and bisects where the cell fails at an end. An end that stays twice running counts half its excess in the next step (the Illinois rule), and where four steps have not halved the bracket the next one bisects. Without the Illinois rule the false position kept landing half a resolution inside the end that had passed, so a figure that rose steeply only near the capture failure took tens of steps. On 2,000 made-up figures of each of two forms of a flip-flop's pushout, a logarithmic and a hyperbolic rise toward a capture failure at random offsets, the steps inside the bracket fell from 8.3 to 6.9 and from 16.9 to 7.2 on average, and the most steps of one search from 54 and 719 to 17 and 20, in a one-off script not kept in the repository. In the CI build the constraint runs of dfxtp_2 fell less, from 18,868 for 2,402 points in run AI to 18,465 for 2,401 in run AM, 7.86 to 7.69 a point, and the pulse-width runs were 1,423 in runs AG and AM. The pass-fail search of a grid point runs in one job with the other points of its row. The first point searches 32 ps below its pushout figure, and each later point searches 2 ps either side of the pushout figure less the margin that its neighbour measured, because that margin moved by at most 12.6 ps between neighbouring points of dfxtp_2 at tt (run of the baseline, commit bf71383). The Liberty holds the pushout figure, and the pass-fail figure is kept beside it in build/char/CELL/CORNER.json.

Transient windows are sized per point from its ramps and load, and the delay window is doubled, at most three times, until Q is quiet before each measured edge. A clock-to-Q run and a CLK pulse-width run move the data with the falling clock edge, half a window before the measured rising edge, clear of its setup window and of the hold window of the edge before it (design review, P1).

A constraint run has a settling window of its own, 3 ns plus the clock ramp and the load's share, where the other windows start from 1.2 ns. The clock's high phase after the first edge, the open phase before the measured edge and the time after it are each at least half of that window, and the measured edge comes at least one window after the first. Internal nodes of the input multiplexers of sdfxbp_1 and edfxtp_1 settle over nanoseconds after a clock edge, so with windows from 1.2 ns their searches at 0.01 ns transitions measured another quantity than the direct-run deck. In release run AE, D hold rise of edfxtp_1 at (0.01 ns, 0.01 ns) was written as -78.85 ps. A one-off probe of the search's stimulus at that offset, under the open history, read a clock-to-Q of 358.57 ps, at the pushout limit, where the direct runs 2 ps either side of it read 322.16 ps and 322.45 ps. SCD setup fall of sdfxbp_1 at the same point was written as 263.56 ps. The same probe ran its stimulus with windows from 1.2, 2, 3 and 4 ns, and the setup read 263.5, 265.0, 265.6 and 266.0 ps, against 265.7 ps interpolated between the direct runs' inside and outside offsets. The probe was a script on the extracted netlists of run AE and is not kept in the repository. The test of tests/test_second_simulation.py that runs both points in the search's code and in the direct-run deck holds each clock-to-Q within 1 ps of the other, and with windows from 3 ns they lay 0.21 ps and 0.09 ps apart. The recovery searches of dfrtp_1 and dfstp_4 take the same window.

Scan and enable pins
~~~~~~~~~~~~~~~~~~~~

The setup and hold of a pin that selects what the clock stores are measured under settings of the other inputs, listed in uglis/cells.py (SETTINGS). A table holds the worst of its pin's settings under both data histories, and build/char/CELL/CORNER.json records which setting and history gave each point.

.. list-table::
   :header-rows: 1

   * - Pin
     - Settings
     - Q at the measured clock edge
   * - D of sdfxbp_1
     - SCE low, SCD low
     - follows D
   * - SCD of sdfxbp_1
     - SCE high, D low
     - follows SCD
   * - SCE of sdfxbp_1
     - D low and SCD high, or D high and SCD low
     - follows SCE in the first setting and its inverse in the second
   * - D of edfxtp_1
     - DE high
     - follows D
   * - DE of edfxtp_1
     - stored 0 and D high, or stored 1 and D low
     - takes D where DE is high at the clock edge, and keeps the stored value where DE is low

A grid point is searched in full under the first setting and the closed history. Every other setting and history is run at the worst figure so far, and searched upward from it only where it fails there, with its step doubled up to 12 times from 1 ps, because the two settings of DE setup rise lie 228 ps apart at the fastest point. The value that each clock edge stores comes from the cell's next_state function, evaluated at the run's levels. A DE setting needs a known stored value before the first clock edge of the run. Its run therefore begins with one clock edge that writes the stored value, with D at that value and DE high, and D moves to its setting's level only while the clock is high after the first edge of the measured sequence, when the master is closed.

Where the measured edge leaves Q as it was, there is no clock-to-Q to push out. This holds for DE setup_rising fall_constraint, where DE falls before the clock so that the stored value is kept, and for DE hold_rising rise_constraint, where DE is low at the clock and a DE rising after it must not let D in. These two tables hold a pass-fail figure alone, the least offset at which Q stays within the disturbance limit of 10% of vdd from its value from the clock edge to the end of the window, as latch hold does. A midpoint of a scan or enable table is checked under every setting and history, by the rule of the section Grids.

One-off probes at (0.01 ns, 0.01 ns) with a 0.5 fF load on tt_025C_1v80 gave these figures and the setting that holds each, SCE with the code of commit f68fc5f and DE with that of commit 4f44008, whose stored settings leave the master open 2 ns before the measured edge. Their scripts are not kept.

.. list-table::
   :header-rows: 1

   * - Table
     - Figure (ps)
     - Setting and history
     - Other setting (ps)
   * - SCE setup_rising rise_constraint
     - 266.8
     - D high, SCD low, open
     - 143.4
   * - DE setup_rising rise_constraint
     - 349.4
     - stored 1, D low, closed
     - 119.4
   * - DE setup_rising fall_constraint (pass-fail)
     - 228.5
     - stored 0, D high, closed
     - at most 228.5
   * - DE hold_rising rise_constraint (pass-fail)
     - -115.8
     - stored 0, D high, open
     - at most -115.8
   * - DE hold_rising fall_constraint
     - -175.8
     - stored 1, D low, open
     - -218.6

Data histories
~~~~~~~~~~~~~~

Setup and hold of a flip-flop depend on what the data did before the measured edge. The previous data edge is the one whose value the clock edge before the measured data edge captures: for hold the measured clock edge itself, and for setup the first clock edge, which stores the old value. uglis/measure/flop.py measures every D setup and hold point under two histories.

.. list-table::
   :header-rows: 1

   * - History
     - Hold
     - Setup
   * - closed
     - the previous data edge comes while the first clock pulse is high and the master is closed; the pulse is stretched so the clock falls 0.1 ns after that data ramp ends
     - the clock is high from the operating point, the previous data edge comes while it is high, and the clock falls 0.1 ns after that ramp ends; the first clock edge rises after an open phase
   * - open
     - the previous data edge comes right after the first clock pulse has fallen, while the master is open
     - the clock is low from the operating point and the previous data edge comes early in that low phase

In both hold histories the low phase before the measured clock edge has the same length, at least the larger of half the settling window and the two ramps plus 0.5 ns. A grid point is searched in full under the closed history, which is the worse in most of the tables. The open history is then run at that figure with its own reference clock-to-Q, and only where it fails there is it searched on from that figure. The table holds the larger requirement, build/char/CELL/CORNER.json records which history gave it and the figure or bound of each, and the pass-fail figure is searched under that history. A midpoint check runs every history, by the rule of the section Grids. The history is part of every job's points, so two jobs that differ only in their history have two cache entries.

``uglis histories`` (``make histories``) searches both histories in full at the direct-run check's nine points and a 5 by 5 sample of each of the four D tables of dfxtp_2 and prints the figures, their difference and the worse. Two figures within 0.3 ps, the search's resolution and step noise, count as neither. doc/histories_tt_025C_1v80.txt is its report; the Results section gives the run. The difference comes from the floating node a_561_413 between X11 and X3, the PMOS stack of the master's feedback (path B). When the master flips to 0 as the clock falls, the rising a_27_47 couples charge onto that node while X11 turns off, so under the closed history it floats higher, 2.13 V against 2.06 V before the measured clock edge at hold fall (1.4 ns, 1.4 ns) in a one-off probe at the searches' former reltol=1e-3, not kept in the repository. When the clock rises, X3 shares that charge with the master node a_466_413, which is holding 0 while the falling D pulls on it through path A, so the hold is longer. The effect does not settle with time: a gap of 0.1 ns to 8 ns between the data ramp and the clock fall gave the same clock-to-Q at a fixed offset within 0.23 ps in that probe. The same probe placed the previous data edge of hold rise later in the open phase. With its threshold crossing 0.50 ns before the measured clock's instead of 0.73 ns, hold rise grew by 3.0 ps at (0.07 ns, 0.07 ns) and by 2.0 ps at (0.5 ns, 0.5 ns), because a_466_413, charged to vdd through path A, was still about 0.1 V below its settled level when the clock rose. The tables do not cover a previous edge that late, and signoff/pending keeps that.

Latches, clears and presets
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A latch passes D to Q while it is open, so a clock-to-Q pushout has nothing to compare, and a removal that holds the cell leaves Q where it was. uglis/measure/latch.py and uglis/measure/asynchronous.py therefore define these figures as below. Each criterion is one function that judges a single simulated offset. The disturbance limit is 10% of vdd, the share within which an output counts as settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - latch setup (setup_rising against the closing GATE_N edge)
     - with the latch transparent from the operating point and no earlier D edge, the least offset of D before the closing edge at which the D-to-Q delay is at most 1.10 times its value for a D that arrives early in the open phase, and Q still holds the new value after the latch closes
   * - latch hold (hold_rising against the closing GATE_N edge)
     - with the latch transparent from the operating point and no earlier D edge, the least offset of a D change after the closing edge, negative before it, at which Q stays within the disturbance limit of its stored level to the end of the window
   * - recovery (recovery_rising, RESET_B against CLK)
     - with D high, the least release-to-clock offset at which the clock edge still captures the 1 and clock-to-Q is at most 1.10 times its value for a release long before the clock
   * - removal (removal_rising, RESET_B against CLK)
     - with D high, the least offset of the release after the clock edge, negative before it, at which Q stays within the disturbance limit of 0 to the end of the window; the greater of two histories, one clock pulse while RESET_B holds and none (the operating point with RESET_B and CLK low), each searched on its own
   * - recovery, pass-fail
     - beside the recovery figure, the least offset at which the clock edge still captures the 1, whatever its clock-to-Q
   * - latch open phase (min_pulse_width of GATE_N low, fall_constraint)
     - the least low pulse of GATE_N, between threshold crossings, through which the latch takes a new D and keeps it after closing: the latch is opened with D at the old value and closed, D moves while it is closed, and after the pulse Q must stay within the disturbance limit of the new value's rail from half a window after the pulse ends to the end of the run; the wider of a new 1 and a new 0
   * - D to Q (combinational)
     - D rising, then falling, while GATE_N holds the latch open
   * - GATE_N to Q (falling_edge)
     - the opening edge of GATE_N to Q, with D moved while the latch was closed, for a rising and a falling Q
   * - clear delay
     - RESET_B falling to Q falling, with Q first set to 1 by a clock edge; the slowest of the four side states of CLK and D
   * - RESET_B min_pulse_width (fall_constraint)
     - the least low pulse of RESET_B, between its threshold crossings, that still clears a stored 1: with D high after a clock edge has stored the 1, Q must lie within the disturbance limit of 0 over the second half of the window after the release, to its end; the window is 1.2 ns plus twice the RESET_B ramp and a 20 ps edge; a pulse narrower than its ramps is a triangle; the wider of CLK held high and CLK low again before the pulse

The latch setup tables hold the pushout figure with the pass-fail figure beside it in build/char, as for the flip-flop. Latch hold has one criterion, so its tables hold the pass-fail figure. The open phase decision is sharp: on dlxtn_1 at tt_025C_1v80 with a 10 ps GATE_N transition and 0.5 fF, the search's ends 0.07 ps apart kept and lost the new 1, and a pulse 0.2 ps below the passing end lost it. Within the 0.1 ps resolution the outcome is not monotonic there, since a pulse 0.1 ps below the passing end, below the failing end, still kept the new 1.

``python3 -m uglis.cli characterise --cells sky130_fd_sc_hd__dlxtn_1 --corners tt_025C_1v80 --workers 3`` took 573 s on this machine. Both delay arcs kept the kit's 7 by 7 grid with no interval split. The constraint grids grew to 13 by 10 (setup rise), 13 by 17 (setup fall), 15 by 10 (hold rise) and 10 by 17 (hold fall), and the open phase to 11 points. Setup fall keeps three midpoint misses of up to 3.03 ps and hold fall two of up to 2.58 ps, all in the first interval of a 10 ps GATE_N or D transition; they stand in signoff/pending. The direct-run constraint check does not cover the latch yet. In ``signoff run signoff/uglis.toml --only liberty,logic,arcs,reference`` on that build, all 31 items of dlxtn_1 passed (1 logic, 3 liberty, 27 arcs), and the delay and slew median of the corner against the kit was 6.73%. signoff/uglis.toml sets no ``precharge`` for the latch. That key tells the logic check to move inputs one way only while its expression is false, which suits dynamic logic and would leave D untried in one direction; the logic check passes dlxtn_1 without it.

The two removal histories differ widely on dfrtp_1 at tt: at a 10 ps CLK and RESET_B transition a one-off search gave 212.6 ps after a clock pulse and 276.7 ps from the operating point, and at 255 ps and 500 ps 422.7 ps and 498.6 ps. The RESET_B pulse at a 10 ps transition needs 180.9 ps with CLK low and 298.4 ps with CLK high. Recovery is measured after a clock pulse only. The Liberty holds the recovery figure, and its pass-fail figure is kept beside it in build/char/CELL/CORNER.json. Removal is pass-fail only, and the Liberty holds that figure. The recovery and removal tables take index_1 from the CLK transition and index_2 from the RESET_B transition, and the clear delay index_1 from the RESET_B transition and index_2 from the load. dfrtp_1 is characterised with these definitions.

dfstp_4 is characterised with the same definitions, with the stored level inverted: SET_B presets Q to 1, recovery captures a 0 with D low, removal holds Q within the disturbance limit of vdd, and the SET_B low pulse must set a stored 0. The clear and preset delays are measured in each side state of CLK and D, with the stored value written first and CLK and D then moved to the side state's levels, and the table holds the slowest, since a timing group with no ``when`` stands for every side state. On dfstp_4 at a 10 ps SET_B transition and 0.5 fF the preset took 342.1 ps with CLK low and 398.1 ps with CLK high, and the level of D moved it by under 0.3 ps. On dfrtp_1 the four side states lay within 0.7 ps. Both figures are from the one-off probe of the section Scan and enable pins.

Local variation
~~~~~~~~~~~~~~~

``uglis variation`` runs Monte Carlo draws of clock-to-Q on the corner's ``_mm`` model section. Draw i uses seed base_seed + i. A worker sources its deck once with the first seed of its block and moves to each further draw with ``Engine.draw``, which sets the seed and resets. Each run also sources one of those seeds afresh in another process and requires the same values to the last digit.

uglis/variation/sigma.py gives early and late sigma. Each Monte Carlo point keeps its own mean and standard deviation (ddof=1). One shape serves all points of a table: the draws of each point are standardised by its own mean and deviation and pooled, and their skewness fixes a Pearson type III distribution of zero mean and unit deviation (``scipy.stats.pearson3``), which holds any skewness and at zero skewness is the normal. Early sigma is one third of the distance from the nominal (NLDM) value down to the point's 0.135% quantile, its mean plus its deviation times the shape's standardised quantile, and late sigma one third of the distance up to its 99.865% quantile. The skew and any shift of the draws' mean from the nominal value therefore both reach the three-sigma points that STA computes. For delays and transitions late describes the slow tail and early the fast one. On the 20,000 draws of tests/test_sigma.py the shape places both three-sigma points of a normal and of a gamma of shape 20 within 2% of the population's, measured from the population mean, and the upper point of a half-normal and of a lognormal of skewness 1.3 within 10%. Fewer than 200 draws at a point, a draw that is not finite, a point with a zero spread, and a nominal value outside the fitted span are errors that name the cell, table and point. ``bootstrap_spread`` resamples the draws of all points together, fits the shape again each time and gives the relative standard error of both sigmas, and the report names the draw count that would bring the larger of them to 5%. ``make variation`` runs 200 draws at two points of dfxtp_2 at tt_025C_1v80, and the report pools the two points of each edge. The report gates nothing, so ``make release`` runs it and CI does not. doc/variation_tt_025C_1v80.txt and doc/variation_ss_100C_1v60.txt are reports of that command, made on commit 790f965, each naming its command line in its first line. There early and late sigma carry bootstrap relative standard errors of 6.7% to 8.6% at tt_025C_1v80 and 7.5% to 9.4% at ss_100C_1v60, and 412 to 700 draws would bring both to 5%. The old_early and old_late columns give the one-sigma quantiles of the same fit about the mean, the rule that the project no longer uses.

``uglis lvf --corner tt_025C_1v80`` (``make lvf``) runs the Monte Carlo of the LVF tables for the delay arcs of dfxtp_2 (Q against CLK, rising_edge) and inv_1 (Y against A, combinational) at the four corners and the centre of their characterised tables, 200 draws (``lvf.DRAWS``) with seeds 3000 to 3199 (``lvf.BASE_SEED``), on three workers. The centre of an index with an even count is its lower middle, so inv_1 is run at index positions (5, 5) of its 11 by 11 table, an A transition of 0.282311 ns and a load of 0.00952062 pF. One clock-to-Q or inverter run gives the rise and fall delay and transition, so the five points serve all four tables. The draws go to build/variation/lvf. The nominal deck is run at the same points and must agree with build/char to 0.1 fs. Early and late sigma at each point follow the rule above, about the NLDM value, with one shape for each of the four tables of a cell from the 1,000 draws of its five points. On commit 790f965 the run took 126 s for dfxtp_2 and 14 s for inv_1 on three workers.

The fit that fills the other entries is chosen from the measured data. Each sigma table's variance is bilinear in the squared indices through the four corners, interpolated by ``tables.lookup``, and its square root is written. In the draws, sigma rises with the clock or input slew and with the load, and the two parts add roughly in quadrature. For dfxtp_2 cell_rise early the corners hold 7.80, 19.67, 72.59 and 72.85 ps, and the root sum of squares of the two one-sided increases predicts the far corner to within 2.0 ps. The centre is then the measured residual. In the run of commit 790f965, for dfxtp_2 it lies within 0.45 ps of the fit in all eight tables (+0.30 and +0.23 ps for cell_rise early and late, +0.45 and +0.40 ps for cell_fall, +0.04 and +0.06 ps for rise_transition, and -0.08 and -0.07 ps for fall_transition). For inv_1 the residuals are -0.43 and -0.57 ps (cell_rise), +1.75 and +1.90 ps (cell_fall), -1.24 and -1.56 ps (rise_transition) and -0.75 and -1.10 ps (fall_transition). The two inv_1 transitions have a centre sigma of only 0.34 to 0.51 ps, so there the fit is high by a factor of three to four. At mid slews the inv_1 cell_fall fit is low. At an A transition of 0.466527 ns and a load of 0.01747191 pF, a grid point that the tables' Monte Carlo never ran, the written early ocv_sigma_cell_fall lies below a fresh Monte Carlo of the kit's mismatch by more than the 2 ps bound of the sigma check, and the late one by about that bound. The table is optimistic there for early sigma, and so for hold checks, and row ``plan:lvf:tables`` of signoff/pending lists it. Four other forms were fitted to the same points. The residuals at the centre were -2.7 to -3.5 ps for the dfxtp_2 delay sigma bilinear in the plain indices, and up to 3.7 ps for a least-squares plane in the indices, with up to 14.4 ps when a point is left out. A least-squares line in the nominal value was off by up to 64 ps. ``lvf.residuals`` computes these figures.

``uglis sensitivity`` (``make sensitivity``, run by ``make release`` and not by CI, since it gates nothing) gives the second estimate of local variation. For each device type of the cell it runs an operating-point Monte Carlo of one device at the type's most common width, 500 draws on the ``_mm`` section with a block of seeds of its own, reads the threshold ``@m.xdevice.mMODEL[vth]``, and sets A to its standard deviation times the root of the width in um. Each device of the cell then takes an offset of A/sqrt(W) through its gate-series source, one at a time on the nominal deck, and the clock-to-Q differences add as a root sum of squares with the share of each step-1 group. doc/sensitivity_tt_025C_1v80.txt is its report. Beside the Monte Carlo deviation of the same points it gives ratios of 0.83 to 1.05. The length offsets of the gate nets are not built. The sensitivity sigma is reported and not gated.

Skew study
----------

``uglis skew`` (``make skew``) carries out the analysis of section 2.3 of Effect of Within-Die Variation on Sequential Circuits Characteristics, the first reference document, on the cells of the library. Inside a global corner it moves only the devices of one step-1 group to a faster or slower corner, and it measures setup and hold of D for both data edges. It shows whether a global corner bounds setup and hold once the clock generator and the pass devices of one flip-flop move apart.

The study runs at 1.80 V and 25 C in the five sections tt, ss, ff, sf and fs of libs.tech/combined. Of these corners the kit ships a Liberty at tt_025C_1v80 only, so every study corner takes that file's header definitions, as the architecture states for a corner the kit does not ship. The fastest point of a table is the first value of both indices of the cell's kit table at tt_025C_1v80, 0.01 ns for every cell, and the middle point is 0.5 ns on both indices.

Corner labels
~~~~~~~~~~~~~

The document names a corner by the NMOS first, so its SF is a slow NMOS with a fast PMOS. The combined library's own header calls its sf section "Slow N/Fast P", but the section drives the NMOS harder than tt and the PMOS softer. Every study run therefore measures the drain current of nfet_01v8 (0.42/0.15) and pfet_01v8_hvt (0.64/0.15) at Vgs = Vds = 1.8 V in each section (decks/drive.sp.j2, one operating point). A device type whose current lies within 1% of tt's is typical, and otherwise fast or slow. uglis/skew.py holds the expected label of each section (``KIT_LABELS``), and the run fails by name where a measured drive contradicts it. CI run AR measured the currents below, and they name the kit's fs section the document's SF and the kit's sf section the document's FS. Every table of the study uses the document's names, with the kit section beside them.

.. list-table::
   :header-rows: 1

   * - Kit section
     - nfet_01v8 (uA)
     - pfet_01v8_hvt (uA)
     - Label, NMOS first
   * - tt
     - 185.4
     - 85.2
     - TT
   * - ss
     - 145.3
     - 65.2
     - SS
   * - ff
     - 232.4
     - 105.3
     - FF
   * - sf
     - 214.3
     - 68.5
     - FS
   * - fs
     - 157.2
     - 104.9
     - SF

Skew cases
~~~~~~~~~~

A case moves the devices of one group of ``uglis graph`` and leaves every other device at the corner. A device made fast takes the ff parameters of its own model and one made slow the ss parameters.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices moved
     - dfxtp_2 (extracted netlist)
   * - Skew 1
     - the NMOS of Cinv A and the PMOS of Cinv B, fast
     - X25 and X21
   * - Skew 2
     - the same two devices, slow
     - X25 and X21
   * - path A: Fast, path A: Slow
     - both devices of path A
     - X22 and X10
   * - path B: Fast, path B: Slow
     - both devices of path B
     - X18 and X3

The moved device runs on a renamed copy of the kit's model, which uglis/corner_models.py writes into build/skew/models when the study runs, one file for each speed. Nothing of the kit is committed. For a continuous model, nfet_01v8 or pfet_01v8_hvt, it copies the device's subcircuit from continuous/models_fet.spice under a new name, such as sky130_fd_pr__nfet_01v8__ff. It renames every corner term that the subcircuit's live lines read and sets it from the other corner's files. A corner term is one that the corner's parameters_fet file sets, or a global function of models_global.spice that depends on one. For nfet_01v8 these are sw_vth0_sky130_fd_pr__nfet_01v8, sw_polycd, sw_activecd, sw_nsd_pw_cj, sw_func_nsd_pw_cj and sw_func_tox_lv_ratio, the last through sw_tox_lv and sw_tox_lv_corner. The kit comments out the subcircuit's mulu0 and mulvsat lines, so u0 and vsat do not move with the corner. The mismatch terms and the Monte Carlo terms hold the same values in every section and keep their names. A term that several models read is set once. special_nfet_01v8 comes from the legacy model file that the other corner's corner file includes, sky130_fd_pr__special_nfet_01v8__ff.pm3.spice for ff, with its subcircuit renamed. A model that the other corner's files do not hold is an error that names it.

The deck of a case is the nominal deck of the study corner with the variant files included after the kit's library and the moved devices' model names changed. Its cache key adds the content of the variant files. Two simulations compare the variants with the kit's own corners. In a one-off run of the test's decks, with nfet_01v8__ff, pfet_01v8_hvt__ff and special_nfet_01v8__ff in place of every device of dfxtp_2, the tt deck gave clock-to-Q of 221.922 ps (rise) and 241.372 ps (fall) and setup rise of 55.142 ps (pushout) and 29.080 ps (pass-fail) at 0.01 ns transitions, the figures of the ff deck to the last digit, where tt itself gave 279.629, 300.176, 72.369 and 41.057 ps. tests/test_skew.py holds this comparison to 0.1 ps. A one-off run of the drive deck at tt with the variants of ff, ss and fs gave those sections' currents to 0.001 uA.

Measurement and report
~~~~~~~~~~~~~~~~~~~~~~

Each figure comes from the library's own search at that point, as characterisation runs it at a grid point: the worse of both data histories and, where the pin has settings, of every setting, by the 10% clock-to-Q pushout, with the pass-fail search below it. The tables give the library's value, the pushout for D of a flip-flop. The matrix gives both criteria. A study of many decks with few jobs each would keep a pool of loaded workers for every deck, so each deck's jobs run in one fresh worker process (``pool.run`` with ``by_process``).

The report holds, for each cell and point, a setup table with the rows of the document's Table 1 and a hold table with the rows of its Table 2, and then the full matrix of what was measured. The columns are input rise and input fall, each in ps and divided by the magnitude of the worst global corner's value in its column. The worst global corner is the greatest requirement of the five, for hold as for setup, so a negative worst hold reads -1.00. A star marks the worst row of each column. A worst global value within 0.1 ps of zero divides nothing and fails by name. ``--plots`` draws one bar chart for each cell with matplotlib, the ratio of every case, global corners in grey, a row of panels for each point.

CI runs the rows of Tables 1 and 2 for dfxtp_2 at the fastest point: the five global corners with both checks and the ten skew cases that the tables name with their own check, 15 decks and 40 searches (``make skew``, stage "skew study"). Its report is doc/skew_dfxtp_2.txt, from CI run AR, written again from that run's cache by the report code of commit 4ec9c60, which added the summary and the matrix rows, with the same figures. The worst row that it marks is the worst of the document's rows, which can miss a case of the full matrix (design review, S3). ``make release`` runs the full matrix, every corner with every case and both checks, at both points for the six sequential cells, writes doc/skew_release.txt, and draws its charts in build/release/skew/plots. The committed report comes from run AS. The rows at VR follow when VR is fixed, with the divider.

Results for dfxtp_2
~~~~~~~~~~~~~~~~~~~

CI run AR gave the tables below at the fastest point, 0.01 ns on both transitions, in ps and as the ratio to the magnitude of the worst global corner's value in the column. The worst row of each column is marked with a star. The document's figures, at 65 nm and 0.7 V, are divided by its SS value in Table 1 and its SF value in Table 2, so the comparison is of which case is worst and by what factor, not of values.

.. list-table:: Setup, the rows of Table 1 (run AR)
   :header-rows: 1

   * - Case (kit section)
     - Rise (ps)
     - Rise ratio
     - Document, rise
     - Fall (ps)
     - Fall ratio
     - Document, fall
   * - SS (ss)
     - 105.59
     - 1.00
     - 1.00
     - 154.01
     - 1.00
     - 1.00
   * - SS(Skew 1) (ss)
     - 120.19
     - 1.14 *
     - 1.19
     - 220.67
     - 1.43 *
     - 1.88
   * - SS(path A: Fast) (ss)
     - 74.22
     - 0.70
     - 0.36
     - 113.09
     - 0.73
     - 0.57
   * - SS(path B: Fast) (ss)
     - 104.84
     - 0.99
     - 0.11
     - 162.87
     - 1.06
     - 0.13
   * - FS (sf)
     - 44.80
     - 0.42
     - 0.74
     - 153.24
     - 1.00
     - 0.08
   * - SF (fs)
     - 86.52
     - 0.82
     - 0.17
     - 91.39
     - 0.59
     - 1.13
   * - SF(Skew 1) (fs)
     - 102.63
     - 0.97
     - 0.25
     - 115.22
     - 0.75
     - 1.30
   * - SF(path A: Fast) (fs)
     - 56.01
     - 0.53
     - 0.54
     - 79.32
     - 0.52
     - 1.02

.. list-table:: Hold, the rows of Table 2 (run AR)
   :header-rows: 1

   * - Case (kit section)
     - Rise (ps)
     - Rise ratio
     - Document, rise
     - Fall (ps)
     - Fall ratio
     - Document, fall
   * - SF (fs)
     - -43.67
     - -2.06
     - -1.00
     - -8.56
     - -1.00
     - -1.00
   * - FF (ff)
     - -21.57
     - -1.02
     - -0.15
     - -29.24
     - -3.42
     - 0.08
   * - FF(Skew 2) (ff)
     - -12.35
     - -0.58
     - 0.10
     - 5.78
     - 0.68 *
     - 0.57
   * - FF(path A: Slow) (ff)
     - -42.00
     - -1.98
     - -0.51
     - -42.33
     - -4.95
     - -0.51
   * - FF(path B: Slow) (ff)
     - -18.91
     - -0.89
     - -0.15
     - -25.52
     - -2.98
     - -0.08
   * - FS (sf)
     - -21.23
     - -1.00
     - -0.87
     - -76.58
     - -8.95
     - 0.31
   * - FS(Skew 2) (sf)
     - -10.82
     - -0.51 *
     - -0.77
     - -55.83
     - -6.53
     - 0.55
   * - FS(path A: Slow) (sf)
     - -44.22
     - -2.08
     - -0.72
     - -77.27
     - -9.03
     - -0.12

The worst global corner of setup is SS in both columns, with FS within 0.8 ps of it in the fall column. The document found SS worst for a rising D and SF for a falling one. Skew 1, the clock generator made fast, gives the worst setup in both columns, as in the document: inside ss it raises setup by a factor of 1.14 (rise) and 1.43 (fall) over the worst global corner, where the document's factors over its worst global corner are 1.19 and 1.66 (1.88 against 1.13). Path A made fast lowers setup in every row, where the document's lowers it inside SS and raises it inside SF for a rising D. Path B made fast leaves setup nearly as it is and raises the fall figure by 6%, where in the document it lowers setup to a tenth. Of the global corners, the document's input stage needs the most setup at SF for a falling D, while dfxtp_2 needs it at SS and FS.

The worst global corner of hold is FS (kit sf) for a rising D and SF (kit fs) for a falling one, where the document found FF and FS. Skew 2, the clock generator made slow, gives the worst hold in both columns, as in the document. For a rising D, FS(Skew 2) needs 10.4 ps more hold than the worst global corner, a ratio of -0.51 against -1.00. For a falling D, FF(Skew 2) makes hold positive, +5.78 ps, 14.3 ps above the worst global corner, a ratio of 0.68, where the document's FF(Skew 2) reads 0.57. Path A made slow lowers hold in every row, as in the document. Path B made slow raises hold inside ff by 2.7 ps (rise) and 3.7 ps (fall), where the document's FF(path B: Slow) keeps FF's value for a rising D and lowers it for a falling one. So at this supply no global corner bounds setup or hold of dfxtp_2 once the clock generator's devices move apart from the rest, as the document found at 0.7 V.

Results of the release cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run AS is the release's skew stage alone, ``make skew`` with the release settings, on commit 49bb991 and the release build's extracted netlists of run AN, with six workers. It measured the full matrix, every global corner with every case and both checks, at both points for the six sequential cells, 1,680 searches in 210 decks, in about 23 minutes on six cores. Every search ended with a figure. doc/skew_release.txt is its report, written again from its cache by the report code of commit f8cd38f, which added the summary and the matrix rows, with the same figures. Its charts are in build/release/skew/plots and are not committed.

In every column of every cell, at both points, the worst setup comes from Skew 1 and the worst hold from Skew 2. Inside ff, Skew 1 and both fast path cases give the ff figures to the last digit, and inside ss Skew 2 and both slow path cases give the ss figures, 288 figures in all, since a device moved there takes its own corner's parameters.

.. list-table:: Worst case of each column and its ratio to the worst global corner's magnitude (run AS)
   :header-rows: 1

   * - Cell, point
     - Setup rise
     - Setup fall
     - Hold rise
     - Hold fall
   * - dfxtp_2, fastest
     - SS(Skew 1) 120.19 ps, 1.14
     - SS(Skew 1) 220.67 ps, 1.43
     - FS(Skew 2) -10.82 ps, -0.51
     - SF(Skew 2) 10.04 ps, 1.17
   * - dfxtp_2, middle
     - SF(Skew 1) 223.41 ps, 1.59
     - SS(Skew 1) 387.39 ps, 1.10
     - FS(Skew 2) 62.86 ps, 1.63
     - SF(Skew 2) 2.36 ps, 0.10
   * - dfrtp_1, fastest
     - SS(Skew 1) 130.24 ps, 1.16
     - SS(Skew 1) 220.41 ps, 1.45
     - FS(Skew 2) -14.81 ps, -0.57
     - SF(Skew 2) 16.88 ps, 5.22
   * - dfrtp_1, middle
     - SS(Skew 1) 232.56 ps, 1.56
     - SS(Skew 1) 387.82 ps, 1.10
     - FS(Skew 2) 53.75 ps, 1.11
     - SF(Skew 2) 18.34 ps, 2.49
   * - dfstp_4, fastest
     - SS(Skew 1) 90.12 ps, 1.21
     - SS(Skew 1) 166.85 ps, 1.73
     - FS(Skew 2) -16.21 ps, -0.62
     - SF(Skew 2) 34.93 ps, 4.75
   * - dfstp_4, middle
     - SS(Skew 1) 183.07 ps, 1.90
     - SS(Skew 1) 313.28 ps, 1.23
     - FS(Skew 2) 46.48 ps, 0.89
     - SF(Skew 2) 57.93 ps, 2.45
   * - sdfxbp_1, fastest
     - SS(Skew 1) 204.57 ps, 1.07
     - SS(Skew 1) 345.67 ps, 1.22
     - FS(Skew 2) -47.13 ps, -0.83
     - SF(Skew 2) -38.92 ps, -0.65
   * - sdfxbp_1, middle
     - SS(Skew 1) 319.83 ps, 1.33
     - SS(Skew 1) 484.05 ps, 1.14
     - FS(Skew 2) -15.68 ps, -0.13
     - SF(Skew 2) -60.97 ps, -0.70
   * - edfxtp_1, fastest
     - SS(Skew 1) 193.11 ps, 1.13
     - SS(Skew 1) 476.44 ps, 1.06
     - FF(Skew 2) -63.18 ps, -0.84
     - FF(Skew 2) -113.42 ps, -0.74
   * - edfxtp_1, middle
     - SS(Skew 1) 351.65 ps, 1.34
     - SS(Skew 1) 594.21 ps, 1.14
     - FS(Skew 2) -48.77 ps, -0.33
     - FF(Skew 2) -140.46 ps, -0.79
   * - dlxtn_1, fastest
     - SS(Skew 1) 276.23 ps, 1.19
     - SS(Skew 1) 177.96 ps, 1.06
     - FF(Skew 2) -85.70 ps, -0.69
     - FF(Skew 2) -75.78 ps, -0.88
   * - dlxtn_1, middle
     - SS(Skew 1) 316.76 ps, 1.60
     - SS(Skew 1) 402.23 ps, 1.23
     - FF(Skew 2) 19.78 ps, 0.21
     - FF(Skew 2) -130.05 ps, -0.68

Skew 1 raises setup over the worst global corner by a factor of 1.06 (edfxtp_1 and dlxtn_1, setup fall at the fastest point) to 1.90 (dfstp_4, setup rise at the middle point, 183.07 ps against 96.52 ps at SS). Skew 2 turns hold positive in eight columns where every global corner's hold is negative: dfxtp_2 hold fall at the fastest point and both hold columns at the middle point, the same three columns of dfrtp_1, dfstp_4 hold rise at the middle point, and dlxtn_1 hold rise at the middle point. The largest move is dfxtp_2 hold rise at the middle point, from -38.68 ps at FS to +62.86 ps at FS(Skew 2). A ratio against a worst global value of a few ps, such as dfrtp_1 hold fall at the fastest point (5.22 against -3.24 ps), is large, and there the values in ps tell more.

The worst hold fall of dfxtp_2, dfrtp_1, dfstp_4 and sdfxbp_1 comes from SF(Skew 2), a case that the document's Table 2 does not list. For dfxtp_2 at the fastest point it is +10.04 ps, where the rows of Table 2, and so the CI report, reach +5.78 ps at FF(Skew 2). The full matrix of the release build holds it.

Grids
-----

Each table starts from the kit's indices for that cell, arc and corner. A direct run at the midpoint of every interval, on every grid line of the other index and at the centres of the cells beside it, is compared with the bilinear value. Where it misses the working bound, 3.75% or 1.5 ps for delay and slew or 1.5 ps for constraints and pulse widths, the interval is split and the new points are characterised. The constraint bound lies 0.5 ps inside the 2 ps margin of the direct-run constraint check, which leaves room for the search's 0.1 ps resolution and the solver's step (design review, B11). The delay and slew bound lies a quarter inside the specification's 5% or 2 ps, because the largest interpolation error of a grid cell can lie between its checked points, where the figure bends and a percentage bound shrinks with the figure (design review, P2).

A miss on a grid line of the other index belongs to the interval checked. A miss at the centre of a cell is the sum of the interpolation errors along the two indices, and it belongs to the index whose part is the larger. Along the other index that part is the centre's figure less the mean of the interval's two points on the cell's edges. A bend along the data transition therefore splits the data index, not every interval of the clock index beside it.

An interval is split at its midpoint, or at a kink where one shows. The two straight lines that run through the neighbouring intervals along the index, or through one neighbour and the measured midpoint, are crossed, and where the crossing lies inside the interval and the line on the midpoint's side reproduces the midpoint within half the bound, the split is placed at the crossing, at least a tenth of the interval from either end. A pulse width that turns into a triangle pulse near the fastest clock transitions is such a kink.

A setup, hold or recovery midpoint is checked by runs at the two ends of the bound about the bilinear value. Where the far end passes and the near end fails, the figure lies within the bound and no search follows. Otherwise the search goes on from that bracket to 0.1 ps, and the error is known. A midpoint that lies within its bound and that a split makes a grid point is searched to 0.1 ps before the next round. Removal is the greater of two histories, so its midpoints are full searches.

A flip-flop's grid point holds the worse of every data history and, for a scan or enable pin, every setting, so its midpoint is judged by the same rule as the direct-run check (uglis/measure/flop.py, ``within_variants``). The far end must pass under every variant, each against its own reference clock-to-Q, and the near end must fail under at least one. The variants that hold the grid points around the midpoint run first, the one that holds most of them leading, and each end stops at its first failure. A miss is then searched in full under every variant, as a grid point is, so the midpoint's figure is the same quantity that the table holds. For dfxtp_2 a midpoint that lies within the bound costs five runs, a reference and the far end under each history and the near end under the held one. Until commit 8e83651 the check ran the closed history alone, and in release run AC the midpoints of edfxtp_1 DE hold rise, where the open history of setting stored1_d0 lies about 13 ps above the closed one, read 13 ps low and were split without end.

The caps on points and rounds are a budget, never a bound. In the first four rounds every interval that misses the working bound is split, until an index holds 14 points (delay tables) or 11 points (constraint and pulse-width tables) at the start of a round. Past that budget, an interval is split only while it misses the specification's limit, 5% or 2 ps for delay and slew and 2 ps for constraints and pulse widths, for at most six more rounds and down to a thousandth of its index's span. An interval that misses only the working bound when the budget is spent stays as it is, and its miss is reported and listed. An interval that still misses the limit when the splitting stops leaves its cell out of the written library, because a cell is written only with every arc of its function. ``uglis liberty`` prints the table and its error, and the cell stands in signoff/pending by name.

``make report`` writes doc/grids.txt, every added point with the error that required it and whether it was added past the budget, and every remaining miss. The remaining misses also stand in signoff/pending.

Interpolation is bilinear inside the grid and linear from the end intervals outside it, as OpenSTA does, and uglis/tables.py is the one implementation.

Liberty
-------

``uglis liberty`` writes build/lib/CORNER/header.lib and build/lib/CORNER/cells/CELL.lib from the Jinja2 templates in uglis/writers/templates, each to a temporary name that is renamed when complete, and merges them into build/lib/CORNER/uglis_CORNER.lib. The header repeats the kit header's units, thresholds, derate and driver waveform, and names the corner's operating conditions. Tables carry their own indices, so the templates' indices are placeholders. Every timing group states related_pin and timing_type, and delay arcs state timing_sense. The first line names the make target and the ``uglis`` command that wrote the library, ``make library`` for signoff/uglis.toml and ``make release`` for signoff/release.toml. lib/ holds the merged library of each written corner of the CI build and lib/release/ that of the release build, and ``signoff run`` requires them equal to the ones just built. A cell with a table that still misses the specification's limit between grid points when its refinement stops (section Grids) is left out: ``uglis liberty`` prints the table, its error and the point, writes the library without the cell and removes its old cell file.

A latch's cell group holds ``latch ("IQ", "IQ_N")`` with data_in and enable from uglis/cells.py, and its enable pin is marked as a clock. The writer refuses a cell that lacks any arc or table that ``ARCS`` in uglis/cells.py requires of it, or that has no leakage state, because STA reads a missing check as a met one. The list follows the kit's arcs for each of the seven cells. sdfxbp_1 and edfxtp_1 require their DE, SCD and SCE setup and hold and their CLK min_pulse_width, so neither can be written without them. The ff group of dfrtp_1 carries ``clear : "!RESET_B"``, its Q pin the clear group against RESET_B, and its RESET_B pin the recovery_rising and removal_rising groups against CLK and its own min_pulse_width.

Verilog
-------

``uglis verilog --corners tt_025C_1v80`` (``make verilog``) writes build/verilog/CELL.v for each cell of the configuration from the template uglis/writers/templates/cell.v.j2, to a temporary name that is renamed when complete. signoff/uglis.toml names these files as the library's ``verilog``, and verilog/ holds the models of the CI build, each saying in its first line which command generated it, which ``signoff run`` requires equal to the ones just built.

The module has the kit cell's name and its signal ports in the order of the extracted subcircuit in build/extracted, without the supply pins. The writer refuses a netlist whose signal ports are not the pins of the cell's entry in uglis/cells.py. The functional model follows the entry's kind. A combinational cell is an ``assign`` of its Liberty function. A flip-flop stores its next state on the clock edge, so sdfxbp_1 takes D while SCE is low and SCD while it is high and edfxtp_1 keeps its value while DE is low, and an active-low clear or preset sets the stored value while it is low. A latch stores its data input while its enable is true. The stored value starts unknown, and each timing check drives one notifier, on whose change the stored value becomes ``x``. A cell of another kind is refused.

The specify block holds one entry for each arc that ``ARCS`` requires of the cell, and the writer refuses a cell that lacks one, as the Liberty writer does. A rising_edge or falling_edge arc is an edge path from the clock to the output, a combinational arc a plain path, and a clear or preset arc an edge path from its asserting edge. Setup and hold against one clock edge form one ``$setuphold`` for each edge of the constrained pin (posedge from rise_constraint, negedge from fall_constraint). Recovery and removal form a ``$recovery`` and a ``$removal`` from the release edge against the rising clock, each with a negative table value written as 0, since the standard allows no negative limit in those two checks. Each min_pulse_width table forms one ``$width``, posedge for rise_constraint (a high pulse) and negedge for fall_constraint. In a cell with a clear or preset, the checks against the clock apply only while it is inactive (``&&& RESET_B``, ``&&& SET_B``). A constrained pin's check is limited to the one input level under which that pin can change the next state, found from next_state: D while SCE is low and SCD while SCE is high in sdfxbp_1, and D while DE is high in edfxtp_1. SCE and DE have no such level and take no condition, and a check that would need two conditions is refused, because Icarus compiles only one. Paths carry no polarity operator, because Yosys 0.69 reads ``-=>`` only with ``-specify``. An output that is the inverse of the stored value, Q_N of sdfxbp_1, names the inverted data instead, as ``(posedge CLK => (Q_N +: ~D))``.

Every number in the specify block is its table's bilinear value, through uglis/tables.py, at 0.1 ns on every transition index and at a load of 0.005 pF: a delay at a 0.1 ns input transition and 0.005 pF, a constraint at 0.1 ns on both the related and the constrained pin, and a pulse width at a 0.1 ns transition. The writer refuses a table whose index does not span that point, so every number lies within its table's range. Transition tables have no place in a specify block and are not read. Numbers are in ns under a timescale of 1ns / 1fs, rounded to 1 fs.

Icarus Verilog 13 compiles the models with and without ``-gspecify``, and with ``-gspecify`` it applies the path delays but prints "Timing checks are not supported" for each check and never changes the notifier, so a setup violation does not make Q unknown there. tests/test_verilog.py keeps that simulation as an expected failure, and shows the notifier's effect by setting it from the bench. Yosys 0.69 reads the models with a plain ``read_verilog``, which skips specify blocks. With ``read_verilog -specify`` it stops at the first timing check that has a notifier argument, which its grammar does not have, and it has no ``$width``.

Verification
------------

``signoff run signoff/uglis.toml`` is the sign-off. It reads the libraries with OpenSTA and Yosys, simulates delays, slews, constraints, capacitance and leakage again, compares the tables with the kit's, checks the committed samples and the goals of the locked specification. Only a last line of SIGNOFF PASS is signed off. The project writes no check of its own for what signoff judges.

Five planted faults are built, in six [[fault]] entries of signoff/uglis.toml, and signoff/release.toml holds the same entries against the release build. tests/faults/swapped_constraint.patch makes the writer swap rise_constraint and fall_constraint of the D setup arc, and signoff rebuilds the Liberty on a copy with ``python3 -m uglis.cli liberty``. Its arcs check must fail, and so must the direct-run constraint check below, which the second entry runs on setup fall alone (``--tables setup_fall``), 9 points instead of 36. Signoff runs each entry's command on a clean copy too, so the entry costs two runs of the check. At every one of the nine points of run AG the written setup rise lay at least 15 ps from setup fall, so the swap moves every point of that table past the check's 2 ps. tests/faults/sqrt_width.patch scales the threshold offset by sqrt(W) instead of 1/sqrt(W), and the hand calculation of tests/test_sensitivity.py must fail on it. tests/faults/swapped_sigma.patch makes the writer swap sigma_type early and late on every ocv_sigma group, and the writer's test on a skewed case, whose late sigma is more than 1.4 times its early sigma, must fail on it. tests/faults/sigma_units.patch writes every sigma in ps in a library whose time unit is ns, and the sigma check below must fail on it. The sigma check itself cannot see the swap: at its points written early and late differ by at most 1.37 ps, under its 2 ps bound, so the swap is caught where the architecture places it, by the writer test. In the signoff runs of runs U, V and W all five entries of that time are caught.

tests/faults/cinv_length.patch doubles the length of the Cinv A NMOS of dfxtp_2, X25 with gate CLK and output a_27_47, in every deck that characterisation renders. The bench gives each gate net one length parameter, so the patch writes that one device with twice the parameter of CLK. Its entry's build, ``uglis remeasure --corner tt_025C_1v80 --tables setup_rise,setup_fall``, searches again only the grid entries that the direct-run check reads in the two setup tables of dfxtp_2: each of its grid points and the grid points around each of its points between grid lines, 19 entries a table. It runs the characterisation's own job for a grid point, under every history with the pass-fail search, from the record's value, writes the new figures into build/char/CELL/CORNER.json and writes the corner's Liberty again with the code of ``uglis liberty``. The check's decks read the extracted netlist as it is, so its command, the check of the two setup tables, must fail. On the fixture netlist the same search moves setup at (0.01 ns, 0.01 ns) from 72.37 ps to 56.48 ps (rise) and from 114.65 ps to 93.56 ps (fall) (tests/test_remeasure.py, run AT). In run AT, on a copy of the CI build of run AQ with the patch applied and two cores, the remeasure took 83.6 s and the check 99.5 s, and the check passed none of its 18 points. On the clean copy it passed all 18, and the remeasure moved no entry by more than 0.077 ps.

``uglis check-constraints --corner CORNER --cell CELL`` (``make check-constraints``) checks the written D setup and hold of dfxtp_2 and dfrtp_1 against direct runs. The deck of dfrtp_1 holds RESET_B at vdd by a DC source, and its recovery and removal are not checked by direct runs yet. Its points are fixed for each of the four tables: the corners and the centre of the kit's 3 by 3 index (0.01, 0.5 and 1.5 ns on both axes) and four points between grid lines, (0.07, 0.07), (0.3, 1.2), (0.9, 0.2) and (1.4, 1.4) ns of CLK and D transition. The decks are plain decks from decks/direct_constraint.sp.j2, run by ``ngspice -b`` on the extracted netlist as it is. A point has six transient runs, three under each data history of the section Data histories: the data edge at a large offset, 2 ps inside the written value and 2 ps outside it. The grid points of a table run in one deck and its points between grid lines in another, so that ngspice loads the models twice a table and setting, not once a point, and the measurement names of such a deck start with the point's place in it, ``p0_`` to ``p4_``. A point whose runs cannot be judged is an error on its own line, and a deck that fails is an error on the line of each of its points. The check builds its own stimulus and imports nothing from uglis/measure. Its open history ends the previous data ramp at least 1 ns before the clock edge that captures its value, and its closed history at least 1 ns before the clock falls. ``meas`` prints clock-to-Q and Q at three moments for each run, and the Python side judges them by the pushout criterion, each history against 1.10 times its own reference. A point passes when the inside run passes under both histories and the outside run fails under one history at least. A correct table holds the worse history, under which its outside run fails, while under the benign history the outside run can pass, and between grid lines the check cannot tell which history the table holds. The report line gives each history's results and reference and names the histories under which the outside run failed. CI checks dfxtp_2, and the release build the five flip-flops. The check gates CI. In the first slice, with constraint grids of at most 9 points an index, 33 of 36 points passed, which led to the split grids. On the copy of the CI sample of commit 4d59576 in tests/cases/direct, characterised under one history, 34 of 36 points pass: at hold fall (1.5, 1.5) and (1.4, 1.4) ns the inside run fails under the closed history, with 553.81 ps against a limit of 552.41 ps and 547.04 ps against 545.87 ps, and passes under the open one. One point's batch run took 8 to 26 s, the hold fall point at (1.4, 1.4) ns 17 s against 11 s with one history.

The check also covers every constrained pin of the three newer flip-flops: D of dfstp_4, D, SCD and SCE of sdfxbp_1, and D and DE of edfxtp_1. A pin is run under each of its settings in uglis/cells.py and under both data histories, so a point of SCE or DE has four variants, in two decks of one setting each. Every input other than CLK and the constrained pin has its own source: a DC level for a held input or a setting's level, and a PWL wave for D in a stored setting of DE. A stored setting first writes its value with one clock edge, with D at the stored value and DE high. D stays at that value through the first clock edge of the usual sequence and then moves, with a 0.01 ns transition, in the middle of the clock's high phase. Q's old and new values come from the cell's next_state, so under SCE setup rise Q rises in the setting d0_scd1 and falls in d1_scd0. Where the measured edge leaves Q as it was (DE setup fall and DE hold rise), there is no clock-to-Q. There ``meas`` prints the maximum and minimum of Q from the measured clock edge to the end of the window, and a run passes when Q stays within 10% of vdd of its level. The reference run at the large offset must stay there too, or the point is an error. Every output carries 0.5 fF, Q_N of sdfxbp_1 included, and the subcircuit's ports must be exactly the cell's inputs, outputs and supplies. A point passes when the inside run passes under every variant and the outside run fails under one variant at least. At a grid point the check reads from build/char/CELL/CORNER.json which setting and history the table holds, and the outside run must fail under that variant (design review, finding 27). Where the record's value is not the written one, the line says so and that rule is not applied. The D tables keep their names (setup_rise and so on), and the tables of the other pins carry the pin's name first, as SCE_setup_rise. ``--pins`` selects pins, ``--processes`` runs up to 8 ngspice processes (3 by default), and ``--record`` names another characterisation record. Before the decks were grouped, one point took 10 to 19 s on this machine for one setting of sdfxbp_1 and 20 to 53 s for the two settings of SCE, and a full check of sdfxbp_1 ran 144 decks in about 38 core-minutes. Grouped, it runs 32 decks, one for each table, setting and kind of point. The tests in tests/test_direct_constraints.py run the check at (0.01 ns, 0.01 ns) on SCE setup rise of sdfxbp_1 and on DE hold fall and DE setup fall of edfxtp_1, judged on figures of the measurement code, and each passes inside under every variant and fails outside under the variant that the measurement named the worst. Those points are also the second simulation of the new kinds of figure.

The check first failed DE setup fall and DE hold fall of edfxtp_1 at that point, when the measurement left the master open for 0.61 ns before the measured clock edge. A one-off probe of the four DE tables with open phases of 0, 1, 2 and 4 ns gave DE setup fall 220.56, 228.11, 228.53 and 228.86 ps and DE hold fall -142.78, -171.67, -175.84 and -175.99 ps, so a stored setting's run now leaves the master open at least 2 ns before the measured edge (STORED_OPEN_PHASE in uglis/measure/flop.py), within 0.4 ps of the 4 ns figures.

``uglis check-sigma --corner tt_025C_1v80`` (``make check-sigma``, the CI stage after the Liberty) reads the written early and late sigma back from the library and compares them with 200 fresh draws (``sigma_check.DRAWS``), seeds 5000 to 5199, at fixed grid points that the fit never saw. These are index positions (1, 1) and (1, 3) of dfxtp_2 and (1, 1), (1, 5) and (2, 3) of inv_1 (``sigma_check.POINTS``). A comparison passes within 2 ps or 10% of the fresh sigma, whichever is larger. The fresh sigma comes from the tables' own estimator, one shape per table pooled over the cell's check points. For each comparison the check prints the share of 1,000 paired bootstrap resamples in which the table side, refitted from resampled table draws with its shape fitted again, and the fresh side, its points pooled the same way, differ from their estimates by more than the bound. A resample with a zero spread at some point has no fit and counts as a miss, and the line says how many there were. The last line is PASS or FAIL. A fresh record of an earlier run with the same seeds, points and NLDM values is reused, because the draws do not depend on the Liberty.

The points come from ``uglis sigma-pilot --corner tt_025C_1v80 --draws 200 --base-seed 7000``, whose report is doc/sigma_points.txt. It draws 200 times, with seeds 7000 to 7199 that neither the tables nor the check use, at eight candidate positions outside the fit's subset for each cell (``sigma_check.PILOT_CANDIDATES``), and computes each figure's miss probability as the check does, with the pilot draws as the fresh side. It keeps the positions where all eight figures lie under 1%, computes them again pooled as the check would pool them, and drops the worst position while any figure reaches 1%. It never reads the written library. The candidates of inv_1 stay on the same slews and loads while its refined grid moves their positions, and with the delay working bound of the section Grids that grid is 11 by 11. Run AY ran the pilot again on the CI build of run AW, commit 06c0b0b, whose tables and LVF draws CI makes again. There inv_1 keeps (1, 1), (1, 5) and (2, 3), the same slews and loads as before, where every figure is 0.0%, and the dfxtp_2 part, whose clock-to-Q runs moved their data edge, moved by at most 0.4 in any miss probability in %. No dfxtp_2 position qualifies. Its cell_rise sigma exceeds 8 ps everywhere, both sides carry 7% to 9% relative error at 200 draws, and cell_rise misses with 4.5% to 37.7% probability at every candidate. dfxtp_2 therefore keeps the two positions of least miss probability (``sigma_check.FALLBACK``), (1, 1) and (1, 3), where cell_rise misses with 6.7% to 9.9% and the other tables with at most 1.1%, and signoff/pending holds that. The inv_1 points have sigmas of 0.06 to 3.1 ps, so there the 2 ps bound governs and the check cannot tell a sigma from a third of it. The candidates at slower slews or larger loads miss with up to 49.9%.

The pilot's chosen set gives each figure of the chosen positions its own miss probability, and the check gates only the figures under 1%. ``sigma_check.OVER_LIMIT`` lists the others, dfxtp_2 cell_rise early and late at both positions (6.7% to 9.9%) and cell_fall late (1.0% and 1.1%). They are printed with the words "not gated" and belong to the release build's check with more draws, which is not built yet, and signoff/pending holds that. A test requires the list to equal the chosen set of doc/sigma_points.txt, and the verdict fails where a cell has no gated comparison. On the CI build of commit 489468b with three workers, check-sigma took 84 s and passed 34 of 34 gated comparisons. The one closest to its bound is dfxtp_2 cell_fall early at (0.023 ns, 0.0015 pF), 6.304 ps written against 5.273 ps fresh, a difference of +1.031 ps against 2 ps with a miss probability of 0.1%. The six comparisons that are not gated all lie within the bound, the closest being dfxtp_2 cell_fall late at (0.023 ns, 0.0123 pF), -1.085 ps against 2 ps.

``uglis kit-report`` (``make kit-report``, the last stage of CI) reads the sign-off's models/reference.CORNER.csv. For each corner it prints the median relative error against the kit and a histogram of the errors for three arc classes, delays (cell_rise and cell_fall), slews (the transition tables) and constraints (the setup, hold, recovery, removal and min_pulse_width tables), then the same for each cell and arc class, so that the cells of a release stand beside each other, and then for each cell and table with the median signed difference. The bins end at 5%, 10%, 20% and 50%, and the last holds the rest. It also draws the class histograms in bins of 2.5% as a PNG with matplotlib (``--plot``). The constraints median is the sign-off's figure kit_median_error_CORNER_constraints_pct, which the locked goal bounds. That figure holds the min_pulse_width tables, although the lock file's comment names setup, hold, recovery and removal only, and tests/fixtures/kit_report keeps the reference rows and figure of one signoff run, whose median the test reproduces. It is a report and judges nothing. doc/kit_errors.txt and doc/kit_errors.png are its output for the signoff run of CI run BA. There the delays lie 6.131% from the kit at the median, the slews 5.721% and the constraints 11.438%. The widest constraint errors are in the min_pulse_width tables, whose written widths lie 37.8% (low pulse) and 66.0% (high pulse) from the kit's at the median, below it (design review B10), and the written setup of dfxtp_2 lies above the kit's by a median of 9.4 ps (rise) and 24.4 ps (fall).

The tests in tests/ cover the project's own code: the graph rule on every sequential cell, the search limits, the waveform builder, interpolation off the grid and in the last interval, the kit reader, the bench, the split rule, the writer, the engine's thread count, memory, reset and error handling, a second simulation of CLK to Q and setup by a plain ngspice batch deck, the latch, recovery, removal and RESET_B pulse judges, the sigma shape against known populations and on a skewed table in both senses, the sigma check's bootstrap with a zero-spread resample and the pilot's choice of points, the sensitivity sums and one device's offset sigma against a hand calculation, the direct-run check's parsing and judgement, and the Verilog writer's numbers against hand calculations, with its models compiled and simulated by Icarus.

Special cases
-------------

* OpenSTA 3.1.0 reads the ocv_sigma delay and transition groups with no warning. With ``sta::set_pocv_mode normal`` it uses them. On tests/cases/sta/lvf_pocv.tcl, where every early table holds 1 ps and every late table 3 ps, the clock-to-Q arrival of the max path is the NLDM value plus three times the late sigma (0.3137 ns against 0.3047 ns) and that of the min path is the NLDM value less three times the early sigma (0.2828 ns against 0.2858 ns). ``report_dcalc`` prints the sigma of the analysis it reports under both labels, early and late. Its reader spells the constraint groups ``ocv_sigma_{}_constraiint``, so it would not read ocv_sigma_rise_constraint or _fall_constraint, which this release does not write. Changing the pocv mode after a timing report ends OpenSTA with a segmentation fault, so the mode is set before the library is read.
* The kit's inv_1 rise delay at the kit's own grid is about 26% below ngspice at tt on the extracted netlist, while the fall delay is within 5%. The kit median bound is judged over both cells together.

Planned rules
-------------

These rules come from the design review (doc/design_review.rst) and bind the parts not yet built.

* The draw count of each sigma table is raised until the sigma check keeps its stated miss probability. At 200 draws, with one shape for the two points of each edge, the early and late sigma of dfxtp_2 clock-to-Q carry bootstrap relative standard errors of 6.7% to 9.4%, and 412 to 700 draws bring both to 5% (doc/variation_tt_025C_1v80.txt and doc/variation_ss_100C_1v60.txt). CI keeps 200 draws for the tables and for the check, the most it allows, so no dfxtp_2 point reaches a miss probability under 1% there.
* The direct-run constraint check runs its own decks and shares no code with the search. When it extends to the latch and to the recovery and removal of dfrtp_1, it applies the same definitions of latch setup and hold, recovery and removal as the search.

Results of the CI build
-----------------------

The runs below give the figures of this release. Run BA is .ci/run on a fresh clone of commit d2c1742 with an empty HOME, pinned to two cores with ``taskset -c 0,1`` while the release run AX used the other six. It took 2,880 s and ended with exit status 0, SIGNOFF OPEN. It rebuilt unchanged the committed samples of run AW, ``make library verilog`` and ``make report`` with two workers on commit 06c0b0b, the first build with the clock-to-Q runs of the section Measurements and the delay working bound of the section Grids, and it gave the results in the two tables below. Run AR is .ci/run on a fresh clone of commit d20b4ee with an empty HOME, pinned to two cores with ``taskset -c 0,1`` while the release skew run AS and the runs of the Cinv fault used other cores. It took 2,562 s and ended with exit status 0, SIGNOFF OPEN. It rebuilt the committed samples unchanged and gave the results below, with the skew study and the sixth [[fault]] entry, the Cinv length fault, both new. Run AU, the same on commit 3693487 on a machine otherwise idle, took 2,514 s and ended with exit status 0, SIGNOFF OPEN, with the same figures in every row below but the unit tests, 1,281 passed with 10 expected failures, and the faults' time, 338 s, and its skew study printed doc/skew_dfxtp_2.txt byte for byte. Run AV, the same on commit 1a5d3c1, the last commit that changes code, took 2,421 s and ended with exit status 0, SIGNOFF OPEN, with 1,285 unit tests passed and 10 expected failures, the faults in 324 s, and the same figures and report otherwise. Run AM is .ci/run on a fresh clone of commit 9d9ac65 with an empty HOME, pinned to two cores with ``taskset -c 0,1`` while the release run AN used the other six. It took 2,805 s, and its signoff failed the rebuilt check alone, because the settling window of the section Measurements moved the constraint values and the committed samples were those of run AF. The library, models, grid report and kit report of run AM are the committed lib/, verilog/, doc/grids.txt, doc/kit_errors.txt and doc/kit_errors.png, and run AO, the same on commit db3b3ef, rebuilt them unchanged and gave the results below. It ended with exit status 0 after 2,797 s, SIGNOFF OPEN. Run AG is the same on commit 4c1ad8d, which rebuilt run AF's samples unchanged, with exit status 0 after 3,047 s, SIGNOFF OPEN. Run AF is the same on commit 8e83651, the first with the midpoint rule of the section Grids, 3,075 s. The Monte Carlo and sensitivity stages were gone from CI in run AG, and run AF's reports of them equal doc/variation_tt_025C_1v80.txt and doc/sensitivity_tt_025C_1v80.txt. Runs U, W, Z, AA and AD, before the new midpoint rule, built other constraint grids of dfxtp_2 with a constraint median of 11.565% against the kit. Run T is ``make histories`` on the tree of commit 3473fb7, whose measurement code equals that of the runs U, V and W for dfxtp_2, with eight workers, in 86 s.

.. list-table::
   :header-rows: 1

   * - Check of signoff (run BA)
     - Result
   * - lock
     - 2 of 2 items pass; the clone had a copy of shared/ beside it
   * - rebuilt
     - 3 of 3 items pass (the library and the models of dfxtp_2 and inv_1)
   * - logic
     - 4 of 4 items pass
   * - liberty
     - 12 of 14 items pass; ss_100C_1v60 and ff_n40C_1v95 have no library and stand open in signoff/pending
   * - arcs (delay, slew, setup, hold, pulse width, capacitance, leakage)
     - 31 of 31 items pass; the sigma groups are not simulated by the sign-off
   * - reference, delay and slew median against the kit
     - 5.935% at tt_025C_1v80 (pass, bound 10%)
   * - goals, constraint median against the kit
     - 11.438% at tt_025C_1v80 (pass, bound 20%)
   * - faults
     - 6 of 6 entries caught, the Cinv length fault among them, in 397 s
   * - verdict
     - SIGNOFF OPEN: all that fails stands in signoff/pending

.. list-table::
   :header-rows: 1

   * - Own check or report (run BA)
     - Result
   * - unit tests
     - 1,294 passed, with 15 expected failures, every one named by a row of signoff/pending (``plan:test:*``, ``plan:check:yosys-specify``, ``plan:measure:sky130_fd_sc_hd__edfxtp_1/clock-to-q-data-edge``, ``plan:grid:sky130_fd_sc_hd__inv_1/tt_025C_1v80/release-cell-fall``)
   * - direct-run constraint check, dfxtp_2, both histories
     - 36 of 36 points pass at 2 ps either side of the written value
   * - sigma check, dfxtp_2 and inv_1
     - PASS: 34 of 34 gated comparisons within 2 ps or 10%, none with a miss probability of 1% or more; the largest is dfxtp_2 cell_fall early at (0.023 ns, 0.0015 pF), +1.043 ps against 2 ps (miss probability 0.1%); the 6 comparisons that are not gated lie within the bound, the largest -1.111 ps
   * - kit report, median against the kit by class
     - delays 6.131% (340 entries), slews 5.721% (340), constraints 11.438% (458, min_pulse_width included)
   * - skew study, dfxtp_2 at the fastest point
     - the rows of Tables 1 and 2 with the five global corners, 40 searches in 15 decks in 149 s, the report of run AR to the byte; Skew 1 gives the worst setup, 1.14 and 1.43 times the worst global corner's, and Skew 2 the worst hold (section Skew study)
   * - grids
     - the D setup and hold grids of dfxtp_2 hold 9 to 13 points an index and its pulse-width grids 11 and 14 points; no interval misses the 2 ps limit, and 5 intervals of three tables miss the 1.5 ps working bound, by at most 1.82 ps (min_pulse_width rise at 0.101875 ns), listed in signoff/pending; the delay grid of dfxtp_2 keeps the kit's 7 by 7 points and that of inv_1 holds 11 by 11, with 8 points added and no interval over the 3.75% or 1.5 ps working bound

Run AP is ``make liberty WORKERS=2`` on a fresh clone of commit ea599ce, the commit of run AI, on cores 0 and 1 shared with the release run AN. It made run AI's characterisation again, 2,402 constraint points of dfxtp_2 in 18,868 transients, and its Liberty stands for the build before the Illinois steps of the section Measurements and the grouped decks of the direct-run check. Against it, the setup, hold and pulse-width tables of dfxtp_2 in run AM have the same grids, but for one index of setup_rising fall that a kink placed at 0.2988 ns, where run AP placed it at 0.2993 ns. At the 447 grid points that both builds hold, every written value of run AM lies within 0.086 ps of run AP's, and at the 11 points of that index within 0.086 ps of run AP's table read bilinearly. The largest move is at setup_rising fall (0.255 ns, 0.1325 ns), 0.086 ps lower. The comparison was a one-off script on the project's Liberty reader and uglis/tables.py, not kept in the repository. The settling window of the section Measurements, which came before, moved the values of run AF by up to 0.814 ps at the grid points that run AF and run AM both hold, at hold_rising rise (0.01 ns, 0.01 ns).

Run T, doc/histories_tt_025C_1v80.txt, searched both histories in full at 29 points of each D table of dfxtp_2. Setup fall was larger under the closed history at all 29, by 0.52 to 1.34 ps, and hold fall at 17, by up to 2.24 ps at (1.4 ns, 1.4 ns), while the other 12 lay within 0.3 ps. In the rise tables the two histories lay within 0.32 ps of each other, the open history above by more than 0.3 ps at two points of setup rise. At the direct-run check's nine points the closed history was larger by 0.57 to 1.34 ps in setup fall and by up to 2.24 ps in hold fall, and the rise tables differed by at most 0.24 ps.

At the kit's own 7 by 7 grid, clock-to-Q of dfxtp_2 lies 4.1%, 14.1% and 18.0% from the kit at the median (tt, ss, ff) with the models that signoff simulates, libs.tech/combined, and 5.9%, 4.0% and 8.3% with the models of libs.tech/ngspice; for inv_1 the figures are 8.9%, 18.8% and 23.8%, and 14.2%, 16.3% and 11.8%. These come from a one-off run of the first slice at the kit's grid, not kept in the repository. The sign-off requires libs.tech/combined and judges within 5% of its own runs, so no table can meet both. The medians of the left-out corners, 17.455% at ss_100C_1v60 and 22.673% at ff_n40C_1v95, come from run C of the first slice, the last that wrote them, and were not measured again.

A one-off probe measured the delay tables of the three new cells at the kit's 7 by 7 grid with the project's measurement code at tt_025C_1v80, one core, script not kept. The median relative error against the kit's tables was as follows.

.. list-table::
   :header-rows: 1

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - dfstp_4 CLK to Q
     - 2.54%
     - 4.22%
     - 7.80%
     - 10.08%
   * - dfstp_4 SET_B to Q (preset)
     - 1.34%
     -
     - 8.90%
     -
   * - sdfxbp_1 CLK to Q
     - 2.22%
     - 3.27%
     - 10.96%
     - 4.62%
   * - sdfxbp_1 CLK to Q_N
     - 7.44%
     - 0.81%
     - 22.30%
     - 2.92%
   * - edfxtp_1 CLK to Q
     - 8.60%
     - 3.70%
     - 13.98%
     - 6.14%

The rise transition of Q_N lies 22.30% to 23.24% from the kit's at every point of the grid, at every load and clock transition. The probe held the other output of sdfxbp_1 at 0.5 fF, and the kit's Liberty does not state the load it held there. In the extracted netlist Q and Q_N are driven by inverters of the same size, a pfet_01v8_hvt of 1 um (X21 and X19) and an nfet_01v8 of 0.65 um (X6 and X7). The kit's own tables do not treat them alike. Between their two largest loads, its rise transition grows by 9.386 ns/pF on Q and by 8.615 ns/pF on Q_N, 8.2% less, and its cell_rise by 6.528 and 5.993 ns/pF, also 8.2% less, averaged over the seven clock transitions. The fall tables differ by 3.9% and 4.8%.

Release build
-------------

``make release`` builds the library of signoff/release.toml in build/release, beside the CI build in build/. It holds the six sequential cells, sky130_fd_sc_hd__dfxtp_2, dfrtp_1, dfstp_4, sdfxbp_1, edfxtp_1 and dlxtn_1, and sky130_fd_sc_hd__inv_1 at tt_025C_1v80, the one corner that the configuration gives a ``lib``. It runs the stages of the CI build with ``CONFIG=signoff/release.toml BUILD=build/release``: extract, characterise, the Monte Carlo of the LVF delay arcs (dfxtp_2 and inv_1, the only cells with LVF arcs), liberty, verilog, the direct-run constraint check of the setup and hold of D, SCD, SCE and DE of the five flip-flops under both histories and every setting, with as many processes as cores up to eight, and the sigma check. It then runs ``signoff run signoff/release.toml``, whose report is build/signoff/release/report.json, then writes the kit report of the release, doc/kit_errors_release.txt, which gives each cell's error against the kit per arc class beside the classes of the whole library, and the skew study's full matrix for the six sequential cells, doc/skew_release.txt (section Skew study), before the Monte Carlo and sensitivity reports. signoff/release.toml includes the locked signoff/release.limits.toml and holds the planted faults of signoff/uglis.toml, rebuilt and checked in build/release. ``make release-samples`` copies the release Liberty to lib/release/ and the Verilog models of the cells that the CI sample does not hold to verilog/. The models of dfxtp_2 and inv_1 in verilog/ are the CI build's.

.. code-block:: sh

   make release WORKERS=6
   make release-samples

The cache key holds no path of the build folder, so a copy of build/cache in build/release/cache serves the cells that both builds hold.

Run AX is the release whose library and models are committed, the first with the clock-to-Q runs of the section Measurements and the delay working bound of the section Grids. It began as ``make release WORKERS=6`` on a fresh clone of commit 06c0b0b, pinned to cores 2 to 7 with ``taskset -c 2-7`` while run AW and CI runs AZ and BA used cores 0 and 1, and was stopped after 114 minutes in the third round of midpoint checks. It was taken up again from its cache in the same clone as ``make release WORKERS=8`` on all eight cores, and its characterisation ended 5,193 s later. The rounds of midpoint checks held 2,542, 3,242, 9,014, 9,330, 3,134 and 338 jobs. No table misses the limit between grid points, and ``uglis liberty`` wrote all seven cells. Every setup, hold, recovery, removal and low pulse-width table equals run AN's, grid and values. The clock-to-Q tables moved: edfxtp_1 cell_fall by up to 24.0 ps, dfstp_4 cell_rise by up to 3.6 ps, sdfxbp_1 by up to 2.1 ps and the others by under 1 ps. The CLK high pulse-width tables of dfxtp_2, dfrtp_1 and sdfxbp_1 moved by under 0.1 ps. That of edfxtp_1 fell by 23.9 ps at a 0.01 ns clock transition and by up to 1.4 ps elsewhere, and that of dfstp_4 rose by up to 3.6 ps, each on a grid that placed its added points elsewhere. The delay grids of inv_1 (11 by 11) and of the dfrtp_1 clear (9 by 10) gained points for the working bound. The dfxtp_2 and inv_1 groups equal those of the CI sample of run AW. The direct-run constraint check passed every point, 36 of 36 for each of dfxtp_2, dfrtp_1 and dfstp_4, 108 of 108 for sdfxbp_1 and 72 of 72 for edfxtp_1, and the sigma check passed 34 of 34 gated comparisons with the figures of CI run BA. The first signoff run failed the rebuilt check alone, because the committed samples were those of run AN, and it was stopped in its faults. ``make release-samples`` then copied the library and models, which are the committed lib/release/uglis_tt_025C_1v80.lib and the models of dfrtp_1, dfstp_4, sdfxbp_1 and edfxtp_1 in verilog/, while that of dlxtn_1 came out unchanged. The second ``signoff run signoff/release.toml``, whose results follow, and the kit report doc/kit_errors_release.txt then ran in the same build with the Makefile's own commands. The skew stage and the Monte Carlo and sensitivity reports of ``make release`` were not run for run AX. doc/skew_release.txt is run AS's, whose constraint runs have not changed since, and the Monte Carlo and sensitivity reports name the commit that made them. Run AN is the release before those two changes. It began as ``make release WORKERS=6`` on a fresh clone of commit 095ffdf, pinned to cores 2 to 7 with ``taskset -c 2-7`` while runs AM and AO of .ci/run used cores 0 and 1, and was stopped after 111 minutes in the full searches after the third round of midpoint checks. It was taken up again from its cache in the same clone as ``make release WORKERS=8`` without pinning, beside run AP on cores 0 and 1 for its first hour, and its characterisation ended 5,867 s later. The rounds of midpoint checks held 2,542, 3,082, 8,902, 9,298, 3,136 and 340 jobs. No table misses the 2 ps limit between grid points, and ``uglis liberty`` wrote all seven cells. The direct-run constraint check passed every point, 36 of 36 for each of dfxtp_2, dfrtp_1 and dfstp_4, 108 of 108 for sdfxbp_1 and 72 of 72 for edfxtp_1, so the settling window of the section Measurements mended the failures of run AE. The sigma check passed with the figures of the CI build, and the dfxtp_2 and inv_1 groups of the release library equal those of the CI sample. The first signoff run failed the rebuilt check alone, because the committed samples were those of run V, and ``make release`` stopped there. ``make release-samples`` then copied the library and models, which are the committed lib/release/uglis_tt_025C_1v80.lib and the models of dfrtp_1, dfstp_4, sdfxbp_1, edfxtp_1 and dlxtn_1 in verilog/. The second ``signoff run signoff/release.toml``, whose results follow, the kit report doc/kit_errors_release.txt and the Monte Carlo and sensitivity reports then ran in the same build with the Makefile's own commands.

.. list-table::
   :header-rows: 1

   * - Check of signoff (run AX, second signoff run)
     - Result
   * - lock
     - 2 of 2 items pass
   * - rebuilt
     - 6 of 6 items pass (the library and the models of dfrtp_1, dlxtn_1, dfstp_4, sdfxbp_1 and edfxtp_1)
   * - logic
     - 16 of 16 items pass
   * - liberty
     - 32 of 34 items pass; ss_100C_1v60 and ff_n40C_1v95 have no library and stand open in signoff/pending
   * - arcs
     - 176 of 176 items pass; the sigma groups are not simulated by the sign-off
   * - reference, delay and slew median against the kit
     - 5.945% at tt_025C_1v80 over the seven cells (pass, bound 10%)
   * - goals, constraint median against the kit
     - 11.524% at tt_025C_1v80 over the seven cells (pass, bound 20%)
   * - faults
     - 6 of 6 entries caught, the Cinv length fault among them, in 307 s
   * - verdict
     - SIGNOFF OPEN: all that fails stands in signoff/pending

The kit report of run AX gives each cell's median error against the kit's tables per arc class, from the sign-off's reference tables.

.. list-table::
   :header-rows: 1

   * - Cell (run AX)
     - Delays
     - Slews
     - Constraints
   * - dfxtp_2
     - 2.411% (98 entries)
     - 4.588% (98)
     - 11.438% (458)
   * - dfrtp_1
     - 1.518% (188)
     - 6.313% (188)
     - 11.839% (840)
   * - dfstp_4
     - 2.056% (147)
     - 9.028% (147)
     - 17.165% (564)
   * - sdfxbp_1
     - 2.888% (196)
     - 7.728% (196)
     - 8.342% (1,640)
   * - edfxtp_1
     - 4.717% (98)
     - 8.310% (98)
     - 12.221% (1,923)
   * - dlxtn_1
     - 7.767% (196)
     - 7.678% (196)
     - 14.555% (455)
   * - inv_1
     - 19.131% (242)
     - 6.393% (242)
     - none
   * - all seven
     - 4.706% (1,165)
     - 6.897% (1,165)
     - 11.523% (5,880)

The grids of run AX keep 58 intervals of 19 constraint and pulse-width tables of dfrtp_1, dfstp_4, sdfxbp_1, edfxtp_1 and dlxtn_1 between the 1.5 ps working bound and the 2 ps limit, the largest 1.97 ps in SCE hold_rising rise and CLK min_pulse_width rise of sdfxbp_1 and in DE hold_rising rise of edfxtp_1, and one interval of the dfrtp_1 clear delay between the 3.75% working bound and the 5% limit, fall_transition at (1.5 ns, 0.027313308 pF) off by 7.37 ps against 6.32 ps, each listed in signoff/pending.

Run AE is the release with the six cells and the midpoint rule of the section Grids. It began as ``make release WORKERS=6`` on a fresh clone of commit 8e83651 at 18:50, pinned to cores 2 to 7 while runs AF and AG of .ci/run used cores 0 and 1, and was stopped at 20:47 in the full searches after the third round of midpoint checks. It was taken up again from its cache in the same clone as ``make release WORKERS=8`` on all eight cores, since the measurement code of the later commits is the same and so are the cache keys, and its characterisation ended at about 22:26. The rounds of midpoint checks held 2,542, 3,082, 8,852, 9,448, 3,598 and 266 jobs, against run AC's 2,542, 3,082, 8,760, 11,028 and 8,672 before it was stopped. No table misses the 2 ps limit between grid points when the refinement stops, and ``uglis liberty`` wrote all seven cells. edfxtp_1 DE hold rise holds 17 by 20 points where run AC reached 31 by 28, and 11 of its intervals keep misses between 1.5 ps and 1.97 ps. The dfxtp_2 and inv_1 groups of the release library equal those of the CI sample. The direct-run constraint check then passed 36 of 36 points of dfxtp_2, dfrtp_1 and dfstp_4, but 99 of 108 of sdfxbp_1 and failed points of edfxtp_1, so ``make release`` stopped there, before the sigma check and the signoff run. Every failure lies at the fastest transitions, at (0.01 ns, 0.01 ns) or (0.07 ns, 0.07 ns) and once at (0.01 ns, 1.5 ns). In the hold rise tables of D, SCD and SCE of sdfxbp_1 and in D hold rise and hold fall of edfxtp_1 the outside run passes under every variant, so the written hold lies more than 2 ps above the direct runs' figure there. In SCD setup fall of sdfxbp_1 and D setup fall of edfxtp_1 the inside run, 2 ps above the written value, fails by 0.07 ps to 1.82 ps past its clock-to-Q limit, so the written setup lies more than 2 ps below the direct runs' figure there. The cause was the searches' settling window, whose phases of about 0.6 ns at those transitions left internal nodes of the two cells' input multiplexers unsettled (section Measurements, design review C13). Its library and models were not committed.

The earlier attempts follow. Run Y is ``make release WORKERS=6`` as one command on a fresh clone of commit faf909c, pinned to six cores with ``taskset -c 2-7``, while runs of .ci/run used the other two. Its characterisation finished the first round of full searches after 11 minutes, the first round of midpoint checks after 33 and the second after 83, and it was stopped after 104 minutes in the third round of midpoint checks, at 1,471 of 8,760 jobs, when it could not end within the session. Its cache then held 8,859 job results from 89,869 transients. The results that carry a setting, the searches of the scan and enable pins and of the D pins of sdfxbp_1 and edfxtp_1, took 21.4 transients each against 6.6 for the others. A midpoint check then searched every setting to 0.1 ps, also one whose figure lay far below the written value, as the SCE setup rise setting d0_scd1 does at 143 ps against 267 ps. Since commit 4265d48 such a setting costs the runs at the two ends of the bracket alone (section Scan and enable pins). Run AB, ``make release WORKERS=8`` on a fresh clone of commit 63ef557 with the whole machine otherwise idle, ended the first round of full searches after 8 minutes and the first round of midpoint checks after 22, and was stopped after 37 minutes at 2,971 of the 3,082 jobs of the second, which run Y took 50 minutes for alone. The constraint grids of the seven cells held 6 to 9 points an index after the second round of midpoint checks. A miss is listed only once the rounds' budget is spent, so run Y listed none. Run AC, ``make release WORKERS=8`` as one command on a fresh clone of commit dd5d1cd, used all eight cores but for 54 minutes on cores 2 to 7 beside run AD. It ended the full searches after 8 minutes and the first four rounds of midpoint checks after 20, 47, 99 and 180 minutes, with 2,542, 3,082, 8,760 and 11,028 jobs in those four rounds, and was stopped in the fifth round, of 8,672 jobs. After the fourth round edfxtp_1 DE hold rise held 31 by 28 points, and 21 of its 25 midpoints checked past the cap missed by 12.7 to 13.2 ps. A one-off probe, script not kept, found the figure smooth across those midpoints, but under setting stored1_d0 the open history lay 12.4 to 13.0 ps above the closed one, which the midpoint check then ran alone. Neither its library nor its models were committed.


Run V is ``make release WORKERS=6`` as one command on a fresh clone of commit 3473fb7, pinned to six cores with ``taskset -c 2-7``. It took 3,098 s, of which the characterisation took 2,083 s, 75,433 transients in 9,681 core-seconds of jobs. Its signoff run failed only the rebuilt check, because the committed samples were those of the first landing. ``make release-samples`` then copied its library and models, which were the committed lib/release/uglis_tt_025C_1v80.lib, verilog/sky130_fd_sc_hd__dfrtp_1.v and verilog/sky130_fd_sc_hd__dlxtn_1.v until run AN, and a second ``signoff run signoff/release.toml`` on the same build took 341 s.

.. list-table::
   :header-rows: 1

   * - Check of signoff (run V, second signoff run)
     - Result
   * - rebuilt
     - 3 of 3 items pass (the library and the models of dfrtp_1 and dlxtn_1)
   * - logic
     - 8 of 8 items pass
   * - liberty
     - 20 of 22 items pass; ss_100C_1v60 and ff_n40C_1v95 have no library and stand open in signoff/pending
   * - arcs
     - 85 of 85 items pass; the sigma groups are not simulated by the sign-off
   * - reference, delay and slew median against the kit
     - 6.479% at tt_025C_1v80 over the four cells (pass, bound 10%)
   * - goals, constraint median against the kit
     - 12.428% at tt_025C_1v80 over the four cells (pass, bound 20%)
   * - faults
     - 6 of 6 entries caught, the Cinv length fault among them, in 329 s
   * - verdict
     - SIGNOFF OPEN: all that fails stands in signoff/pending

In the same run the direct-run constraint check passes 36 of 36 points of dfxtp_2 and 36 of 36 of dfrtp_1 under both histories, and the sigma check passes 34 of 34 gated comparisons with the same figures as run U. The grids of dfxtp_2 equal those of run U. No table of the four cells misses the 2 ps limit between grid points. The tables that the first landing wrote over it now meet it: dfrtp_1 CLK min_pulse_width fall and RESET_B min_pulse_width fall have no listed miss, removal_rising none, and dlxtn_1 setup_rising fall keeps one interval at 1.71 ps and hold_rising fall none. Six intervals of four tables of dfrtp_1 and dlxtn_1 miss the 1.5 ps working bound, by at most 1.71 ps, and stand in signoff/pending.

Budget
------

CI must end within 60 minutes on two cores. The architecture sets the budget on the machine of run W, 40 minutes for every step, and today's stages have 36 of them: unit tests 3, nominal characterisation 14, LVF 3, direct runs 4, sigma check 2, the skew study 2, and signoff with every fault 8, of which the Cinv length fault may take 5. Each stage scales to another machine by its own unit cost, which the benchmark line at the start of .ci/run gives (``make benchmark REPEATS=1``): a model load in the engine, a 3 ns transient of dfxtp_2, a constraint-search transient, a batch ``ngspice -b`` run of one direct-run deck, and a Monte Carlo draw. The command reads its own line back, and a benchmark that cannot run or whose line lacks a cost fails CI.

Run AM, .ci/run on a fresh clone of commit 9d9ac65 with an empty HOME, pinned to cores 0 and 1 with ``taskset -c 0,1`` while the release run AN used the other six, took 2,805 s (46.8 minutes). Its benchmark line was

.. code-block:: text

   benchmark: load 4.1097 s, transient 0.1894 s, search 0.1836 s, batch 18.1626 s, draw 0.1483 s

The table gives each stage of run AM as its counted work times its unit cost on two cores, beside the measured time. The unit costs are the job records' own where they exist (build/char/costs.json) and the benchmark line's otherwise. A batch deck of the direct-run check with one point spends 44% of its time loading the models, a share taken from runs AI and AM, which ran the same 216 transients in 36 decks in 283 s and in 8 decks in 186 s, each with three processes on two cores. On run AM's benchmark line that is a load of about 8 s and six transients of about 1.7 s.

.. list-table::
   :header-rows: 1

   * - Stage of run AM
     - Counted work
     - Unit cost
     - Work times cost on 2 cores (s)
     - Measured (s)
     - Budget on 2 cores, reference machine
   * - unit tests
     - 1,233 tests in two processes
     - measured
     -
     - 223
     - 3 min
   * - characterise
     - 18,465 constraint-search transients of dfxtp_2 (2,401 points), 1,423 pulse-width, 205 clock-to-Q and 436 others
     - 0.173 s a search transient, 0.141 s a pulse-width run, 0.358 s a clock-to-Q run (job records)
     - 1,740
     - 1,771
     - 14 min
   * - lvf monte carlo
     - 1,000 draws of dfxtp_2 and 1,000 of inv_1, each a draw and a delay run
     - 0.148 s a draw, 0.358 s a dfxtp_2 delay run
     - 253 for dfxtp_2
     - 254
     - 3 min
   * - constraint check
     - 8 batch decks of dfxtp_2 holding 36 points, 8 model loads and 216 transients
     - 18.2 s a one-point batch deck, about 8 s of it the load
     - 216
     - 186
     - 4 min
   * - sigma check
     - 400 fresh draws of dfxtp_2 and 600 of inv_1
     - 0.148 s a draw, 0.358 s a dfxtp_2 delay run
     - 101 for dfxtp_2
     - 136
     - 2 min
   * - signoff run, five faults
     - its own checks, and 4 batch decks of 4 or 5 points in the direct-run fault, 4 model loads and 108 transients
     - 18.2 s a one-point batch deck, about 8 s of it the load
     - 108 for the fault's decks
     - 159
     - 3 min
   * - benchmark, install, extract, liberty, verilog, reports
     -
     -
     -
     - 76
     -
   * - total
     -
     -
     -
     - 2,805
     - 29 min for the six stages above

Run AR, .ci/run on a fresh clone of commit d20b4ee in the same way, beside the release skew run AS on cores 2 to 7, took 2,562 s (42.7 minutes) and ended with exit status 0, SIGNOFF OPEN. Its benchmark line read ``load 3.9502 s, transient 0.3612 s, search 0.2479 s, batch 10.4871 s, draw 0.0738 s``. Its stages took install 5 s, extract 7 s, benchmark 31 s, unit tests 198 s, characterise 1,396 s, lvf 187 s, liberty 4 s, verilog 4 s, constraint check 163 s, sigma check 109 s, skew study 116 s, grid report 3 s, signoff run 334 s and kit report 5 s. The characterisation ran the same 18,465 constraint-search transients of dfxtp_2 as run AM, in 2,504 core-seconds (0.136 s a transient, job records). The table replaces the rows of the skew study and of the signoff run with its faults by run AR's measurement.

.. list-table::
   :header-rows: 1

   * - Stage of run AR
     - Counted work
     - Measured (s)
     - Budget on 2 cores, reference machine
   * - skew study
     - 5 operating points for the corner labels, 15 decks of dfxtp_2 each loaded once in a fresh process, 40 searches under both histories with the pass-fail search below each
     - 116
     - 2 min
   * - signoff run, six faults
     - its own checks in 5 s, and the faults in 329 s: the direct-run check of the two setup tables on a clean copy, and on the patched copy 38 setup searches of ``uglis remeasure`` and the same check, 18 points in 4 batch decks each time, for the Cinv length fault; the setup fall check twice for the swapped constraint; the sigma check twice for the sigma units; two unit-test commands
     - 334
     - 8 min, of which the Cinv length fault 5
   * - the seven stages that the budget names
     - unit tests, characterise, lvf, constraint check, sigma check, skew study, signoff run
     - 2,503
     - 36 min (2,160 s)

Run AU, on commit 3693487 in the same way on a machine otherwise idle, took 2,514 s and ended with exit status 0. Its benchmark line read ``load 4.5995 s, transient 0.1827 s, search 0.1826 s, batch 9.0957 s, draw 0.0682 s``, and its seven budgeted stages took 2,459 s: unit tests 202 s, characterise 1,348 s, lvf 174 s, constraint check 161 s, sigma check 110 s, skew study 120 s and signoff run 344 s, of which the six faults 338 s. Run AV, on commit 1a5d3c1 in the same way, took 2,421 s, with the benchmark line ``load 3.3374 s, transient 0.1663 s, search 0.1673 s, batch 9.1401 s, draw 0.0665 s`` and 2,372 s for the seven budgeted stages: unit tests 169 s, characterise 1,338 s, lvf 170 s, constraint check 145 s, sigma check 106 s, skew study 116 s and signoff run 328 s. Run BA, on commit d2c1742 in the same way beside the release run AX on cores 2 to 7, took 2,880 s, with the benchmark line ``load 3.9015 s, transient 0.1769 s, search 0.1932 s, batch 10.4185 s, draw 0.0802 s`` and 2,816 s for the seven budgeted stages: unit tests 294 s, characterise 1,483 s, lvf 189 s, constraint check 174 s, sigma check 123 s, skew study 149 s and signoff run 404 s, of which the six faults 397 s. Its characterisation ran the same 18,465 constraint-search transients and 1,423 pulse-width runs of dfxtp_2 as run AR, and 569 inverter runs at the 525 points of inv_1. The unit tests gained tests/test_direct_delays.py, whose batch runs took about 70 s of the second pytest process.

In run AT, on a copy of the CI build of run AQ on two cores, the Cinv length fault's own parts took 82.9 s for the clean check, 83.6 s for the remeasure and 99.5 s for the patched check, 266 s in all against its 5 minutes. Inside run AR's signoff the six faults took 329 s, against 159 s for five faults in run AM.

Run AO, on commit db3b3ef in the same way, took 2,797 s and ended with exit status 0. Its benchmark line read ``load 5.4777 s, transient 0.2088 s, search 0.2013 s, batch 12.3270 s, draw 0.1392 s``, and its six stages took 2,725 s, with the characterisation at 1,759 s, the constraint check at 242 s and the signoff run at 132 s.

Run AQ, on commit 467b515 in the same way, ran on a machine that was idle but for the last five minutes of the release run AN's reports. It took 2,339 s and ended with exit status 0, SIGNOFF OPEN. Its benchmark line read ``load 4.3028 s, transient 0.1717 s, search 0.1749 s, batch 10.0150 s, draw 0.0788 s``, and its six stages took 2,283 s, with unit tests at 191 s, the characterisation at 1,467 s, the LVF at 184 s, the constraint check at 173 s, the sigma check at 135 s and the signoff run at 133 s.

Today's stages took 2,503 s in run AR against their 36 minutes (2,160 s) on the reference machine, and the six stages before the skew study and the Cinv fault took 2,729 s in run AM against their 29 minutes (1,740 s), so CI does not meet its target yet (row ``plan:ci:time``). Against run AI, commit ea599ce with the settling window but before the Illinois steps and the grouped decks, the characterisation fell from 1,901 s to 1,771 s and its constraint-search transients from 18,868 to 18,465, 2.1% fewer, on nearly the same points (2,402 and 2,401). The constraint check fell from 283 s to 186 s and the signoff run from 367 s to 159 s, because the direct-run check loads the models twice a table and not once a point. The characterisation is still the largest part, and the halving of its constraint-search transients that the repair plans is not reached. In run AM its 18,465 constraint runs of dfxtp_2 were 7,389 runs in 1,477 midpoint checks that lay within their bound, five runs each, 6,687 in 491 full searches of one point, 13.6 each, and 4,389 in the 54 jobs of whole rows of the first round and the pass-fail searches, 10.1 for each of their 433 points (build/char/costs.json). The midpoint checks cannot drop below five runs without a reference clock-to-Q shared between points, and a one-off probe found that reference moving by 0.30 ps across the data transitions of dfxtp_2 and by 0.76 ps across those of dfstp_4, which moves the pushout limit by 1.1 times as much, past the 0.25 ps that a change of the search may move a written value. That patch was not kept. The reports that gate nothing, the Monte Carlo report and the sensitivity report, run in ``make release`` and not in CI, which saved 226 s against run AF.

Run AG, .ci/run on a fresh clone of commit 4c1ad8d in the same way beside the release run AE, took 3,047 s (50.8 minutes). Its benchmark line read ``load 5.7205 s, transient 0.3664 s, search 0.3647 s, batch 15.7937 s, draw 0.0774 s``, and its search transient was twice the mean of the characterisation's own search transients in the same run, 0.166 s, so one repeat on a loaded machine is a coarse figure. Its six stages took 2,971 s, with 18,403 constraint-search transients in 1,697 s, a constraint check of 36 one-point decks in 293 s and a signoff run of 346 s. Run AI, on commit ea599ce, took 3,196 s and ended with exit status 1, its signoff failing the rebuilt check alone. Its stage times were install 6 s, extract 6 s, benchmark 28 s, unit tests 203 s, characterise 1,901 s, lvf 239 s, liberty 5 s, verilog 4 s, constraint check 283 s, sigma check 144 s, grid report 5 s, signoff run 367 s (faults 360 s) and kit report 5 s, and its benchmark line read ``load 3.6717 s, transient 0.1753 s, search 0.1830 s, batch 9.4459 s, draw 0.0776 s``. Its build folder and log were lost when the machine restarted, and these figures were taken from the log before.

Run AF, on commit 8e83651 with the midpoint rule of the section Grids, ran 2,310 constraint points of dfxtp_2 in 18,403 transients where run AD ran 2,752 in 16,865. Fewer intervals are split, and a midpoint that lies within its bound costs five runs instead of three.

Run AD, .ci/run on a fresh clone of commit 68e1846 with an empty HOME, pinned to cores 0 and 1 with ``taskset -c 0,1`` while the release run AC used the other six, took 3,009 s (50.2 minutes) and ended with exit status 0, SIGNOFF OPEN. Its characterisation took 1,598 s against 2,141 s in run AA, for the same 18,929 transients, because each worker now loads its deck once a build instead of once a chunk of jobs (section Bench and engine). Its job records (build/char/costs.json) hold 3,153 core-seconds of jobs, so the two workers lost 21 s to loads and waits, where run AA's lost 500 s. Its unit tests took 176 s, with the two pytest processes at 176 s and 169 s side by side.

Run AA's longer stages came from the machine. Its job records hold the same transients as those of run X, which took 2,674 core-seconds in run X and 3,283 in run AA, 23% more for every kind of job, inv_1's delay searches included. Its LVF, sigma check and report stages, whose code had not changed since run W, took 22% to 37% longer than run W's.

.. list-table::
   :header-rows: 1

   * - Stage of .ci/run, earlier runs
     - Seconds, run P (first landing)
     - Seconds, run U
     - Seconds, run W
     - Seconds, run AA
     - Seconds, run AD
     - Budget on 2 cores in the architecture
   * - install and unit tests
     - 134
     - 224
     - 224
     - 273
     - 183
     - 3 min
   * - extract
     - 4
     - 5
     - 5
     - 7
     - 5
     -
   * - characterise
     - 1,176
     - 1,895
     - 1,669
     - 2,141
     - 1,598
     - 22 min
   * - lvf monte carlo
     - 173
     - 202
     - 195
     - 262
     - 210
     - 4 min
   * - liberty and verilog
     - 6
     - 9
     - 12
     - 10
     - 11
     -
   * - constraint check (dfxtp_2, both histories from run U on)
     - 124
     - 250
     - 243
     - 277
     - 250
     - 5 min
   * - sigma check
     - 119
     - 131
     - 120
     - 164
     - 132
     - 4 min
   * - grid report
     - 4
     - 4
     - 4
     - 4
     - 5
     -
   * - monte carlo and sensitivity
     - 168
     - 209
     - 196
     - 239
     - 271
     - 4 min
   * - signoff run (five faults)
     - 295
     - 566
     - 278
     - 343
     - 338
     - 8 min
   * - kit report
     - 3
     - 6
     - 5
     - 5
     - 6
     -
   * - total
     - 2,206
     - 3,501
     - 2,951
     - 3,725
     - 3,009
     - 58 min

The characterisation's work comes from ``uglis report --costs``. The table gives it for dfxtp_2 and inv_1 from run V, whose points and transients for these two cells are those of the CI build, on six unloaded cores, beside run P of the first landing.

.. list-table::
   :header-rows: 1

   * - Kind (tt_025C_1v80)
     - Points, run P / run V
     - Transients, run P / run V
     - Core-seconds, run P / run V
     - Seconds a transient, run V
   * - dfxtp_2 setup and hold
     - 4,268 / 2,752
     - 21,587 / 16,865
     - 1,732 / 2,669
     - 0.158
   * - dfxtp_2 min_pulse_width
     - 44 / 48
     - 1,313 / 1,423
     - 99 / 187
     - 0.132
   * - dfxtp_2 clock-to-Q
     - 205 / 205
     - 205 / 205
     - 56 / 74
     - 0.360
   * - inv_1 delay
     - 467 / 383
     - 507 / 423
     - 3 / 4
     - 0.008
   * - capacitance and leakage
     - 13 / 13
     - 13 / 13
     - 1 / 1
     - 0.1

The setup and hold grids hold fewer points than in run P, because a miss at a cell's centre now splits the index whose interpolation makes it, but each transient costs twice as much: the searches run at reltol=3e-4, 1.56 times the cost of a run at 1e-3 in the accuracy probe, and the closed history's stimulus is longer. Each worker process loads its deck's models once a build, about 4 s. The engine costs that ``uglis benchmark`` measured in the first slice, single-threaded, are a model load of 3.6 s, an ``alter`` of 0.1 ms, an ``alterparam`` and ``reset`` of 0.07 s, a 3 ns transient of 0.29 s, a second model load in the same process of 9.4 s, and a new Monte Carlo draw by ``setseed`` and ``reset`` of 0.08 s. The LVF stage runs 200 draws at five points of each cell, and the sigma check 200 at two points of dfxtp_2 and three of inv_1, each on at most three workers and never more than the cores. The release build is not a CI stage, and run V's times are in the Release build section.
