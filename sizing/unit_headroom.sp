* unit_headroom: one unit at vout 0.45 V and VDD 1.08 V, 20 uA

* figures: {tt_27,ss_m40,ss_85,ff_m40,ff_85,sf_85,fs_m40}_{vbn,vbc,unit_ua,swapper_drop_mv,
* figures:   ms_vds,ms_vdsat,ms_margin,ms_gmid,mc_vds,mc_vdsat,mc_margin,mc_gmid,
* figures:   rout_mohm,fixed_ms_margin,fixed_mc_margin,fixed_rout_mohm}

.control
set num_threads=1

set cases = ( tt_27 ss_m40 ss_85 ff_m40 ff_85 sf_85 fs_m40 )
set corners = ( tt ss ss ff ff sf fs )
set temps = ( 27 -40 85 -40 85 85 -40 )
set k = 1

foreach case $cases
  * .lib takes no parameter, so the corner line is written out and the circuit read again
  echo .lib cornerMOSlv.lib mos_$corners[$k] > corner.inc
  source unit.cir
  option temp = $temps[$k]
  save all @n.xms.nsg13_lv_nmos[vsat] @n.xmc.nsg13_lv_nmos[vsat]

  * vbn for 20 uA, then vbc for equal vds - vdsat on ms and mc, twice over
  set pass = 1
  while $pass <= 3
    dc vbn 0.15 0.7 1m
    let unit = -i(voutp)
    meas dc vbn_hit when unit=20e-6
    set vbn_now = $&vbn_hit
    alter vbn dc = $vbn_now
    if $pass < 3
      dc vbc 0.35 1.08 1m
      let balance = @n.xms.nsg13_lv_nmos[vsat] - @n.xmc.nsg13_lv_nmos[vsat]
      meas dc vbc_hit when balance=0
      set vbc_now = $&vbc_hit
      alter vbc dc = $vbc_now
    end
    let pass = $pass + 1
    set pass = $&pass
  end
  if $k = 1
    set vbc_typical = $vbc_now
  end

  * operating point with tracking vbc
  op
  let unit_ua = -1e6 * i(voutp)
  let drop_mv = 1000 * (v(outp) - v(tail))
  let ms_vds = v(ms_drain)
  let ms_vdsat = @n.xms.nsg13_lv_nmos[vdss]
  let ms_margin = @n.xms.nsg13_lv_nmos[vsat]
  let ms_gmid = @n.xms.nsg13_lv_nmos[gm] / @n.xms.nsg13_lv_nmos[ids]
  let mc_vds = v(tail) - v(ms_drain)
  let mc_vdsat = @n.xmc.nsg13_lv_nmos[vdss]
  let mc_margin = @n.xmc.nsg13_lv_nmos[vsat]
  let mc_gmid = @n.xmc.nsg13_lv_nmos[gm] / @n.xmc.nsg13_lv_nmos[ids]
  echo {$case}_vbn = $vbn_now
  echo {$case}_vbc = $vbc_now
  echo {$case}_unit_ua = $&unit_ua
  echo {$case}_swapper_drop_mv = $&drop_mv
  echo {$case}_ms_vds = $&ms_vds
  echo {$case}_ms_vdsat = $&ms_vdsat
  echo {$case}_ms_margin = $&ms_margin
  echo {$case}_ms_gmid = $&ms_gmid
  echo {$case}_mc_vds = $&mc_vds
  echo {$case}_mc_vdsat = $&mc_vdsat
  echo {$case}_mc_margin = $&mc_margin
  echo {$case}_mc_gmid = $&mc_gmid

  * output resistance, vout stepped 5 mV each side
  dc voutp 0.445 0.455 5m
  let unit = -i(voutp)
  let rout_mohm = 10m / (unit[2] - unit[0]) / 1e6
  echo {$case}_rout_mohm = $&rout_mohm

  * same corner with vbc held at its typical value, vbn found again
  alter vbc dc = $vbc_typical
  dc vbn 0.15 0.7 1m
  let unit = -i(voutp)
  meas dc vbn_hit when unit=20e-6
  set vbn_fixed = $&vbn_hit
  alter vbn dc = $vbn_fixed
  op
  let ms_margin = @n.xms.nsg13_lv_nmos[vsat]
  let mc_margin = @n.xmc.nsg13_lv_nmos[vsat]
  echo {$case}_fixed_vbc = $vbc_typical
  echo {$case}_fixed_ms_margin = $&ms_margin
  echo {$case}_fixed_mc_margin = $&mc_margin
  dc voutp 0.445 0.455 5m
  let unit = -i(voutp)
  let rout_mohm = 10m / (unit[2] - unit[0]) / 1e6
  echo {$case}_fixed_rout_mohm = $&rout_mohm
  remcirc

  let k = $k + 1
  set k = $&k
end
.endc

.end
