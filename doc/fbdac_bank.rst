fbdac_bank
==========

fbdac_bank holds the eight unit cells of the feedback DAC. Each unit sinks 20 uA through its source MS and cascode MC and steers it through one of four swappers: MP and MN to OUTP and OUTN, or MQP and MQN to OUTQP and OUTQN. The modulator's complex DAC shares its cells between the I and Q paths (*Reconfigurable CT QDSM with mismatch shaping dedicated to multi-mode low-IF receivers*, section C, Implementation of C_DAC), so a unit of the I bank must be able to feed the Q integrator and the reverse. OUTP and OUTN are the outputs of the bank's own path and OUTQP and OUTQN those of the other path. The sources share the gate line VBN and the cascodes the gate line VBC, which the distribution will drive. The schematic is xschem/fbdac_bank.sch with eight instances of xschem/fbdac_unit.sch, and the layout is drawn by gotbias.layout.bank from design/fbdac.sizes.toml.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - OUTP, OUTN
     - output
     - Metal1
     - sums of the unit currents steered to each side of the bank's own path, held at 0.45 to 0.75 V
   * - OUTQP, OUTQN
     - output
     - Metal1
     - sums of the unit currents steered to each side of the other path, held at 0.45 to 0.75 V
   * - D0 to D7
     - input
     - Metal1
     - swapper gate of unit k towards OUTP, CMOS levels of VDD
   * - DB0 to DB7
     - input
     - Metal1
     - swapper gate of unit k towards OUTN
   * - DQ0 to DQ7
     - input
     - Metal1
     - swapper gate of unit k towards OUTQP
   * - DQB0 to DQB7
     - input
     - Metal1
     - swapper gate of unit k towards OUTQN
   * - VBN
     - bias
     - Metal3
     - gate line of every source segment
   * - VBC
     - bias
     - Metal1
     - gate line of every cascode
   * - VSS
     - supply
     - Metal1
     - ground, substrate ring and row ties

Every port is a labelled pin shape on its metal in the top cell. The cell has no VDD, because every device is an sg13_lv_nmos on the substrate.

Exactly one of Dk, DBk, DQk and DQBk must be high at a time. With none high the cascode node of unit k falls and MC and MS leave saturation, and with two high the unit current splits between two outputs.

The bank only sinks current. At mid-code four units are steered to each side, so whatever holds an output must source four unit currents (80 uA) into it on average, tracking the trimmed unit current. The integrator's input node cannot do so through its capacitor, so the next level must provide it, for example with matched PMOS sources or the integrator's own common-mode loop. The testbenches hold every output with an ideal voltage source, which supplies this current and hides its absence.

Floorplan
---------

Each MS is split into six segments of one 5.0/7.2 um finger. The 48 segments form six rows of eight. The lower three rows hold the units in the orders 0 to 7, then 4 to 7 and 0 to 3, then 0 to 7, and every segment is mirrored through the array centre into the upper three rows, so the centroid of every unit falls on the centre. A full ring of dummy segments surrounds the array, with gate, source and drain on VSS. All segments, dummies included, have the same orientation and pitch.

Every row has a p+ tie under its source bar, which carries VSS to the substrate ring. Above each active row a channel of eight Metal2 tracks, one a unit, collects the drains of that row through Metal3 stubs. The tracks of every row run to eight vertical Metal3 spines on the right of the array, one a unit, which join the four segments of each unit.

The cascodes and swappers sit in a row below the array, one column a unit, with MC above MP, MN, MQP and MQN. A second channel of eight tracks carries each unit's source node from its spine to the cascode of that column. The cascode node of each unit joins the drain bars of MC and its four swappers on a Metal3 stub. VBC and the four outputs run as Metal1 lines across the row, and a p+ tie between successive swappers keeps every device within a few microns of a substrate tie.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Drawn as
   * - MS
     - 30/7.2
     - six segments of one 5.0 um finger
   * - MC
     - 20/0.8
     - four fingers of 5.0 um
   * - MP, MN, MQP, MQN
     - 30/0.13
     - six fingers of 5.0 um

The sizes come from the sizing engine (doc/sizing.rst), which writes them to design/fbdac.sizes.toml. Every finger is 5 um wide, the finger width of the gm/ID tables.

Checks
------

signoff runs the kit's KLayout DRC deck, LVS with Magic and Netgen, and extraction with wire resistance (parasitics "rc") on the layout built by ``make gds``. The project's own check is ``make symmetry``. It extracts the layout with KLayout, finds each unit from its data input (the swapper gated by Dk, the cascode on that swapper, the source segments on that cascode) and fails when a unit's centroid lies more than 5 nm from the array centre, when a place of the array is empty, or when an edge of the array holds anything but dummies. The fault unit_off_centroid of signoff/fbdac.toml swaps one segment each of units 0 and 1 and must make this check fail.

The bank benches (benches/bank.sp and benches/bank_mc.sp) bias the bank from an ideal replica of one unit, a source and cascode whose gate is searched for 20 uA with the drain held at 0.6 V, and set VBC an ideal 0.2 V above VBN. Their rows therefore judge the bank alone and say nothing of the reference or the distribution. The rows below are the project's own limits for the bank and gate CI.

Every unit is on at every step of a run, two on each output, as in a running modulator. The four outputs are held at one voltage through their own ammeters, so each step gives four sums of two unit currents. Over eight steps each unit visits each output twice, and on each output the eight pairs close a triangle and a pentagon. Both cycles are odd, so the eight sums of an output fix its eight units, and gotbias/bank_figures.py solves them. The steps are listed in both decks, with the units that each output carries.

.. list-table:: Units on each output
   :header-rows: 1

   * - Step
     - OUTP
     - OUTN
     - OUTQP
     - OUTQN
   * - 0
     - 0, 2
     - 1, 6
     - 4, 7
     - 3, 5
   * - 1
     - 1, 5
     - 0, 3
     - 6, 7
     - 2, 4
   * - 2
     - 4, 7
     - 2, 5
     - 1, 3
     - 0, 6
   * - 3
     - 1, 6
     - 4, 5
     - 0, 2
     - 3, 7
   * - 4
     - 0, 3
     - 1, 7
     - 4, 6
     - 2, 5
   * - 5
     - 2, 3
     - 0, 6
     - 1, 5
     - 4, 7
   * - 6
     - 5, 7
     - 2, 4
     - 0, 3
     - 1, 6
   * - 7
     - 4, 6
     - 3, 7
     - 2, 5
     - 0, 1

A unit that is left off pulls its cascode drain to ground, and the leakage of its four swappers then flows into the outputs. With four units off and the other four measured alone, the rc-extracted bank at ff, 85 C, 1.32 V and 0.75 V read 1.1 % more current and half the output resistance of a unit (2.61 against 5.25 Mohm), so no step leaves a unit off.

benches/bank.sp runs an ac analysis at each step with the operating point kept (option keepopinfo). It gives the four currents and the four small-signal conductances in one analysis, at 0.45 and 0.75 V, so a run takes 16 analyses and the replica search. A transfer-function analysis gives one output's conductance an analysis and would take four. benches/bank_mc.sp, the deck of bank_own_sigma, runs an operating point at each step and skips the conductances. Both decks write one line a step to bank_steps.txt, and signoff runs ``python3 -m gotbias.bank_figures`` after each run to print the figures. The gates are plain sources set at each step. Gates that followed a swept node started a cold operating point at step 0 and took twice the iterations at every other step, and a dc sweep from one step to the next took five times those of a cold operating point at 0.75 V and 1.08 V.

The replica search sweeps the gate from 0.26 to 0.5 V in 40 mV steps and then over 8 mV around the first estimate in 2 mV steps, each time interpolating the logarithm of the current. It takes 12 points, where the linear search before it took 25.

``/usr/bin/time signoff sim signoff/fbdac.toml BENCH --corner tt --samples 8``, run twice on a fresh clone of 2ced8c0 on an idle machine, gave 6.2 core-seconds a run for benches/bank.sp (14 runs) and 5.3 for benches/bank_mc.sp (27 runs) at the second attempt, and 7.4 and 5.9 at the first, which also extracted the bank. The bench of d22148f, which measured one swapper pair a run, gave 8.1 (60 runs). With eight runs at once each run is slower than alone. One run of benches/bank_mc.sp on one core, while a CI run used two others, spent about 2.7 s in reading the models and expanding the 304 extracted fingers, 0.6 s in the replica search and 2.8 s in its 16 operating points of about 8 iterations each (ngspice's rusage), and a run of benches/bank.sp spends about 0.04 s more an analysis. These runs stay above the budget of 3 core-seconds a run. A run that took one output voltage would take 8 analyses, but twice the runs and the model reads, and the fault unit_area_quarter_bank, which signoff runs one sample at a time, would take longer.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Conditions
   * - bank_unit_current
     - current of each unit on each output
     - 17 to 23 uA
     - every corner, -40, 27 and 85 C, 1.08 and 1.32 V, vout 0.45 and 0.75 V
   * - bank_rout
     - output resistance of each unit, from the small-signal conductance of its output
     - at least 2 Mohm
     - as bank_unit_current
   * - bank_swapper_drop
     - drop across the swapper that is on, at each step
     - at most 10 mV
     - as bank_unit_current, vout 0.45 V only
   * - bank_spread
     - greatest less least of the eight units over their mean, without mismatch
     - at most 1 %
     - as bank_unit_current
   * - bank_own_sigma
     - sample standard deviation of the eight units over their mean, mean of 40 samples
     - at most 0.45 %
     - tt with mismatch, -40, 27 and 85 C, 1.08 V

bank_own_sigma judges the mismatch of the units among themselves. Each unit's current is divided by the mean of the eight in the same sample, which takes out the replica's own mismatch and whatever else is common to the bank, as the trim will. signoff's statistics need one value a sample, so the figure pools the sample: own_sigma_pct is the square root of the sum of the squared deviations of the eight units from their mean over the four outputs and both output voltages, divided by 8 x 7 degrees of freedom. The row then takes the mean of this figure over the 40 samples (statistic "mean"). A sample standard deviation of eight values reads about 0.965 of the unit's own sigma on average, and 1.032 of the sigma of a unit's deviation from the bank mean, so the row is a little stricter than the pooled deviation. The eight groups hold the same units, so pooling them barely narrows the spread of the figure between samples.

tests/test_bank_bench.py checks the solution against a steps file that the test builds from known unit currents, against one operating point with all eight units on OUTP (the sum of the eight solved currents within 1e-4), and the output resistance of unit 0 against a transfer-function analysis with unit 0 alone on OUTP (within 1 %), on the schematic netlist at tt, 27 C, 1.08 V. It also checks the spread and drop against a bank with one unit 2 % wide and one 2 % narrow, that a swapper wired to the wrong gate or output fails the rows, and the mean of 16 samples against 0.965 times the unit's own sigma that the engine predicts at the same point, within 20 %.

The benches set KLU's pivot threshold (pivrel) to 0.1. In a ``signoff run --only spec`` in the work tree during the change to 5 um fingers (its log was not kept), the operating point at 0.75 V of the rc-extracted bank, with the units on OUTP and OUTN in the bench of that time, failed gmin and source stepping at the default of 0.001 and ran in the transient operating point past signoff's 30-minute limit. On that deck the default solver converged in about a second, and so did KLU with pivrel 0.1, and a whole run agreed with the default solver to 1e-6. tests/test_bank_bench.py keeps comparing KLU with the default solver on the schematic netlist.

The fault unit_area_quarter_bank applies tests/faults/unit_area_quarter.patch, which halves the width and the length of MS in design/fbdac.sizes.toml, rebuilds netlist and layout and must make bank_own_sigma fail. The same patch will serve the fault unit_area_quarter of the top cell's sigma rows, which stays open until the top cell exists.

Results
-------

The figures below were printed by ``signoff run signoff/fbdac.toml`` in ``bash .ci/run`` on a fresh clone of commit 2ced8c0, run with an empty HOME on two cores (``taskset -c 0,1``), with the sizes of the engine. Mismatch is simulated in bank_own_sigma alone, at the typical corner with the kit's mismatch models and signoff's fixed seeds. The layout, the extraction and the sizes are those of d710a54, and the column "before" gives the CI run of d22148f, the last with the bench that measured one swapper pair a run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Before
     - Where
   * - bank_area (stretch)
     - at most 20000 um2
     - 12580.8 um2
     - 12580.8 um2
     - bounding box of the whole cell, ring included
   * - bank_unit_current
     - 17 to 23 uA
     - 19.9245 to 20.0106 uA
     - 19.9244 to 20.0105 uA
     - ss, 85 C, 1.08 and 1.32 V
   * - bank_rout
     - at least 2 Mohm
     - 2.7844 Mohm
     - 2.785 Mohm
     - ss, 85 C, 1.32 V
   * - bank_swapper_drop
     - at most 10 mV
     - 7.089 mV
     - 7.011 mV
     - ss, -40 C, 1.08 V
   * - bank_spread
     - at most 1 %
     - 0.00764 %
     - 0.00754 %
     - ss, -40 C, 1.32 V
   * - bank_own_sigma
     - at most 0.45 %
     - 0.34973 %
     - 0.34975 %
     - tt, -40 C, 1.08 V

.. list-table:: bank_own_sigma at tt and 1.08 V, mean of 40 samples (same runs)
   :header-rows: 1

   * - Temperature
     - Pooled over the four outputs
     - Before, OUTP and OUTN
     - Before, OUTQP and OUTQN
   * - -40 C
     - 0.34973 %
     - 0.34975 %
     - 0.34972 %
   * - 27 C
     - 0.28231 %
     - 0.28233 %
     - 0.28230 %
   * - 85 C
     - 0.23707 %
     - 0.23709 %
     - 0.23706 %

At each corner, temperature and supply, the least and greatest unit currents moved by at most 0.008 %, the least output resistance by at most 0.033 % and the least drop by at most 0.008 %. The greatest output resistance of a condition, about 50 Mohm at 1.08 V, moved by up to 0.95 %, and the greatest drop by up to 7.5 %. Both follow from the second unit on each output. Its current flows through the output's wiring with the first, so the drop from the port to a cascode drain grows where the two units share a wire, and the operating point of the cascode moves by the same fraction of a millivolt. Unit 0 on OUTQN at ss, -40 C and 1.08 V drops 7.004 mV beside unit 4 (7.004 mV before, alone) and 7.089 mV beside unit 1. In the modulator an output carries up to eight units, so the paired figure is the nearer one. The spread changed by at most 2 % of its value of about 0.007 %.

signoff reported the fault unit_area_quarter_bank as caught in the same run. The row reads about 0.965 of the unit's own sigma, so at -40 C the unit carries about 0.362 % of its own, against 0.343 % that the engine predicts for the same point (doc/engine_report.rst), and 0.422 % of the row with the first sizes. The engine sizes MS for its own 0.35 % at -40 C, which settles case 14 of doc/design_review.rst for the bank. The drop of 7.09 mV is the engine's 6.5 mV with the wiring of the layout added.

The 48 source segments carry 1728 um2 of gate. The column of cascodes and swappers leaves the right part of its band empty, which a later floorplan can use for the distribution.
