Sizing engine
=============

gotbias.sizing sizes the unit cell of fbdac_bank and the distribution that biases it, as equations over the lookup of the gm/ID tables (doc/tables.rst) and the mismatch coefficients fitted from the kit's Monte Carlo. ``make size`` runs it as ``python -m gotbias size``. It writes design/fbdac.sizes.toml, which the schematic, the layout and the comparison read, and doc/engine_report.rst, which gives every figure below that is not quoted from another run. Both files are committed and say that they are generated. ``make check-size`` writes the same two files to build/size, and signoff compares them with the committed ones, so a change of the engine or of the tables that moves a size fails the run until ``make size`` is repeated.

Every device is drawn in fingers of exactly 5 um, the finger width of the tables, because the lookup reads a single wider or narrower finger wrongly (gotbias:miss:finger_width in signoff/pending). Widths in the sizes file are totals.

Package
-------

gotbias.sizing is cut as the circuit is.

.. list-table:: Modules of gotbias.sizing
   :header-rows: 1

   * - Module
     - Contents
   * - conditions
     - supplies, output voltages, current spread, the corners of the locked limits, a case and a batch of cases
   * - devices
     - devices and their operating points over the lookup, the design, and the root finders
   * - unit
     - the unit cell's operating point and the sizing of MS, MC and the swapper
   * - distribution
     - the pmos mirror, the VBC branch, the master with its drain loop, the whole chain at a case, and the sizing of the VBC branch and the cascode bias diode
   * - reference
     - the trimmed reference at every case over the lookup, its sizing (R1, R2, trim, cascode bias), and the ideal 10 uA that the distribution is sized against
   * - resistors
     - the rppd of the kit's r3_cmc model: sheet resistance per corner, heads and temperature coefficients
   * - study
     - the corner study of the reference with ``gotbias study``, beside ngspice runs of the drawn netlists (doc/reference_study.rst)
   * - matching
     - the mismatch coefficients and Pelgrom's law
   * - checks
     - the checks over every case and the pick of the worst case of each
   * - predictions
     - the matching budget, the fault predictions, the supply current and the headroom study
   * - sizes_file, report
     - design/fbdac.sizes.toml and doc/engine_report.rst
   * - engine, workers
     - the sizing steps in order with ``gotbias size``, and the pool of workers

Every device function takes a batch of cases and works on arrays, one element a case: the corner and temperature of each element pick its table, and its supply, output voltage and current scale are arrays too. The lookup (gotbias.lookup.values) interpolates many points in one call, and the tables are read from the binary copies that ``make tables`` writes beside the CSV files (doc/tables.rst).

Roots are found for every case of a batch at once, by Chandrupatla's bracketing method to 0.1 uV, the tolerance that the first engine gave brentq. Where a solve repeats at a nearby point, as in the fixed-point passes of the chain or the diode of the VBC branch at each trial node, it takes Newton steps from the last solution, with the slope from the gm, gds and gmb of the same lookup. A step that would leave the bracket goes halfway to its edge, and a case that meets a zero slope or does not settle in 30 steps is bracketed instead. Each case keeps its own bracket, its own steps and its own count of passes, so a chain gives the same figures for a case alone, in any batch and on any number of workers (tests/test_sizing.py). The workers split a batch of 80 cases or more, and each takes a share of 40 cases or more, because a smaller share costs a worker nearly as much as the whole batch costs one process.

The searches of the VBC branch and of the cascode bias diode run in one process, and each step of a search starts its solves from the step before. A step's figures therefore depend on the steps before it at the level of the root tolerance, which is far below the printed figures and the grid of 10 nm to which the lengths are rounded.

Speed
-----

``make bench-size`` times the engine against the engine of d710a54, which it takes from git, and is not part of ``make test``. It was run on the code of commit 5335227, pinned to one core of the eight-core machine while a CI run held two others:

.. list-table:: make bench-size on the code of 5335227
   :header-rows: 1

   * - Figure
     - d710a54
     - 5335227
     - Gain
   * - ten table files read, every column (s)
     - 30.0
     - 2.67
     - 11.3
   * - interpolations a second, two columns (one point a call against batches of 120)
     - 2288
     - 64,250
     - 28.1
   * - whole sizing run on one worker, wall (s)
     - 907
     - 15.8
     - 57.5
   * - whole sizing run on one worker, core-seconds
     - 905
     - 15.5
     - 58.4

Both engines wrote the same sizes file and report, apart from the line that names the generator. Three runs of ``gotbias size --workers 1`` on the code of 944f046, which holds the same engine, took 13.7 to 14.0 core-seconds (user and system time of /usr/bin/time) on one core of the same machine. Repeated runs of the engine of 47ad1b8, before the searches started each step from the last, took 14.8 to 21.1 core-seconds on this machine at different times of the day, so a single figure moves by about a third with the load of the machine, and the limit of 20 core-seconds leaves little margin for a loaded machine. On the fresh clone of the two-core CI run of 944f046, with the machine otherwise idle, two runs took 13.1 and 14.4 core-seconds on one worker (11.5 and 12.6 s wall) and 16.2 and 14.2 core-seconds on eight (11.7 and 10.2 s wall), and all four wrote identical files. Eight workers gain little, because only the batches of 80 cases or more are split, which are the checks over every case. The engine check of CI (``make check-size``) took 13 s in the two-core CI run of 944f046 and 15 s in the eight-core CI run of 47ad1b8, against 411 s and 177 s before. The mismatch network, which the budget, the fault prediction and the report evaluate, left one run of ``gotbias size --workers 1`` on the code of 6d2382e at 16.4 core-seconds, taken while two CI runs held the other seven cores, and the engine check at 17 s and 15 s in its CI runs on two and six cores.

Circuit
-------

The ideal 10 uA reference current enters a cascoded pmos mirror of 2.5 uA fingers. Four fingers take the reference, eight feed the master, and the VBC branch and the tail of the drain loop take their own fingers. The mirror is wide-swing: the gate line VBP sits on the drain of the reference branch's cascode, and the cascode gate line VBPC comes from a pmos diode fed by one source finger on VBN.

.. list-table:: Nets of the distribution
   :header-rows: 1

   * - Net
     - Set by
   * - VBP
     - drain of the reference branch's pmos cascode, where the reference current is drawn
   * - VBPC
     - pmos diode carrying the current of one source finger whose gate is VBN
   * - VBN
     - output of the drain loop, the gate line of every unit source and of the master
   * - VBC
     - diode of one 5 um finger on a source finger in triode whose gate is also VBC
   * - master drain
     - held at 0.6 V by the drain loop

The master is a copy of one unit (MS and MC of the same sizes) that carries the eight-finger mirror output. Its drain is one input of the drain loop, an nmos-input amplifier with pmos loads and a mirrored output, whose other input is 0.6 V and whose output is VBN. A rising master drain turns VBN up, which is negative feedback through the master. The output stage drives VBN from a pmos mirror and an nmos mirror, so the loop's output can sit at VBN, 0.3 to 0.4 V, where an input device of a plain five-transistor amplifier would leave saturation. The other input, vmid, is one mirror finger into an rppd drawn for 0.6 V at typ and 27 C, so it follows the rppd sheet and reads about 0.53 V at bcs and 0.67 V at wcs. Each pair device has a 50 kohm rppd in its source. The engine solves the tail node with the source resistors, the tail at the bcs sheet, where vmid and the tail node are lowest, and the pair at the wcs sheet, where the pair's drain-source voltage is least.

The Miller capacitor from the master drain to VBN is two pmos capacitors of 20/20 um in four fingers in series (CM1 and CM2). CM1 has its gate on the master drain and CM2 on VBN, and their channels and well form one node that a 200 kohm rppd (RM) holds at VDD. A single MOS capacitor between the master drain and VBN would not invert, because the two sit only 0.13 to 0.25 V apart (doc/design_review.rst, cases 15 and 18), while CM1 and CM2 see 0.41 to 1.0 V of gate drive. Below a few hundred kHz RM shunts the common node, so the loop's phase falls there before the pair takes over, to -164.3 degrees at ss_rbcs, -40 C and 1.08 V in the loop-gain runs of case 15. The gate current of CM1 flows into the master drain and adds to the master's current. A dc run of CM1 alone at ff and 1.32 V with its gate at 0.54 V, made outside the make targets, gave 10 nA at -40 C and 20 nA at 85 C, about 0.1 % of the master's 20 uA. The engine holds no figure of the loop's dynamics.

The VBC branch is a self-biased cascode. Its diode is stacked on a finger of the unit source whose gate is VBC, so the finger works in triode and the drop across it rises with temperature as the saturation voltage of MS does. The window of VBC that keeps both MS and MC in saturation is wide at -40 C and narrow at 85 C, so the branch is made to follow the hot end. The engine chooses the branch current (three or four mirror fingers) and the diode's length for the largest least saturation margin over every corner and temperature. In probes that were not kept, a single diode of one finger did not reach the window at any length up to 10 um, and a diode on a source finger whose gate is VBN left MS below saturation at ss and 85 C.

Sizing steps
------------

1. MS. For each even segment count of one finger, the engine finds the length at which the unit's own sigma over mean at tt and -40 C is 0.35 %, the unit's share of the matching budget. Sigma follows Pelgrom's law with the fitted coefficients at the gm/ID that the lookup gives the device at 20 uA. The count whose gm/ID at tt and 27 C lies nearest 11, inside 10 to 12, is kept. Sizing at the coldest temperature answers case 14 of doc/design_review.rst, where the first sizes read 0.422 % at -40 C.
2. Swapper. The fewest 5 um fingers at the minimum length whose drop at 20 uA, VDD 1.08 V and vout 0.45 V stays at 7 mV or less at every corner and temperature. The bank's own row allows 10 mV, and the rest is kept for wiring.
3. MC. For each length from 0.5 um up, the finger count whose gm/ID at tt and 27 C is nearest 19. The VBC branch and the cascode bias diode are sized for that MC, and the shortest length that passes every check is kept.
4. Mirror and loop devices. Each is one 5 um finger whose length gives its gm/ID target at its current (pmos mirror 11, pmos cascode 18, loop input pair 18, loop loads 12, loop nmos mirror 15, tail 12).

Checks
------

Every check is evaluated at each of the 15 corners of signoff/fbdac.limits.toml, at -40, 27 and 85 C, at VDD 1.08 and 1.32 V, at vout 0.45 and 0.75 V, and with the reference current at nominal and 12 % above it, the spread that the trim leaves. The rppd corner moves no device of the unit or of the distribution, so the three rppd corners of one MOS corner give the same figures. The engine stops with an error, and writes nothing, when a check fails.

.. list-table:: Checks of the engine
   :header-rows: 1

   * - Check
     - Bound
   * - VDS - VDSAT of MS and MC of the unit and of the master, of every pmos mirror and cascode device, and of every saturated device of the drain loop
     - at least 10 mV
   * - output resistance of the unit, MS, MC and the swapper that is on, from the small-signal parameters of the lookup
     - at least 2.5 Mohm (1.25 times the 2 Mohm row)
   * - drop across the swapper that is on, at vout 0.45 V and the nominal current
     - at most 7 mV

VDSAT is the vdss of the PSP model, a soft measure. Even with VBC set ideally for equal margins, MS and MC keep only 33 to 37 mV of margin each at 85 C, VDD 1.08 V, vout 0.45 V and the current 12 % high, because the saturation voltage of MS rises to about 0.22 V there (doc/engine_report.rst, section Checks). The margin bound is therefore 10 mV, and the output resistance, which the comparison below checks against ngspice, is the figure that tells whether the margin is enough.

Matching budget
---------------

The budget follows the architecture (*fbdac and gotbias*, section Budgets). Every device of the unit and of the distribution adds its threshold and current-factor deviations, weighted by the sensitivity of the unit current to each. The sensitivities come from a small-signal network of the whole chain at the engine's operating point (gotbias.sizing.matching). Each device is a transconductance, an output conductance and a body transconductance between its nodes, from the same lookup as the operating point, with its own error as a current from drain to source beside it. The supply, ground, the 0.6 V loop input and the output voltage are held. The network is solved once by its adjoint for the change of the unit current per unit of each error current, which is then scaled by gm for a threshold deviation and by the drain current for a current-factor deviation.

Each device takes the fitted coefficients by its gate area (doc/tables.rst, section Mismatch). The threshold also takes the roll-off term, the slope of the threshold with drawn length times the fitted sigma of the length, which matters only near the minimum length.

.. list-table:: Parts of the unit's sigma
   :header-rows: 1

   * - Part
     - Devices
   * - own
     - every source segment of the unit, its cascode and the swapper that is on
   * - shared
     - the reference and output branches of the pmos mirror with their cascodes, the cascode bias diode and its sink, every segment of the master source, the master cascode, the VBC branch and every device of the drain loop

The source is the whole of the own part while it is saturated. With the cascode at the minimum length the source is in triode and the cascode's threshold sets most of the own part. A model of the source alone put the own part there at 0.21 to 0.60 of ngspice's. The shared part is fed by an ideal reference, so the reference's own mismatch is not in it yet. The unit's own part enters the total with a factor 7/8, because the trim removes the mean of the eight units. The trim cancels the shared error at 27 C. At another temperature it leaves the change of each device's sensitivity from 27 C, times that device's deviation. The trim quantisation is a step of 46 % over 127 codes divided by sqrt(12).

The source of the unit is still sized by Pelgrom's law of the source alone (matching.source_sigma), because the cascode and the swapper are sized after it. The budget then checks the unit with every device in its path.

Fault predictions
-----------------

The engine predicts the figure of two simulated faults beside the nominal one and flags a prediction within 20 % of its limit, because signoff may then miss the fault. No size is changed to catch a fault.

* cascode_l_min sets the length of MC to 0.13 um at the same width, with every other size held. The figure is the least output resistance over the cases at the nominal current.
* unit_area_quarter halves the width and the length of MS. The figure is the greatest unit sigma over mean after trim over -40, 27 and 85 C.

Comparison with ngspice
-----------------------

``make compare`` runs gotbias.compare on two designs: the sizes file as it stands (nominal), and the same sizes with the cascode of every unit at 0.13 um (cascode_l_min, the sizes of the fault of that name). The comparison holds no device of the design. It copies xschem/ into build/compare/netlists, writes the sizes of the file it compares into the copy, and netlists fbdac_ref, fbdac_dist and fbdac_unit with xschem, as ``make netlist`` does. A second copy gives the unit with the cascode at the engine's minimum length, renamed fbdac_unit_cascode_l_min. Its decks add the testbench only: the supply, the trim bits, the held output lines, the models and the trim search.

A corner deck holds the reference, the distribution, the search unit at 0.6 V and one unit of each design at each of 0.45 and 0.75 V, each on its own ammeter. The trim bits are voltage-controlled sources from VDD, so a bit that is set follows the supply as a register output does. At each of the 15 corners (five MOS corners, each with the rppd at typ, bcs and wcs) the deck runs:

1. the nominal code of the sizes file at -40, 27 and 85 C and at 1.08 and 1.32 V, for the untrimmed unit currents;
2. the search of gotbias/reference_bench.py at 27 C, 1.2 V and vout 0.6 V, which keeps a bit from the highest down while the unit current stays under 20 uA and then takes the nearer of that code and the next one up;
3. the code found at -40, 27 and 85 C and at 1.08, 1.2 and 1.32 V, for the trimmed unit currents, the drain loop's input vmid, the current from VDD, and, at 1.2 V, VBC, VBP, VBPC, the source-drain voltage of the pmos mirror device under the cascode of the outputs to the master, the VBC branch and the loop tail, and the output resistance from the small-signal conductance at 1 Hz.

The line figure is the change of the trimmed unit current from 1.08 to 1.32 V per volt and per unit current at 1.08 V, at the three tt corners. The current from VDD is that of the reference, the distribution and its vmid branch, since the units draw from their held lines.

The engine gives the same figures with the reference in place. It solves the reference at each corner, temperature, supply and code, and the unit current at six multiples of the reference current, between which it interpolates. It finds its own code with the bench's search on its own unit current, reading the current at every sixteenth code and then at every code of the interval where it crosses 20 uA, which gives the bench's code wherever the current rises with the code. Its vmid is one mirror finger's current at the reference current into the vmid rppd at the corner's sheet and temperature.

At 27 C and 1.2 V the mismatch decks hold 100 copies of the distribution at tt, ss and ff, in four runs of 25 copies with seeds 41 to 44, each copy driving four units of each design. One reference, at the code that the corner deck found, feeds every copy of a run through a current-controlled source, so its own mismatch moves every copy of the run alike. The own sigma is the pooled spread of the units within the copies. The shared sigma is the spread of the copies' means about the mean of their run, less the own variance over four, so the reference's mismatch is left out of it. A sweep of the held line from 0.45 to 0.75 V gives both outputs from one operating point and its neighbour, and the currents are written to a binary raw file.

.. list-table:: Tolerances of the comparison, engine against ngspice
   :header-rows: 1

   * - Figure
     - Tolerance
   * - unit current, untrimmed and with the code held
     - 10 % of the ngspice figure and 2 percentage points of 20 uA
   * - trim code
     - one step
   * - vmid, VBC, VBP, VBPC, source-drain voltage of the three pmos outputs under their cascodes
     - 5 %
   * - current from VDD at 1.32 V
     - 10 %
   * - output resistance, own and shared sigma over mean, line figure
     - 25 %

The code, vmid, the current from VDD and the bias lines do not depend on the unit, so they are compared once. Every other figure is compared for both designs.

In the comparison of the tree of commit 0f62d41, run by ``make compare`` on eight cores and by ``python -m gotbias compare --workers 2`` held to two cores (``taskset -c 0,1``, 132 s wall, 243 core-seconds), which wrote identical reports, all 1380 figures agreed. Every corner's code was the same in ngspice and in the engine. The unit currents differ by 0.7 percentage points at most, the untrimmed current at ff_rwcs, 85 C, 1.08 V and vout 0.75 V (15.87 uA in the engine, 16.01 uA in ngspice).

.. list-table:: Engine over ngspice, least and greatest ratio over the compared points, and the worst point
   :header-rows: 1

   * - Figure
     - nominal
     - cascode_l_min
     - worst point (engine and ngspice)
   * - untrimmed unit current
     - 0.992 to 1.001
     - 0.991 to 1.002
     - cascode_l_min, ff_rwcs, 85 C, 1.08 V, vout 0.75 V: 15.30 and 15.43 uA
   * - trimmed unit current
     - 0.994 to 1.002
     - 0.994 to 1.002
     - cascode_l_min, ff_rbcs, 85 C, 1.08 V, vout 0.45 V: 18.84 and 18.96 uA
   * - trim code
     - 1.000
     -
     - the same code at all 15 corners (70 at tt)
   * - vmid
     - 0.994 to 1.001
     -
     - ff, 85 C, 1.32 V: 0.5966 and 0.5999 V
   * - current from VDD at 1.32 V
     - 0.985 to 0.996
     -
     - ff_rwcs, 85 C: 59.52 and 60.42 uA
   * - line figure
     - 0.945 to 1.214
     - 0.940 to 1.127
     - nominal, tt_rbcs, -40 C, vout 0.45 V: 0.589 and 0.485 %/V
   * - output resistance at 1.32 V
     - 0.993 to 1.030
     - 0.991 to 1.007
     - nominal, ff_rbcs, 85 C, vout 0.45 V: 3.60 and 3.50 Mohm
   * - own sigma over mean
     - 0.950 to 0.952
     - 0.970 to 1.016
     - nominal, ss, vout 0.45 V: 0.274 and 0.288 %
   * - shared sigma over mean
     - 0.951 to 0.952
     - 1.015 to 1.165
     - cascode_l_min, ss, vout 0.45 V: 0.625 and 0.536 %
   * - VBC, VBP, VBPC at 1.32 V
     - 0.998 to 1.006
     -
     - VBPC at ff_rbcs, 85 C: 0.6980 and 0.6941 V
   * - source-drain voltage under the cascode of the outputs to the master, the VBC branch and the loop tail at 1.32 V
     - 0.986 to 1.003
     -
     - master output at ff_rbcs, 85 C: 0.2517 and 0.2552 V

With the cascode at 0.13 um the trimmed unit current falls to 13.49 uA at ss_rwcs, -40 C, 1.08 V and vout 0.45 V in ngspice, and the engine follows it within 0.6 %. The engine's shared sigma of the cascode_l_min units now lies 2 to 17 % above ngspice, where it lay 12 to 19 % below it in the comparison before this change, which fed its own netlist of the distribution from an ideal 10 uA. The netlists, the drain loop and the split by run all changed at once, and the move was not traced to one of them.

The command writes both values and their ratio for every point to build/compare/report.md, headed by the worst point of each figure, prints that head, and ends with "engine and ngspice disagree" and a non-zero status when a figure is out of tolerance or the engine gives none. The work is done in stages, cheapest first, and the command stops after the first stage that fails. The report then lists the stages that were not run.

.. list-table:: Stages of the comparison, in the order they run
   :header-rows: 1

   * - Stage
     - ngspice runs
     - Figures
   * - tt
     - the corner deck of tt
     - every figure but the sigmas at tt
   * - the other corners
     - the other 14 corner decks
     - the same at every other corner
   * - copies at tt, ss and ff
     - the four mismatch decks of one corner, a stage for each corner
     - own and shared sigma at that corner

Every deck starts from the engine's node voltages at 27 C and 1.2 V with the nominal code, so the engine solves the stage's corners there before its decks run, and a design that it cannot solve fails without ngspice. The engine works out the rest of the stage's figures while the decks run. An operating point at -40 C, or at 1.08 V, starts far from these voltages and takes ngspice's gmin stepping, which is most of a corner deck's time. A mismatch deck spends most of its time expanding its 2200 MOS instances.

``make compare`` writes the file build/compare/passed only when the comparison passes. Every input of the comparison is a prerequisite of that file: the sources under gotbias/ and gotbias/sizing/, design/fbdac.sizes.toml, signoff/fbdac.limits.toml, the schematics and symbols under xschem/ with its xschemrc, the xschem and ngspice executables, the binary tables, build/tables/mismatch.csv, the kit's .spiceinit, MOS and rppd models and OSDI files, and, where make runs its own build/venv, the stamp that the venv's installation leaves. The comparison is therefore run again only when one of them is newer than the last pass.

The fault nmos_table_swap points the engine's nmos table at the pmos one, and signoff checks that ``make compare`` then fails. signoff copies the tree with its build and keeps the file times, so the clean copy finds build/compare/passed up to date. In the patched copy gotbias/sizing/devices.py is newer, and the comparison runs again. The engine then meets a drain-source voltage outside the tables while it solves tt at 27 C for the start of the first deck, so the command fails in about 4 s before any deck runs.

``make compare-mutations`` runs the comparison on patched copies of the tree, one for each deliberate test bug in tests/cases/compare_*.patch, and writes build/mutations/summary.md. It is not part of ``make test``, because each comparison that passes takes minutes. A mutation that the comparison does not catch is listed in signoff/pending as a gotbias:miss row. In the run on the tree of commit 0f62d41, held to six cores (446 s):

.. list-table:: Deliberate test bugs of the comparison
   :header-rows: 1

   * - Patch
     - Bug
     - Result
   * - compare_rppd_sheet_swapped
     - the engine's rppd at bcs takes the wcs sheet and the reverse
     - caught in the second stage at 310 of 1356 figures, among them the code at ss_rbcs (75 against 9), vmid and the untrimmed current
   * - compare_ctat_share_tenth
     - the CTAT copy of the reference a tenth high
     - caught at tt, the first stage, at 26 of 100 figures, among them the code (55 against 70) and the untrimmed current
   * - compare_trim_bits_reversed
     - the bits of a trim code read from the other end
     - caught at tt before any deck, because the engine's unit current no longer rises with the code and its search gives no code
   * - compare_pmos_abeta_half
     - pmos Abeta halved
     - not caught, the worst shared sigma ratio moves from 1.165 to 1.149
   * - compare_pmos_avt_triple
     - pmos Avt tripled
     - caught by the shared sigma at tt (2.9 times ngspice)
   * - compare_pmos_gm_double_op
     - pmos gm doubled in the operating point
     - caught by the shared sigma at tt (2.0 times ngspice)
   * - compare_pmos_gm_double_table
     - pmos gm doubled at the table read
     - caught by the shared sigma at tt (2.0 times ngspice)
   * - compare_pmos_body_effect_dropped
     - every pmos query at VSB 0
     - caught at tt by the three source-drain voltages under the cascodes, engine over ngspice 1.180, and by no other figure
   * - compare_pmos_gmb_x1_5
     - pmos gmb times 1.5
     - not caught, the worst shared sigma ratio moves from 1.165 to 1.166 and no other worst point moves
   * - compare_nmos_gmb_x0_67
     - nmos gmb times 0.67
     - not caught, the worst rout ratio moves from 1.030 to 0.958 and the worst shared sigma ratio from 1.165 to 1.174

The body transconductance gmb enters only the slopes of the engine's Newton steps and its small-signal figures, never a solved voltage, so a wrong gmb shows only in the output resistance and the sigmas, whose tolerances are 25 %.

Not covered
-----------

* The drain loop's stability as a figure. The kicked transients and the loop-break ac runs that checked the Miller capacitor (doc/design_review.rst, case 15) were run outside the make targets and are not kept. The study's start-up transients, with each corner's code held, show the swing of the unit current from 10 to 12 us, which does not tell a slow settling from a ringing loop (doc/reference_study.rst), and no loop-gain bench is committed (gotbias:miss:drain_loop_stability_bench).
* The reference's mismatch and the trim in the copies of the distribution. The copies of a run share one reference at the code of its corner, whose mismatch is taken out of the shared sigma, and no copy is trimmed on its own.
* The length term of the current factor (doc/tables.rst, section Length term).
* Temperatures other than -40, 27 and 85 C, which the tables do not hold.
