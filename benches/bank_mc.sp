fbdac_bank unit currents under mismatch, without the output resistance

* supply, and the four outputs held at one voltage through zero-volt ammeters
vsup vdd 0 {vdd}
vout held 0 0.45
voutp outp held 0
voutn outn held 0
voutqp outqp held 0
voutqn outqn held 0

* bank under test
xdut outp outn outqp outqn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dqb0 dqb1 dqb2 dqb3 dqb4 dqb5 dqb6 dqb7 vbn vbc 0 fbdac_bank

* every unit is on at every step, two on each output, as the units of a running modulator are.
* a unit left off would pull its cascode drain to ground, and the leakage of its four swappers
* then added 1.1 % to the current and halved the output resistance of the rc-extracted bank at ff,
* 85 C and 1.32 V. over the eight steps each unit visits each output twice, and on each output the
* pairs close a triangle and a pentagon, so the eight sums of an output give its eight units.
* the gates are plain sources: gates that follow a swept node start at step 0 in a cold operating
* point and took twice the iterations at every other step
* step  OUTP   OUTN   OUTQP  OUTQN
* 0     0 2    1 6    4 7    3 5
* 1     1 5    0 3    6 7    2 4
* 2     4 7    2 5    1 3    0 6
* 3     1 6    4 5    0 2    3 7
* 4     0 3    1 7    4 6    2 5
* 5     2 3    0 6    1 5    4 7
* 6     5 7    2 4    0 3    1 6
* 7     4 6    3 7    2 5    0 1

* swapper gates at step 0, set again at each step in the control block
vd0 d0 0 {vdd}
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vdb0 db0 0 0
vdb1 db1 0 {vdd}
vdb2 db2 0 0
vdb3 db3 0 0
vdb4 db4 0 0
vdb5 db5 0 0
vdb6 db6 0 {vdd}
vdb7 db7 0 0
vdq0 dq0 0 0
vdq1 dq1 0 0
vdq2 dq2 0 0
vdq3 dq3 0 0
vdq4 dq4 0 {vdd}
vdq5 dq5 0 0
vdq6 dq6 0 0
vdq7 dq7 0 {vdd}
vdqb0 dqb0 0 0
vdqb1 dqb1 0 0
vdqb2 dqb2 0 0
vdqb3 dqb3 0 {vdd}
vdqb4 dqb4 0 0
vdqb5 dqb5 0 {vdd}
vdqb6 dqb6 0 0
vdqb7 dqb7 0 0

* master replica of one unit with its drain held at 0.6 V
* its gate is searched in the control block and then copied to vbn, because a feedback loop
* on vbn failed to converge against the rc-extracted bank at sf, -40 C, and a loop on the
* replica's own gate took 600 to 800 iterations at ff, 85 C and at ss, -40 C
vreplica_drain replica_drain 0 0.6
vreplica_gate replica_gate 0 0.35
vreplica_offset replica_cascode_gate replica_gate 0.2
xreplica_cascode replica_drain replica_cascode_gate replica_source 0 sg13_lv_nmos w=20u l=0.8u ng=4 m=1
xreplica_source replica_source replica_gate 0 0 sg13_lv_nmos w=30u l=7.2u ng=6 m=1

* bank bias: vbc is an ideal 0.2 V above vbn, so it follows the threshold and overdrive of the source devices over process and temperature
vbias vbn 0 0.35
vcascode vbc vbn 0.2
.control
set num_threads=1

* klu halves the run time on the rc-extracted bank; the test compares it with the default solver
option klu

* klu takes pivots down to a tenth of the column's largest. At the default of a thousandth the
* operating point at 0.75 V of the rc-extracted bank, units on OUTP and OUTN, failed gmin and source stepping and
* hung in the transient op past signoff's 30 minutes, where the default solver converged at once
option pivrel=0.1

* the units on each output at each step, the lower of the pair first
compose first_d values 0 1 4 1 0 2 5 4
compose second_d values 2 5 7 6 3 3 7 6
compose first_db values 1 0 2 4 1 0 2 3
compose second_db values 6 3 5 5 7 6 4 7
compose first_dq values 4 6 1 0 4 1 0 2
compose second_dq values 7 7 3 2 6 5 3 5
compose first_dqb values 3 2 0 3 2 4 1 0
compose second_dqb values 5 4 6 7 5 7 6 1
let supply = @vsup[dc]

* replica gate for 20 uA, coarse then fine, on the log of the current
save i(vreplica_drain)
dc vreplica_gate 0.26 0.5 0.04
let excess = ln(-i(vreplica_drain)/20e-6)
meas dc coarse_gate when excess=0
let low = coarse_gate - 0.004
let high = coarse_gate + 0.004
set low = $&low
set high = $&high
destroy all
dc vreplica_gate $low $high 0.002
let excess = ln(-i(vreplica_drain)/20e-6)
meas dc replica_gate when excess=0
set gate_voltage = $&replica_gate
destroy all
alter vreplica_gate dc = $gate_voltage
alter vbias dc = $gate_voltage
echo replica gate $gate_voltage V for 20 uA at a drain of 0.6 V

* one row of bank_steps.txt a step, with the gates, the currents and voltages of the outputs and
* the cascode drains, which gotbias.bank_figures turns into the figures of each unit
save v(held) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7)
save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
save v(dqb0) v(dqb1) v(dqb2) v(dqb3) v(dqb4) v(dqb5) v(dqb6) v(dqb7)
save i(voutp) i(voutn) i(voutqp) i(voutqn) v(outp) v(outn) v(outqp) v(outqn)
save v(xdut.x0.c) v(xdut.x1.c) v(xdut.x2.c) v(xdut.x3.c) v(xdut.x4.c) v(xdut.x5.c) v(xdut.x6.c) v(xdut.x7.c)
set wr_singlescale
set wr_vecnames

foreach vout 0.45 0.75
  alter vout dc = $vout
  foreach step 0 1 2 3 4 5 6 7
    foreach gate d db dq dqb
      foreach unit 0 1 2 3 4 5 6 7
        alter v$gate$unit dc = 0
      end
      let unit = first_{$gate}[$step]
      set unit = $&unit
      alter v$gate$unit dc = supply
      let unit = second_{$gate}[$step]
      set unit = $&unit
      alter v$gate$unit dc = supply
    end
    op
    wrdata bank_steps.txt v(held) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dqb0) v(dqb1) v(dqb2) v(dqb3) v(dqb4) v(dqb5) v(dqb6) v(dqb7) i(voutp) i(voutn) i(voutqp) i(voutqn) v(outp) v(outn) v(outqp) v(outqn) v(xdut.x0.c) v(xdut.x1.c) v(xdut.x2.c) v(xdut.x3.c) v(xdut.x4.c) v(xdut.x5.c) v(xdut.x6.c) v(xdut.x7.c)
    unset wr_vecnames
    set appendwrite
    destroy all
  end
end
.endc

.end
