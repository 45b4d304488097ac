Design review
=============

The design under review is fbdac as the architecture (*fbdac and gotbias*) sets it out. Eight NMOS unit cells of 20 uA, each a source, a cascode and a swapper pair, are biased from a trimmed sum of a PTAT and a CTAT current through cascoded mirrors and a master whose drain is held at 0.6 V.

The architecture was worked against the specification (*gotbias: gm/ID sizing for the feedback-DAC bias of a CT quadrature delta-sigma modulator, SG13G2 1.2 V*) before any design work, for ordinary operation, for limits, errors and mode changes, and for budgets. Every finding below is fixed in the architecture. The figures in this document come from small ngspice runs on the kit's models and from hand arithmetic made for the review. No command of this project made them, and none reruns them. The last column names what covers each finding now and, for every part not built yet, the open item of signoff/pending that holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1. Untrimmed reference spread
     - The PMOS source-gate voltage of the kit moves only 0.18 to 0.75 mV/K (10/2 um at 10 uA reads 0.563 V at tt, 0.611 V at ss and 0.512 V at ff). Cancelling the +3162 ppm/K of the PTAT branch therefore takes a CTAT share of 70 to 91 %, not one half. With a share of 0.75 the untrimmed sum is 19 % high at ss_rbcs and 27 C, and the 45 corner and temperature points span 0.82 (ff_rwcs, 85 C) to 1.20 (ss_rbcs, -40 C) of nominal, outside the 17 to 23 uA row. The PTAT term is not corner-free either, because a beta multiplier with PMOS 20/2 um, NMOS 200/2 and 800/2 um and 6.3 kohm gave 72, 77 and 86 mV at ss, tt and ff (85 C).
     - serious
     - The reference carries a 7-bit trim. Every bench searches the code at 27 C, 1.2 V and vout 0.6 V and holds it for the row (the architecture, sections Specification and Reference).
     - Not built yet. The engine's corner study of the reference and the unit_current row of the top cell will cover it. Open items: gotbias:engine:reference and fbdac:spec:unit_current.
   * - 2. Quarter-area fault seldom caught
     - With the margin placed on the unit (0.25 % divided by 1.25 to 1.5) and the shared terms at 0.21 %, the design read 0.29 to 0.31 % and the design with the unit area quartered 0.41 to 0.46 %. Judged against 0.5 % from 40 samples, the fault was caught in only 2 to 22 % of seed sets.
     - serious
     - The margin is placed on the total. The unit carries about 0.35 % of its own, which is also the area optimum because it is drawn eight times, and the shared part about 0.14 %. The design then reads 0.36 % and the quartered one about 0.67 %, caught in about 97 % of seed sets (the architecture, section Budgets).
     - The engine sizes MS for 0.35 % of its own at -40 C and predicts a greatest total of 0.355 % after trim, and 0.710 % with the source area quartered (doc/engine_report.rst). The fault unit_area_quarter_bank makes the bank's own row bank_own_sigma fail in signoff. The fault on the top cell's sigma rows is not built yet. Open item: gotbias:fault:unit_area_quarter.
   * - 3. Trim quantisation in the sigma rows
     - A trimmed Monte Carlo sample keeps a uniform error of up to one step, which appears as step/sqrt(12) in the absolute sigma rows. A 4-bit trim over ±20 % (2.7 % steps) gives 0.78 % from this alone, above the 0.5 % limit.
     - serious
     - The trim step is at most 0.5 %. Seven bits over about ±23 % give 0.35 % steps and 0.10 % of sigma.
     - The engine's budget carries the quantisation of a 0.362 % step, 0.105 % (doc/engine_report.rst). The trim itself and the sigma rows of the top cell are not built yet. Open items: gotbias:engine:reference and fbdac:spec:unit0_sigma.
   * - 4. Start-up figure blind to the CTAT branch
     - The first figure read the voltage across the resistor of the beta multiplier, which carries only 9 to 30 % of the reference current once the CTAT share is right. A CTAT loop resting at zero left the unit at a fifth of its current while the figure read 100 %. A start-up branch that never turned off raised the PTAT part by 20 % and moved the unit by 5 %, and still passed the 17 to 23 uA and 150 uA rows.
     - serious
     - The startup figure is the current of unit 0 into OUTP as a share of its forced-on value. Each loop has its own start-up. Rows of the project's own, at every corner, require the settled unit current to equal the forced-on value within 1 % and the start-up branches to be off after start.
     - Not built yet. The startup row, the settling and start-up-off rows and the start-up fault come with the reference. Open items: fbdac:spec:startup, gotbias:fault:startup_min_width and gotbias:layout:fbdac_ref.
   * - 5. cascode_l_min meets the rout row by 2 to 3 %
     - A unit with MS 40/7.5 um, MC 20/1 um and a 10/0.13 um swapper gave at least 4 Mohm at every corner. With MC cut to 0.13 um it still gave 2.04 Mohm at ff and 85 C, 2.05 Mohm at fs and 2.06 Mohm at tt, so whether the fault is caught depends on sizes chosen for other reasons.
     - serious
     - The engine predicts the rout of the patched unit beside the nominal one and flags a margin under 20 %. VBC and the other sizes are never detuned to catch the fault, and a fault that is not caught stands as a listed miss.
     - The engine predicts a least rout of 0.172 Mohm with MC at 0.13 um, against 2.600 Mohm nominal, so the prediction is not flagged (doc/engine_report.rst). The simulated fault on the top cell's row is not built yet. Open item: gotbias:fault:cascode_l_min.
   * - 6. CI time on 2 cores
     - The first version of the architecture allowed 25 minutes for 810 runs on 8 cores, which is 14.8 core-seconds a run. The three simulated faults add 305 runs, so 1115 runs take 138 minutes on 2 cores against 60, and the 500-sample yield row alone takes 62. Tables at 10 mV steps, 20 lengths and 7 VSB values came to 74 M points, about 62 CPU-minutes and 15 GB of CSV.
     - serious
     - A bench run costs at most 4 core-seconds, with one model load and every condition stepped inside it. The yield deck covers its four supply and output points in one load, transients are bounded, the tables use 20 to 25 mV steps and about ten lengths, and CI prints the time of each stage.
     - ``bash .ci/run`` prints the wall time, the core-seconds and a two-core projection of every stage. On a fresh clone of 2ced8c0 held to two cores it ended in 1655 s, with tables 208 s, mismatch fit 53 s, comparison 79 s, pytest 88 s and signoff 1166 s (spec 515 s and faults 649 s, which overlap). A run of the bank benches covers all four outputs at 0.45 and 0.75 V and cost 6.2 (benches/bank.sp) and 5.3 core-seconds (benches/bank_mc.sp) in ``signoff sim`` at tt with 8 samples, against 8.1 for a run of one swapper pair before, so the budget of 3 core-seconds a run is not met (doc/fbdac_bank.rst). The 500-sample yield run is not built yet. Open item: gotbias:stretch:yield.
   * - 7. Master cascode in triode at ff and 85 C
     - A diode-connected master (MS 40/8 um at 20 uA) leaves its drain at VBN, which measured 0.331, 0.283 and 0.237 V at ss and -40 C, tt and 27 C, and ff and 85 C. At ff, 85 C and VBC 0.45 V the master's cascode had 45 mV across it. Over the whole VBC sweep the unit ran 2.0 to 4.6 % above the master, because MS shows a gds/ID near 0.23 /V even at L = 8 um.
     - moderate
     - A small loop drives VBN so that the master's drain is held at 0.6 V. The engine checks saturation of the master's MS and MC at every corner (the architecture, section Distribution).
     - The engine holds the master's drain at 0.6 V through an amplifier that drives VBN and checks the master's MS and MC at every corner, temperature, supply and output voltage, with least margins of 16 and 158 mV (doc/engine_report.rst). ``make compare`` confirms the unit current against ngspice at tt, ss and ff (doc/sizing.rst). The bank bench still uses an ideal bias. Open item: gotbias:layout:fbdac_dist.
   * - 8. No line budget for the reference
     - A beta multiplier without cascodes gave 59.3 mV across its resistor at 1.08 V and 62.6 mV at 1.32 V (tt, 27 C). This is 22.6 %/V against the 3 %/V row, and no distribution mirror removes it.
     - moderate
     - The core and the CTAT branch are cascoded or forced by an amplifier, and the reference takes at most 1.5 %/V. Its stack is checked at ss, -40 C and 1.08 V, where it needs about 0.97 V and leaves 0.11 V.
     - Not built yet. Open items: fbdac:spec:line_sensitivity and gotbias:engine:reference.
   * - 9. Swapper drop four times the allowance
     - A 4/0.13 um swapper at ss and -40 C, with its gate at 1.08 V, vout at 0.45 V and 20 uA, dropped 42 mV instead of the 10 mV assumed, which left 0.408 V for MS and MC.
     - moderate
     - The swapper is near 17/0.13 um, and the engine's saturation check uses the drop that it predicts.
     - The engine sizes the swapper at 30/0.13 um in six fingers for a predicted drop of 6.5 mV at ss, -40 C and 1.08 V (doc/engine_report.rst), and uses the drop that it predicts in the saturation check. The bank bench benches/bank.sp measures it through the row bank_swapper_drop of signoff/fbdac.toml at every corner, which gates CI.
   * - 10. DWA skip fault hidden at 0.25 % mismatch
     - A third-order model with a nine-level quantizer, a -6 dBFS tone and 2^16 samples lost 1.6 dB to the skipping pointer at OSR 16 and 0.25 % unit sigma, against 9.2 dB at 1 %.
     - moderate
     - The fault is judged with the Monte Carlo deviations scaled to 1 % and fails on a drop of more than 3 dB against the unpatched run. The result at 0.25 % is reported beside it.
     - Not built yet. Open items: gotbias:dsm:wcdma and gotbias:fault:dwa_pointer_skip.

Second review
-------------

A second reading of the architecture and the specification raised three more cases, none of them simulated at the time.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11. Unit cells not shared between I and Q
     - The complex DAC of the modulator exchanges unit k of the I bank with unit k of the Q bank whenever their data agree, so a unit must be able to feed the other path's integrator. A unit with only MP and MN reaches OUTP and OUTN of its own bank alone, every row passes, and the behavioural model would report an SNR that the drawn bank cannot give.
     - serious
     - Every unit has a second swapper pair MQP and MQN to OUTQP and OUTQN, gated by DQk and DQBk, in the schematic and the layout. OUTP and OUTN stay the outputs of the locked rows.
     - Each run of the bank benches puts every unit on each of OUTP, OUTN, OUTQP and OUTQN twice, with every unit on at every step, and the rows bank_unit_current, bank_rout, bank_swapper_drop, bank_spread and bank_own_sigma judge every unit on every output (doc/fbdac_bank.rst). LVS matches the six devices of every unit, and tests/test_bank_bench.py checks that a swapper wired to the wrong gate or output fails the rows.
   * - 12. Sigma measured only at the trim temperature
     - The sigma rows run at 27 C, where the trim also runs, so the shared mismatch of the mirrors and the reference cancels there. At -40 C the gm/ID of the unit source rises by about a fifth and part of that shared error returns, which can take a design at 0.36 % at 27 C to near 0.57 % with no row showing it.
     - serious
     - The locked sigma rows unit0_sigma to unit7_sigma run at -40, 27 and 85 C with the code found at 27 C held at the row's temperature, and the architecture's budget keeps the shared part that the trim cancels at 27 C near 0.10 % at -40 and 85 C too (the architecture, section Budgets).
     - The rows unit0_sigma to unit7_sigma of signoff/fbdac.limits.toml, open until the top cell exists (fbdac:spec:unit0_sigma to fbdac:spec:unit7_sigma). The engine reports the shared part of every device of the distribution at the three temperatures, 0.097 % at -40 C and 0.065 % at 85 C after trim (doc/engine_report.rst), and ``make compare`` holds its untrimmed shared part to ngspice on copies of the distribution (doc/sizing.rst). The reference's share is open in gotbias:engine:reference.
   * - 13. Nothing sources the 80 uA that the bank sinks from each output
     - At mid-code four units are steered to each side, so the bank sinks 80 uA from each output. An integrator input cannot supply a direct current through its capacitor, so with 5 pF both outputs would slew at 16 V/us out of the 0.45 to 0.75 V range. The benches hold the outputs with ideal sources, which supply the current, so every row passes.
     - moderate
     - The port table of doc/fbdac_bank.rst states that whatever holds an output must source four unit currents (80 uA) into it on average, tracking the trimmed unit current. The bank itself only sinks current.
     - The statement in doc/fbdac_bank.rst. No bench of this project drives the outputs with a real integrator yet.

Third review
------------

The mismatch row of the bank over temperature raised one more case, this one from a signoff run.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14. Unit's own sigma at -40 C
     - The budget gives the unit about 0.35 % of its own at every temperature, and MS was sized for that at 27 C. On the rc-extracted bank the row bank_own_sigma read 0.340 % at 27 C, 0.422 % at -40 C and 0.285 % at 85 C (40 samples, tt, 1.08 V, signoff run in `bash .ci/run` on a fresh clone of commit ceb239a), because the gm/ID of MS rises at cold and the threshold term of its mismatch with it. The figure reads about 0.965 of the unit's own sigma, so the unit carries about 0.437 % of its own at -40 C, or 0.41 % about the bank mean that the trim sets. With the shared part and the trim quantisation at 0.10 % each, a sigma row at -40 C expects about 0.43 %, and a 40-sample estimate of that exceeds 0.5 % with a chance near 8 % for each unit, so one of the eight units fails at -40 C in roughly half of the seed sets.
     - serious
     - The engine sizes MS for its own 0.35 % at -40 C (30/7.2 um in six segments, 216 um2, doc/engine_report.rst).
     - The row bank_own_sigma of signoff/fbdac.toml reads 0.350 % at -40 C, 0.282 % at 27 C and 0.237 % at 85 C in the CI run of 4d6a8c1 (doc/fbdac_bank.rst). The sigma rows of the top cell are open: fbdac:spec:unit0_sigma to fbdac:spec:unit7_sigma.

Cases that held
---------------

The supply current closes at about 100 uA nominal and 130 uA worst case before trim, under 150 uA. The CTAT branch fits in 1.08 V at ss and -40 C (about 0.92 V). The swapper at vout 0.75 V stays in saturation and adds output resistance. A 200-sample ngspice sigma carries about 5 % error, well inside the 25 % tolerance of the engine comparison. Eight units of up to 675 um2 of gate fit in the 20000 um2 of the bank area row.

Not worked through
------------------

The following were left out of the review:

- The start-up transient itself. It will be covered by the startup row and the project's settling and start-up-off rows when the reference is built (fbdac:spec:startup), and the reference with its trim gets its own design review before it is drawn (the architecture, section Order of work).
- Both complement inputs low or high at once (Dk and DBk equal). This is open, and no item of signoff/pending holds it yet.
- The reference mismatch budget in detail. The architecture allows 0.10 % for master, mirrors and reference after trim (section Budgets). The engine's budget carries the master and the pmos mirror now (doc/engine_report.rst). The reference's part will join it (gotbias:engine:reference), and the reference's own design review will take it up.
- The handling of missing or garbled inputs by the tool. Every check or measurement that the project writes must fail on such an input. For the parts built so far the pytest cases carry it (a missing or garbled sizes file, an unset PDK_ROOT, the kit name nokit, a device request off the grid or under a minimum, an empty or odd placement), with their inputs in tests/cases. Each later module carries its own.

Review of the trimmed reference
-------------------------------

One reviewer who had no part in the reference, its trim and the distribution took them as the corner study left them and worked the cases of the review brief against the specification, the architecture and the earlier cases above. The reviewer worked each case with single-threaded ngspice runs of the drawn netlists fbdac_ref, fbdac_dist and fbdac_unit at the kit's corners and reported three faults.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15. Drain loop rings at the bcs rppd and -40 C
     - With each corner's trim code held, the unit current at ss_rbcs and -40 C never settled. After the 1 us ramp to 1.08 V, or after a 200 nA pulse of 100 ns into VBN from the operating point, it cycled between -11.35 % and +7.61 % of its value with a period of 0.36 us, and at sf_rbcs and -40 C between -6.4 % and +4.4 %, at 1.08 and at 1.32 V. The master drain swung from 0.384 to 0.676 V. The Miller device, an nmos of eight 5/10 um fingers with its gate on the master drain and its channel on VBN, never inverted, because its gate sits only 0.13 to 0.25 V above VBN, and gave about 50 fF there. A loop-break ac run put the crossover at 3.1 MHz with a phase margin of -15.5 degrees. The study ran its start-up transients at the nominal code, 20 % off the trimmed current at ss_rbcs, and read 105.1 % at 10 us on a peak of the ringing.
     - serious
     - The Miller capacitor is two pmos capacitors of 20/20 um in series, gates on the master drain and on VBN, channels and well held at VDD by a 200 kohm rppd, so that each inverts (case 18). The source resistors of the pair are 50 kohm in place of 200 kohm, the tail and its diode 5/3.01 um (gm/ID 16) in place of 5/6.37 um, and the loads 5/1.6 um (gm/ID 16) in place of 5/3.49 um, so the tail and the pair stay in saturation (case 16). The study's start-up transients hold each corner's trimmed code and report the swing of the unit current from 10 to 12 us.
     - With design/fbdac.sizes.toml of SHA-256 db0a35f5a3c3, loop-gain ac runs by double injection at the gate of A1, with the reference at each corner's trimmed code and eight units on VBN, at the 15 corners, -40, 27 and 85 C, 1.08 and 1.32 V and vout 0.45, 0.6 and 0.75 V give a least phase margin of 55.9 degrees at 584 kHz (ss_rbcs, 85 C, 1.08 V) and a least gain margin of 16.3 dB. A second run at that point, with the loop closed at dc by a 1 GH inductor and A1's gate driven through 1 F, gave 56.3 degrees at 586 kHz. A kicked transient (200 nA for 100 ns into VBN, eight units) at the same corners, temperatures and supplies peaks at -0.24 and +0.86 % and stays within 0.001 % of its first value over the last 10 us of 30 us. These runs were made outside the make targets and are not kept, and no loop-gain bench is committed (gotbias:miss:drain_loop_stability_bench). The study's start-up runs with the trimmed codes reach 90 % at all 45 points, and the unit current still moves by up to 1.57 % from 10 to 12 us at ff_rwcs and 85 C (doc/reference_study.rst), which the runs, ending at 12 us, do not tell from a ringing loop.
   * - 16. Loop tail out of saturation
     - The loop input vmid is one mirror finger into an rppd, so it follows the rppd sheet and read 0.529 to 0.668 V with the trim held. Each 200 kohm source resistor dropped about 0.25 V. At ss_rbcs, -40 C and 1.08 V the tail's drain-source voltage less its saturation voltage was -74 mV, with its drain at 58 mV and 1.68 uA in place of 2.5 uA, and -94 mV at ss_rbcs, 85 C, 1.08 V. The engine left the source resistors out of its loop and took vmid as 0.6 V, so it reported a least tail margin of +96 mV.
     - moderate
     - The engine solves the tail node with the source resistors and with vmid from the mirror finger and the vmid rppd, the tail at the bcs sheet and the pair at the wcs sheet. With the sizes of case 15 it reports a least tail margin of 32.6 mV (ss, -40 C, 1.08 V) and a least pair margin of 21.1 mV (fs, 85 C, 1.08 V, current x1.12). vmid still follows the sheet, because the master's drain only has to sit inside the outputs' range.
     - The engine's checks in doc/engine_report.rst, rebuilt by ``make check-size``. In the kicked runs of case 15 the least tail margin in ngspice was 35.0 mV (ss_rbcs, -40 C, 1.08 V). Outside the loop the pmos under the master's cascode kept 12.9 mV (ss_rwcs, 85 C, 1.08 V) and a master source segment 14.3 mV (ss_rbcs, -40 C, 1.08 V) in those runs, above the engine's bound of 10 mV.
   * - 17. Shared sigma after trim over its share
     - In 150 copies of the reference and the distribution at tt with MOS and rppd mismatch, each trimmed at 27 C as a continuous ratio and held, the shared sigma of the unit current was 0.146 % at -40 C and 0.123 % at 85 C (1.08 V, vout 0.45 V), against the 0.10 % that the architecture gives the master, the mirrors and the reference after trim. With the unit's own part and the quantisation the total comes to about 0.37 % at -40 C, under the 0.5 % of the sigma rows but above the 0.34 % that the architecture holds them to.
     - moderate
     - Not fixed in this change. The study already reports 0.372 % at -40 C from the engine's sensitivities (doc/reference_study.rst), and N1 and ND give most of it. The engine's matching network does not hold the reference's devices yet, so the sizing cannot move them.
     - doc/reference_study.rst, section Sigma after trim. The comparison's copies share one reference and take its mismatch out, so they do not measure this part.
   * - 18. Miller capacitor outside the device set
     - The cmim of case 15 is not among sg13_lv_nmos, sg13_lv_pmos and rppd.
     - minor
     - Two pmos capacitors in series (case 15).
     - tests/test_devices.py

The reviewer also ran, and found within their limits: every code step monotonic at the 15 corners, steps of 0.258 to 0.497 %, a trim range of -20.15 to -20.81 % at code 0 and +25.71 to +27.14 % at code 127 against an untrimmed spread of -18.55 to +22.35 % at the search point, a trimmed spread of -1.85 to +0.70 %, at most 60.1 uA from VDD at 1.32 V, a line figure of at most 1.32 %/V at tt, start-up at the 45 corners and temperatures with the start-up devices carrying at most 59 nA after start, and the saturation at ss, -40 C, 1.08 V and at ff, 85 C, 1.32 V that the study reports. The reviewer did not run the output resistance, extracted netlists, ramps other than 1 us to 1.08 V, the fault startup_min_width, mismatch at corners other than tt, or a search of the code in each mismatch copy.
