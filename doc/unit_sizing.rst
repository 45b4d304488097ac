Unit cell first sizes
=====================

The unit cell fbdac_unit sinks 20 uA through six sg13_lv_nmos devices. MS is the current source (gate VBN, source VSS), MC the cascode (gate VBC, source on the MS drain), and MP, MN, MQP and MQN the swappers, whose sources join at the MC drain and whose drains are OUTP, OUTN, OUTQP and OUTQN. The second pair lets a unit feed the other path of the complex DAC, and it has the sizes of the first. The swapper that is on has its gate at VDD and works in triode. The decks below model one pair, because the off swappers of the other pair carry no current. The sizes below are first sizes from hand calculation and small ngspice decks. The sizing engine replaces them later, and design/fbdac.sizes.toml holds them until then.

.. list-table:: Chosen sizes
   :header-rows: 1

   * - Device
     - W (um, total)
     - L (um)
     - Segments
     - Fingers
     - Finger width (um)
     - Gate area (um2)
   * - MS
     - 28.0
     - 5.75
     - 4
     - 1 per segment
     - 7.0
     - 161
   * - MC
     - 25.0
     - 1.0
     - 1
     - 4
     - 6.25
     - 25
   * - MP, MN, MQP, MQN each
     - 20.0
     - 0.13
     - 1
     - 2
     - 10.0
     - 2.6

Eight units carry 1288 um2 of MS gate, well inside the bank area row of the specification. MC is split into four fingers of 6.25 um, because the kit states its MOS model for W of 0.15 to 10 um a finger, and the swapper's 10 um fingers sit at the top of that range.

All figures in this note come from ``make handsize``, which runs the decks of sizing/ with ngspice in build/handsize and keeps the output of each deck as build/handsize/DECK.out. Each figure is given with its deck and the name that the deck prints. The decks carry the device sizes as literal values, so they must be edited together with design/fbdac.sizes.toml.

Headroom
--------

At vout 0.45 V and VDD 1.08 V the swapper drop, the MC drain-source voltage and the MS drain-source voltage share 0.45 V. VBN is set in every case so that the unit sinks 20 uA. VBC is set so that MS and MC keep equal saturation margins (VDS - VDSAT, with VDSAT the vdss of the model). The deck finds VBN, then VBC, then repeats both and finds VBN once more. Equal margins are the best split that any VBC can give, so a VBC branch that tracks less well leaves one of the two devices with less than the figures below.

.. list-table:: Headroom budget at tt, 27 C (sizing/unit_headroom.sp)
   :header-rows: 1

   * - Item
     - Value
     - Printed name
   * - swapper drop
     - 3.9 mV
     - tt_27_swapper_drop_mv
   * - MC VDS
     - 0.199 V
     - tt_27_mc_vds
   * - MC VDSAT
     - 0.128 V
     - tt_27_mc_vdsat
   * - MS VDS
     - 0.247 V
     - tt_27_ms_vds
   * - MS VDSAT
     - 0.175 V
     - tt_27_ms_vdsat
   * - margin of MS and of MC
     - 71 mV
     - tt_27_ms_margin, tt_27_mc_margin
   * - VBN
     - 0.337 V
     - tt_27_vbn
   * - VBC
     - 0.555 V
     - tt_27_vbc

MS runs at gm/ID 11.35 (tt_27_ms_gmid) and MC at 19.29 (tt_27_mc_gmid), inside the 10 to 12 and 18 to 20 that the architecture (*fbdac and gotbias*, section Bias chain, Unit cell) asks for at typical. Across the corners below both move with temperature, because the inversion level of a fixed current changes (9.3 to 14.4 for MS and 16.2 to 24.0 for MC).

.. list-table:: Corners at vout 0.45 V, VDD 1.08 V, VBC tracking (sizing/unit_headroom.sp, printed as CASE_ITEM)
   :header-rows: 1

   * - CASE
     - vbn (V)
     - vbc (V)
     - swapper_drop_mv
     - ms_margin (V)
     - mc_margin (V)
     - ms_gmid
     - mc_gmid
     - rout_mohm
   * - tt_27
     - 0.337
     - 0.555
     - 3.9
     - 0.071
     - 0.071
     - 11.35
     - 19.29
     - 3.78
   * - ss_m40
     - 0.389
     - 0.630
     - 7.6
     - 0.098
     - 0.098
     - 13.93
     - 23.61
     - 3.97
   * - ss_85
     - 0.357
     - 0.571
     - 5.0
     - 0.043
     - 0.043
     - 9.33
     - 16.19
     - 3.35
   * - ff_m40
     - 0.320
     - 0.543
     - 3.1
     - 0.102
     - 0.102
     - 14.38
     - 24.03
     - 3.82
   * - ff_85
     - 0.287
     - 0.482
     - 2.6
     - 0.046
     - 0.046
     - 9.61
     - 16.47
     - 3.49
   * - sf_85
     - 0.339
     - 0.548
     - 4.2
     - 0.044
     - 0.044
     - 9.40
     - 16.25
     - 3.37
   * - fs_m40
     - 0.337
     - 0.565
     - 3.8
     - 0.101
     - 0.101
     - 14.26
     - 23.89
     - 3.82

The output resistance is read from a step of vout of 5 mV each side of 0.45 V with VBN and VBC held. With tracking VBC both devices stay in saturation at every case run, with a smallest margin of 43 mV (ss_85), and the output resistance stays between 3.35 and 3.97 Mohm against the 2 Mohm row of the specification. VDS - VDSAT of the model is a soft measure, and the output resistance is the figure that shows the margin is enough.

VBC must span 0.482 V (ff_85) to 0.630 V (ss_m40). The deck repeats every case with VBC held at its tt_27 value and prints CASE_fixed_ms_margin, CASE_fixed_mc_margin and CASE_fixed_rout_mohm.

.. list-table:: Corners with VBC held at 0.555 V (sizing/unit_headroom.sp)
   :header-rows: 1

   * - CASE
     - fixed_ms_margin (V)
     - fixed_mc_margin (V)
     - fixed_rout_mohm
   * - tt_27
     - 0.071
     - 0.071
     - 3.78
   * - ss_m40
     - 0.032
     - 0.165
     - 3.58
   * - ss_85
     - 0.029
     - 0.057
     - 3.09
   * - ff_m40
     - 0.112
     - 0.092
     - 3.84
   * - ff_85
     - 0.109
     - -0.017
     - 2.49
   * - sf_85
     - 0.049
     - 0.038
     - 3.42
   * - fs_m40
     - 0.092
     - 0.110
     - 3.81

MC leaves saturation at ff_85 with a fixed VBC, which confirms that VBC must come from a branch that tracks process and temperature.

Swapper drop
------------

The swapper that is on must drop at most 10 mV at ss, -40 C and VDD 1.08 V with 20 uA and vout 0.45 V. sizing/swapper_drop.sp feeds each swapper pair from an ideal 20 uA sink, with the off device present, and prints the drop for the chosen 20/0.13 um swapper in two fingers, for the same width in four fingers, and for a 4/0.13 um swapper.

.. list-table:: Swapper drop in mV (sizing/swapper_drop.sp, printed as CASE_ITEM)
   :header-rows: 1

   * - CASE
     - swapper_drop_mv (20/0.13, 2 fingers)
     - swapper_four_fingers_drop_mv (20/0.13, 4 fingers)
     - swapper_17u_drop_mv (17/0.13, 4 fingers)
     - swapper_4u_drop_mv (4/0.13, 1 finger)
   * - ss_m40_1v08
     - 7.6
     - 9.7
     - 11.9
     - 42.3
   * - tt_27_1v08
     - 3.9
     - 4.6
     - 5.6
     - 22.6
   * - ff_85_1v32
     - 1.2
     - 1.2
     - 1.5
     - 6.3

The 4/0.13 um result repeats the 42 mV of the design review (*Design review*, finding 9). A 17/0.13 um swapper in four fingers drops 11.9 mV at ss_m40_1v08, above the limit, so the swapper is 20/0.13 um in two fingers, which leaves 2.4 mV for wiring. Note that the finger count matters in this model. At ss_m40_1v08 the threshold of the chosen swapper is 0.526 V (swapper_vth) against 0.544 V in four fingers (swapper_four_fingers_vth), with a gate-source voltage of only 0.638 V (swapper_vgs), so the narrower fingers cost about 2 mV of drop. The layout must keep the swapper at two fingers or fewer. The drop inside the whole unit (CASE_swapper_drop_mv of sizing/unit_headroom.sp) agrees with this deck.

Matching of the unit source
---------------------------

sizing/ms_mismatch.sp places 256 instances of MS with ``.lib cornerMOSlv.lib mos_tt_mismatch``, so each instance draws its own mismatch. All instances share one gate voltage, found from a sweep so that their mean current is 20 uA, and one drain voltage of 0.25 V. The gm/ID is taken from the mean current with a 1 mV step of the gate each side. The deck runs three geometries at nearly the same W/L, each from its own fixed seed. The coefficient sigma/mean x sqrt(W L) is pooled over the three (768 samples) and sets the area. The target of about 0.35 % of the unit's own sigma is the share that the mismatch budget gives the unit (*fbdac and gotbias*, section Budgets).

.. list-table:: Monte Carlo of MS at tt, 27 C, VDS 0.25 V, 20 uA mean (sizing/ms_mismatch.sp)
   :header-rows: 1

   * - Geometry (printed prefix)
     - W x L (um)
     - Area (um2)
     - VGS (V)
     - gm/ID
     - sigma/mean (%)
     - Coefficient (% um)
   * - ms
     - 28 x 5.75
     - 161
     - 0.337
     - 11.33
     - 0.328
     - 4.16
   * - ms_half
     - 20 x 4.05
     - 81
     - 0.350
     - 11.33
     - 0.515
     - 4.64
   * - ms_quarter
     - 14 x 2.875
     - 40.25
     - 0.366
     - 11.20
     - 0.712
     - 4.52

The columns are printed as PREFIX_w_um, PREFIX_l_um, PREFIX_area_um2, PREFIX_vgs, PREFIX_gmid, PREFIX_sigma_pct and PREFIX_coefficient_pct_um. The pooled coefficient is 4.44 % um (pooled_coefficient_pct_um), which puts MS at 0.350 % of its own sigma at 161 um2 (ms_sigma_pct_pooled) and asks 161.2 um2 for 0.35 % (area_for_0p35_pct_um2). The 256 samples of one geometry carry a relative standard error of about 4.4 % on sigma and the pooled 768 about 2.6 %, which is why the draw of the chosen geometry alone reads 0.328 %. The quarter geometry reads 0.712 %, roughly twice the sigma of the chosen one, as the area law expects.

The kit's model card gives 3.9 mV um for the threshold and 0.5 % um for the current factor of sg13_lv_nmos. With gm/ID 11.33 they predict 0.351 % at 161 um2 by the area law, against 0.350 % pooled from the Monte Carlo. tests/test_handsize.py repeats this comparison for the three geometries (within 15 %, and 5 % for the pooled figure), reading both coefficients from the model card at run time. It also compares the swapper drop at ss, -40 C, 1.08 V and the output resistance at tt, 27 C, 1.08 V with the bank testbench on the schematic netlist (within 5 % and 15 %).

For comparison only, the pooled coefficient divided by gm/ID gives 3.92 mV um (pooled_avt_like_mv_um). It contains the current-factor term as well, so it bounds the threshold coefficient from above. It is close to the 3.9 mV um assumed in the architecture (*fbdac and gotbias*, section Bias chain, Unit cell). No mismatch coefficient is typed into any deck.

MS is drawn as four segments of one 7 um finger each. The deck draws it as one 28 um device in four fingers, which has the same total area and the same finger width. The kit's mismatch scales with the total area of an instance, so the two are taken as equal here. This was not simulated.

Not checked
-----------

The following were not run or not included in the figures above:

* vout 0.75 V and VDD 1.32 V in sizing/unit_headroom.sp, and tt at any temperature other than 27 C. Of the corners, ss and ff were run at -40 and 85 C, sf only at 85 C and fs only at -40 C.
* A real VBC branch. The decks set VBC for equal margins at every case, and the master of the distribution with its drain held at 0.6 V is not modelled.
* Mismatch of MC, MP and MN, of the reference, the distribution and the trim. Only MS was run in Monte Carlo, only at tt, 27 C and VDS 0.25 V, and the mismatch libraries of the other corners were not run.
* The unit's own sigma away from 27 C. This deck sizes MS at 27 C only. The row bank_own_sigma on the extracted bank read 0.422 % at -40 C against 0.340 % at 27 C in the CI run of commit ceb239a, because the gm/ID of MS rises at cold (doc/fbdac_bank.rst, and case 14 of doc/design_review.rst).
* The segmented MS against the single device of the Monte Carlo deck.
* Layout parasitics, wiring resistance in series with the swapper and the output lines, and extraction.
* The output resistance with the cascode at the minimum length (fault cascode_l_min) and the sigma row with trim. Neither is predicted by these decks.
* Line sensitivity, supply current and dynamic behaviour of the swapper (charge injection, settling).
