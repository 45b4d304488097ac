gm/ID tables and mismatch coefficients
======================================

Every sizing of gotbias stands on two sets of data built from the kit's own models: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, and the Pelgrom coefficients of both devices with a sigma of drawn length, fitted from the kit's Monte Carlo. ``make tables mismatch`` builds both in build/tables, and gotbias.lookup reads the tables.

Tables
------

One ngspice process builds each file, one device at one corner. It loads the corner once and places twelve devices of W = 5 um (ng = 1), one for each length, on common gate, drain and bulk nodes. A nested DC sweep of VDS and VGS then gives every length at once. VSB is stepped with ``alter`` and the temperature with ``option temp`` inside the same process. The Makefile runs the ten processes in parallel, one a core.

Each sweep is saved by ngspice's ``write`` command as a binary raw file and read with spicelib's RawRead. Vector names are matched without regard to case, and the i() or v() that ngspice puts around some probe names is accepted. A raw file that is missing or cannot be parsed, lacks a vector, holds another number of points or holds a value that is not finite raises TableError, with the file named. The raw file carries full doubles, and every value read is rounded to the eight significant digits that the text output of ``wrdata`` carried at numdgt = 7, from which the tables were first built. A build of the ten files with the raw reader of 47ad1b8 and the rounding left out, set against the files of d710a54 while the reader was written, had 434,026 of its 73.4 million values one unit off in the sixth printed digit, and no other difference. With the rounding, the ten files and both mismatch files of the eight-core CI run of 8f1b2ce are byte-identical to those of d710a54 (compared with cmp).

tables.write_csv writes each file in exactly the text of pandas ``to_csv(index=False, float_format="%.6g")``, with floats at six significant digits, an empty field for a missing value and a line feed at the end of every line. Each block of 10,000 rows is formatted by one ``%`` operation on a format string made for the columns, and an axis column is formatted once for each distinct value. A frame that pandas would write in another form (a comma, quote or line break in a name or text, a single column, a column of another type) raises TableError. tests/test_tables.py holds the writer against pandas on a small frame.

Built on a shared 8-core machine from the working tree on d22148f, two builds at a time, one nmos_tt file took 67 s with the writer of pandas and 39 s with tables.write_csv. ngspice took 24 s of that and reading the raw sweeps 5.7 s, and writing the CSV took 31 s before and 7.5 s after. ``make tables CORES=2`` took 351 s on two cores before and 232 s after. All ten files were byte-identical (cmp), and their binary copies differed only in the recorded modification time of their CSV.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.13, 0.15, 0.17, 0.2, 0.25, 0.35, 0.5, 0.8, 1.5, 3, 5.5 and 10 um
   * - VSB
     - 0, 0.2, 0.4, 0.6 and 0.8 V
   * - VGS, VDS
     - 0 to 1.32 V in 24 mV steps, 56 values each
   * - temperature
     - -40, 27 and 85 C
   * - corner
     - tt, ss, ff, sf and fs, one file each (build/tables/nmos_tt.csv and so on)

VSB reaches 0.8 V because the source of the swapper that is on sits near 0.76 V when the output is held at 0.75 V. The lengths are closer at the short end, where the threshold rolls off, and again near 5.5 um, where the unit source sits. A trial grid of ten lengths (0.13, 0.2, 0.3, 0.5, 0.8, 1.3, 2, 3.5, 6 and 10 um) put the drain current up to 3.7 % off near L = 0.14 um in a spread of 80 random points against ngspice at tt and 27 C, so the short end was made denser.

Each row holds the device, corner, temperature, L, VSB, VGS and VDS of its point and the values below, per um of width where they scale. pmos rows keep the signs that ngspice gives them, so VSB, VGS, VDS, ID, vth and vdsat are negative there. The conductances, capacitances and noise densities are positive for both devices, except at VGS = 0, where only leakage flows and gm and ft can read slightly negative.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - contents
   * - id
     - A/um
     - drain current, into the drain
   * - gm, gds, gmb
     - S/um
     - transconductances and output conductance
   * - vth, vdsat
     - V
     - threshold and saturation voltage as PSP reports them (vth, vdss)
   * - cgg
     - F/um
     - total gate capacitance, PSP's intrinsic cgg plus both overlaps (cgsol, cgdol)
   * - cgs, cgd, cgb
     - F/um
     - gate to source and gate to drain with their overlaps, gate to bulk
   * - ft
     - Hz
     - gm / (2 pi cgg)
   * - sid
     - A^2/Hz/um
     - thermal drain noise current density
   * - sfl
     - A^2/Hz/um
     - flicker drain noise current density at 1 Hz. The lv models set ef = 1, so the density at f is sfl / f.

PSP leaves the overlap capacitances out of its cgg, so the total is made up here. The AC check in tests/test_tables.py holds cgg, cgs, cgd and cgb against the gate, drain and bulk currents of a small-signal analysis.

In the CI run of commit ac823ab (fresh clone, empty HOME, 8 cores) the ten files held 564,480 rows each, 5,644,800 in all, and took 1022.7 MB. They were built in 59 s, 22 to 30 s of one core per file. The set is ten times the 100 MB that it was expected to take. The grid alone sets that size, because twelve lengths, five VSB values, 56 by 56 voltages and three temperatures make 564,480 rows a file, and a row of twenty columns at six significant digits takes about 180 bytes.

Lookup
------

gotbias.lookup reads one file, checks it and serves one temperature at a time. A file that is missing, carries a garbled line, ends inside a line, names another device or corner, has currents of the wrong sign for its device, leaves a gap in its grid or holds another grid at one temperature than at the first raises TableError. A file cut exactly between two temperatures still reads as a sound table of fewer temperatures, and a query at a lost temperature raises QueryError only when it is made (gotbias:miss:table_cut_between_temperatures). The sign check is what keeps a pmos table from being read as an nmos one.

Reading a CSV file of 564,480 rows and checking it takes a few seconds, so ``make tables`` also writes a binary copy of each file (build/tables/nmos_tt.npz and so on, ``python -m gotbias.lookup``). The copy holds the arrays that the checks above produce, with the size and modification time of its CSV. The lookup reads the copy when both still match the CSV, and otherwise reads the CSV again with a note on stderr that the copy is stale, so a garbled CSV fails as before. A copy that cannot be read, was written in another layout, names another device or corner, lacks an array or holds a value that is not finite raises TableError and asks for ``make tables``. tests/test_lookup_cache.py covers each case and checks that the copy of a built table holds exactly what its CSV holds.

``python -m gotbias.lookup`` takes about 4 s a file, of which about 1.5 s is the import of pandas and scipy and about 0.5 s the parsing of the CSV.

``lookup.point`` takes the device, corner, temperature, L, VSB, VDS and either VGS or gm/ID, with every voltage a magnitude (VSG, VSD and VBS for pmos). It returns ID/W, gm/ID, gds/ID, gmb/ID, vth, vdsat, the four capacitances per um, ft and both noise densities, all as magnitudes. The temperature must be one of the three in the table. A point outside the grid raises QueryError, never an extrapolation.

Interpolation is cubic on the four grid nodes around the point in each axis, in log L, so every axis needs four nodes or more. Currents, conductances, capacitances and noise densities are interpolated in log along L, VSB and VGS, because ID changes by about a factor of two per 25 mV in weak inversion, and in linear units along VDS, because the VDS = 0 column carries no current. gm/ID and the other ratios are formed from the interpolated values, so they are undefined at VDS = 0. A query by gm/ID solves for VGS on the strong-inversion side of the gm/ID peak, and a target above the peak or below the value at 1.32 V raises QueryError.

``lookup.values`` interpolates many points in one call, each in the table of its own corner and temperature, which the sizing engine uses with one point a case (doc/sizing.rst). A single length or bulk voltage is located once and kept, the three evenly spaced voltage axes are located by arithmetic, and every point is summed in a fixed order, so a point gives the same value alone and in any batch. tests/test_lookup_cache.py checks it against a table built from a cubic, which cubic interpolation gives back exactly, at fifty random points and one point worked by hand.

tests/test_lookup_accuracy.py sets the lookup against direct ngspice operating points at twelve random points in every file and temperature, 360 in all, each between grid nodes on every axis. Run with ``pytest -s`` on the CI clone of ac823ab, the worst errors were 0.93 % in ID (nmos, fs, -40 C), 0.34 % in gm/ID (nmos, ss, 27 C) and 2.6 % in gds/ID (pmos, ff, 27 C), against the 2 %, 3 % and 10 % that the test holds.

tests/test_tables.py compares one point of each device with a second simulation, on the same clone. At the nmos point L = 5.75 um, VSB = 0.1 V, VGS = 0.51 V and VDS = 0.31 V (tt, 27 C):

.. list-table::
   :header-rows: 1

   * - value
     - lookup
     - ngspice
     - second simulation
   * - ID/W
     - 2.6694e-06 A/um
     - 2.6695e-06 A/um
     - operating point
   * - gm/ID
     - 6.4491 /V
     - 6.4492 /V
     - operating point
   * - gds/ID
     - 0.26139 /V
     - 0.26148 /V
     - operating point
   * - cgg
     - 4.7007e-14 F/um
     - 4.7005e-14 F/um
     - AC gate current at 1 MHz
   * - ft
     - 58.287 MHz
     - 58.292 MHz
     - gm of the operating point over the AC cgg
   * - sid
     - 2.230e-25 A^2/Hz/um
     - 2.247e-25 A^2/Hz/um
     - noise analysis at 10 MHz
   * - sfl
     - 1.516e-20 A^2/Hz/um
     - 1.516e-20 A^2/Hz/um
     - noise analysis at 1 Hz, thermal part removed

The pmos point (L = 2.2 um, VSB = 0.13 V, VSG = 0.63 V, VSD = 0.45 V) gave ID/W 1.2921e-06 against 1.2916e-06 A/um and gm/ID 7.1471 against 7.1479 /V.

The tables describe one finger of 5 um, and per-um values scale exactly only to devices drawn as fingers of that width. At L = 5.75 um, VGS = 0.45 V and VDS = 0.3 V (nmos, tt, 27 C), 25 um drawn as five fingers matched the scaled table within 0.01 %. A single finger of 28 um drew 1.38 times the scaled current and one of 1 um 0.86 times, because the kit's models depend on the finger width. These ratios come from finger_ratio in tests/test_lookup_accuracy.py, run on the CI clone of ac823ab, and that file keeps both cases, the second as the listed miss gotbias:miss:finger_width. Until the tables carry a width axis, the engine must draw every device from 5 um fingers.

doc/gmid.png shows gm/ID against ID/W for both devices at tt, VSB = 0 and a VDS of 0.6 V, at the three temperatures and three lengths. ``make tables`` draws it with gotbias.plots.

Mismatch
--------

The coefficients follow the convention of the kit's model card and of the budgets in the architecture. One device has sigma(VT) = Avt / sqrt(W L) and sigma(beta)/beta = Abeta / sqrt(W L), with W and L in um. The card draws delvto and factuo with exactly these sigmas, so its Avt and Abeta are the parameters sg13g2_lv_nmos_delvto_mm and factuo_mm, read from the kit at run time.

``make mismatch`` runs six geometries of each device at tt with the mismatch models, and two short ones for the length term below. Each run holds 1000 instances with their own draws and a fixed seed, with VDS at 0.6 V. The gate voltage is set on one node, and the gate of every instance is driven from it by a voltage-controlled source of its own. With all gates on one source, the gate currents of the 28/5.75 um pmos sum to zero near 0.24 V. The convergence test of that source's current then falls to abstol, and the sweep spent most of its time in gmin and source stepping. The drain currents of every instance are written to one binary raw file, read and checked as the table sweeps are, with MismatchError for a faulty file. For each instance two values are read:

* VGS at fixed current, where the current is the mean current at the peak of gm/ID in weak inversion (gm/ID = a, about 31 /V)
* ID at fixed VGS = 1.2 V, where gm/ID = b is about 1.2 to 1.9 /V

The deviations dV and dI (in log) give dV = dVT - dbeta/a and dI = -b dVT + dbeta for each instance, so each instance yields its own dVT and dbeta. Their standard deviations over the instances are the sigmas of the geometry. Avt and Abeta are fitted through the origin against 1/sqrt(W L).

Only the region of the gm/ID peak, the gate voltages at which the instances reach its current and the top of the sweep enter these values, so the sweep takes 5 mV steps only there. The dc command of ngspice takes even steps, so it sweeps a point number from 0 to 75, and a pwl source maps each number to a gate voltage of the table below. The gate voltages are read back from the raw file and must match the list within 1 uV.

.. list-table::
   :header-rows: 1

   * - gate voltage
     - step
   * - 0 V
     - first point
   * - 75 to 400 mV
     - 5 mV
   * - 0.5 to 1.1 V
     - 100 mV
   * - 1.195 and 1.2 V
     - 5 mV

The peaks lie between 0.1 V (the long nmos, where the search starts) and 0.31 V (the 20/0.13 um pmos), and the instances reach the peak current between 0.088 and 0.315 V. spread() raises MismatchError when the peak or one of these crossings lies outside the 5 mV span, when the sweep does not end in a 5 mV step at 1.2 V, or when gm/ID rises anywhere above the 5 mV span. The last check relies on gm/ID falling steadily above its peak, as it does for every geometry here. Without it, a higher peak between two coarse points would be averaged away in the gradient and pass unseen.

The fitted coefficients are given below beside those of the card.

.. list-table::
   :header-rows: 1

   * - device
     - Avt (mV um)
     - card delvto (mV um)
     - Abeta (% um)
     - card factuo (% um)
   * - nmos
     - 3.830
     - 3.9
     - 0.671
     - 0.5
   * - pmos
     - 2.168
     - 2.2
     - 0.534
     - 0.33

The fitted Abeta exceeds factuo because the card also draws W and L with absolute sigmas of 4 nm and 2 nm, which add dW/W and dL/L to the current factor. The card column of build/tables/mismatch_geometries.csv includes both terms, and each geometry agrees with it:

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - sigma VT (mV)
     - card (mV)
     - sigma beta (%)
     - card (%)
   * - nmos
     - 1/1
     - 3.807
     - 3.900
     - 0.651
     - 0.671
   * - nmos
     - 2/2
     - 1.940
     - 1.950
     - 0.335
     - 0.335
   * - nmos
     - 4/4
     - 0.956
     - 0.975
     - 0.166
     - 0.168
   * - nmos
     - 10/2
     - 0.894
     - 0.872
     - 0.154
     - 0.155
   * - nmos
     - 2/10
     - 0.868
     - 0.872
     - 0.239
     - 0.230
   * - nmos
     - 28/5.75
     - 0.303
     - 0.307
     - 0.0525
     - 0.0545
   * - pmos
     - 1/1
     - 2.155
     - 2.200
     - 0.511
     - 0.556
   * - pmos
     - 2/2
     - 1.098
     - 1.100
     - 0.267
     - 0.278
   * - pmos
     - 4/4
     - 0.541
     - 0.550
     - 0.134
     - 0.139
   * - pmos
     - 10/2
     - 0.506
     - 0.492
     - 0.132
     - 0.131
   * - pmos
     - 2/10
     - 0.490
     - 0.492
     - 0.207
     - 0.214
   * - pmos
     - 28/5.75
     - 0.172
     - 0.173
     - 0.0421
     - 0.0457

These figures come from the CI run of ac823ab, and the run of b6f5912 gave the same. ``build/venv/bin/python -m gotbias.mismatch --workers 8 build/tables/mismatch.csv``, run on 20 December 2026 on the working tree of d22148f with the 76-point sweep, wrote both files byte for byte as before.

That run took 28.5 s wall and 119 core-seconds (user and system) on 8 cores that other jobs shared, at a load average of 5.0 at the start and 6.9 at the end. Each ngspice run spends about 3.7 s expanding its 1000 instances of the kit's subcircuit, which includes the parameter library once per instance, and about 3.3 s in the sweep of about 227 Newton iterations. Run three at a time on the same machine, every geometry took 6.1 to 7.2 s of one core. The sweep of 241 points on one shared gate source took 9.2 to 12.2 s a geometry and 101 s for the 28/5.75 um pmos, 255 core-seconds of user time in all. These per-geometry times are the user times of the ngspice processes, taken by a script outside the repository that ran the decks of gotbias.mismatch. ``option klu`` changed a run by less than the scatter between runs, because factoring takes about 0.1 s of it, and on the shared gate source it made the 28/5.75 um pmos take 198 s, so the default solver is kept.

Because dW and dL do not scale with sqrt(W L), a single Abeta overstates the current-factor mismatch of large, square devices and understates it for narrow ones. The engine should take the card's W and L terms as they stand wherever a device is narrower than about 2 um.

Length term
~~~~~~~~~~~

Near the minimum length the threshold also moves with the drawn length, because it rolls off with L. ``make mismatch`` therefore runs two short geometries of each device, 5/0.13 and 20/0.13 um, beside the six above. Their threshold sigma beyond the area law is fitted through the origin against the slope of the threshold with length, read from the tt table at 27 C between the table lengths around 0.13 um (the roll_off_mv_nm column of the geometries file). The fit gives a sigma of the drawn length, which the engine multiplies by the slope at each device's length and adds to the area term in quadrature. Avt and Abeta are fitted on the six long geometries alone, as before.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - sigma VT (mV)
     - area law (mV)
     - slope (mV/nm)
     - sigma beta (%)
   * - nmos
     - 5/0.13
     - 5.332
     - 4.751
     - -1.181
     - 0.894
   * - nmos
     - 20/0.13
     - 3.338
     - 2.375
     - -1.181
     - 0.782
   * - pmos
     - 5/0.13
     - 2.787
     - 2.689
     - -0.380
     - 2.226
   * - pmos
     - 20/0.13
     - 1.372
     - 1.344
     - -0.380
     - 2.308

The fitted sigma of length is 2.019 nm for the nmos, against the card's dl of 2 nm, and 1.332 nm for the pmos, whose slope is a third of the nmos one and whose excess over the area law is small and not the same at both widths, so its fit is weakly set. The figures come from ``make mismatch`` on the code of 6d2382e, and the run of 20 December 2026 above gave the same. With the term, a 20/0.13 um nmos reads 3.37 mV where the area law gives 2.38 mV, which is what the comparison of the cascode_l_min design needed (doc/sizing.rst).

The current factor has no length term. At 0.13 um its sigma lies far above the area law (0.78 to 0.89 % for the nmos, 2.2 to 2.3 % for the pmos, against 0.33 to 0.83 % by area), and it does not follow the card's dL/L either. Only the swappers are that short in the design, and their weight in the unit's sigma is below 0.001 %, so the budget does not move, but a short current mirror would be predicted too well matched.
