fbdac_bank unit currents, output resistance and swapper drop

* path under test, 0 for outp and outn (gates d and db) or 1 for outqp and outqn (gates dq and dqb)
* the default serves decks that set no path. signoff repeats its own .param after the deck and ngspice
* keeps the last definition, so the value that signoff passes wins
.param path=0
vpath selected_path 0 {path}

* supply, and the four outputs held at one swept voltage through zero-volt ammeters
vsup vdd 0 {vdd}
vout held 0 0.6
voutp outp held 0
voutn outn held 0
voutqp outqp held 0
voutqn outqn held 0

* bank under test
xdut outp outn outqp outqn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dqb0 dqb1 dqb2 dqb3 dqb4 dqb5 dqb6 dqb7 vbn vbc 0 fbdac_bank

* swapper gates, set by the control block
vd0 d0 0 {vdd*(1 - path)}
vd1 d1 0 {vdd*(1 - path)}
vd2 d2 0 {vdd*(1 - path)}
vd3 d3 0 {vdd*(1 - path)}
vd4 d4 0 {vdd*(1 - path)}
vd5 d5 0 {vdd*(1 - path)}
vd6 d6 0 {vdd*(1 - path)}
vd7 d7 0 {vdd*(1 - path)}
vdb0 db0 0 0
vdb1 db1 0 0
vdb2 db2 0 0
vdb3 db3 0 0
vdb4 db4 0 0
vdb5 db5 0 0
vdb6 db6 0 0
vdb7 db7 0 0
vdq0 dq0 0 {vdd*path}
vdq1 dq1 0 {vdd*path}
vdq2 dq2 0 {vdd*path}
vdq3 dq3 0 {vdd*path}
vdq4 dq4 0 {vdd*path}
vdq5 dq5 0 {vdd*path}
vdq6 dq6 0 {vdd*path}
vdq7 dq7 0 {vdd*path}
vdqb0 dqb0 0 0
vdqb1 dqb1 0 0
vdqb2 dqb2 0 0
vdqb3 dqb3 0 0
vdqb4 dqb4 0 0
vdqb5 dqb5 0 0
vdqb6 dqb6 0 0
vdqb7 dqb7 0 0

* master replica of one unit with its drain held at 0.6 V
* its gate is searched in the control block and then copied to vbn, because a feedback loop
* on vbn failed to converge against the rc-extracted bank at sf, -40 C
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
* operating point at 0.75 V on path 0 of the rc-extracted bank failed gmin and source stepping and
* hung in the transient op past signoff's 30 minutes, where the default solver converged at once
option pivrel=0.1

* only the vectors that the figures use are kept, which saves memory and time on the rc-extracted bank
save i(vreplica_drain) i(voutp) i(voutn) i(voutqp) i(voutqn) v(outp) v(outn) v(outqp) v(outqn)
save v(xdut.x0.c) v(xdut.x1.c) v(xdut.x2.c) v(xdut.x3.c) v(xdut.x4.c) v(xdut.x5.c) v(xdut.x6.c) v(xdut.x7.c)

* outputs and gates of the path
let selected = @vpath[dc]
if selected = 0
  set output = out
  set gate = d
  set parked_gate = dq
else
  if selected = 1
    set output = outq
    set gate = dq
    set parked_gate = d
  else
    echo Error: path $&selected is neither 0 nor 1
    quit 1
  end
end

* replica gate for 20 uA, coarse then fine
dc vreplica_gate 0.24 0.5 0.02
let replica_ua = -i(vreplica_drain)*1e6
meas dc coarse_gate when replica_ua=20
let low = coarse_gate - 0.01
let high = coarse_gate + 0.01
set low = $&low
set high = $&high
destroy all
dc vreplica_gate $low $high 0.002
let replica_ua = -i(vreplica_drain)*1e6
meas dc replica_gate when replica_ua=20
set gate_voltage = $&replica_gate
destroy all
alter vreplica_gate dc = $gate_voltage
alter vbias dc = $gate_voltage
echo replica gate $gate_voltage V for 20 uA at a drain of 0.6 V
* bank biased from the replica

let supply = @vsup[dc]

* two units a step: unit k alone on the path's p output and unit k+4 alone on its n output,
* the other six parked on the other path's n output, so 8 steps give every unit on both sides
setplot const
let currents_p = vector(8)
let currents_n = vector(8)
let rout_p = 0
let rout_n = 0
let squares = 0

foreach vout 0.45 0.75
  let const.currents_p = vector(8)*0
  let const.currents_n = vector(8)*0
  foreach k 0 1 2 3 4 5 6 7
    let partner = $k + 4 - 8*floor(($k + 4)/8)
    set partner = $&partner
    foreach j 0 1 2 3 4 5 6 7
      alter v$gate$j dc = 0
      alter v{$gate}b$j dc = 0
      alter v$parked_gate$j dc = 0
      alter v{$parked_gate}b$j dc = supply
    end
    foreach j $k $partner
      alter v{$parked_gate}b$j dc = 0
    end
    alter v$gate$k dc = supply
    alter v{$gate}b$partner dc = supply

    * output resistance from the small-signal conductance at vout. A difference of two dc
    * currents over a step reads 0.2 nA against 20 uA at 40 Mohm, which is below what the
    * solver settles, and it turned negative at one unit in some extractions
    alter vout dc = $vout
    alter @vout[acmag] = 1
    ac lin 1 1 1
    let const.rout_p = 1/real(-i(v{$output}p))/1e6
    let const.rout_n = 1/real(-i(v{$output}n))/1e6
    alter @vout[acmag] = 0

    * unit currents and swapper drops at vout
    op

    * probes written out in full, because signoff renames only literal inner nets
    let cascode_drain = vector(8)
    let cascode_drain[0] = v(xdut.x0.c)
    let cascode_drain[1] = v(xdut.x1.c)
    let cascode_drain[2] = v(xdut.x2.c)
    let cascode_drain[3] = v(xdut.x3.c)
    let cascode_drain[4] = v(xdut.x4.c)
    let cascode_drain[5] = v(xdut.x5.c)
    let cascode_drain[6] = v(xdut.x6.c)
    let cascode_drain[7] = v(xdut.x7.c)

    let on_n = 0
    foreach side p n
      set unit = $k
      if on_n
        set unit = $partner
      end
      let on_n = 1
      let current = -i(v$output$side)
      let unit_ua = current*1e6
      let rout = const.rout_$side
      let drop = (v($output$side) - cascode_drain[$unit])*1e3
      let const.currents_{$side}[$unit] = unit_ua
      echo unit $unit to $output$side at $vout V
      echo unit_current_ua = $&unit_ua
      echo rout_mohm = $&rout

      * the swapper leaves triode near the top of the range, where its drop costs no headroom
      if $vout lt 0.6
        echo swapper_drop_mv = $&drop
      else
        echo swapper drop $&drop mV at the top of the range is not judged
      end
    end
    destroy all
  end

  foreach side p n
    let spread = (vecmax(const.currents_$side) - vecmin(const.currents_$side))/mean(const.currents_$side)*100
    echo eight units to $output$side at $vout V
    echo spread_pct = $&spread

    * each unit's deviation from the mean of the eight, which takes out the replica's own mismatch
    let deviation = const.currents_$side/mean(const.currents_$side) - 1
    let const.squares = const.squares + 8*mean(deviation*deviation)
  end
end

* one figure a sample for the mismatch row: sample standard deviation of the eight units
* over their mean (7 degrees of freedom), pooled over both sides and both output voltages
let own_sigma = sqrt(const.squares/(4*7))*100
echo eight units over their mean on both sides at 0.45 and 0.75 V
echo own_sigma_pct = $&own_sigma
.endc

.end
