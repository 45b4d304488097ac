* swapper_drop: drop across the swapper that is on, 20 uA, vout 0.45 V

* figures: {ss_m40_1v08,tt_27_1v08,ff_85_1v32}_swapper_{drop_mv,four_fingers_drop_mv,17u_drop_mv,4u_drop_mv,
* figures:   vgs,vth,four_fingers_vth}

.control
set num_threads=1

set cases = ( ss_m40_1v08 tt_27_1v08 ff_85_1v32 )
set corners = ( ss tt ff )
set temps = ( -40 27 85 )
set supplies = ( 1.08 1.08 1.32 )
set k = 1

foreach case $cases
  * .lib takes no parameter, so the corner line is written out and the circuit read again
  echo .lib cornerMOSlv.lib mos_$corners[$k] > corner.inc
  source swapper.cir
  option temp = $temps[$k]
  alter vd dc = $supplies[$k]
  op

  let drop_mv = 1000 * (v(outp) - v(tail))
  let drop_four_mv = 1000 * (v(outp) - v(tail_four))
  let drop_start_mv = 1000 * (v(outp) - v(tail_start))
  let drop_small_mv = 1000 * (v(outp) - v(tail_small))
  let vgs = v(d) - v(tail)
  let vth = @n.xmp.nsg13_lv_nmos[vth]
  let vth_four = @n.xmp_four.nsg13_lv_nmos[vth]
  echo {$case}_swapper_drop_mv = $&drop_mv
  echo {$case}_swapper_four_fingers_drop_mv = $&drop_four_mv
  echo {$case}_swapper_17u_drop_mv = $&drop_start_mv
  echo {$case}_swapper_4u_drop_mv = $&drop_small_mv
  echo {$case}_swapper_vgs = $&vgs
  echo {$case}_swapper_vth = $&vth
  echo {$case}_swapper_four_fingers_vth = $&vth_four
  remcirc

  let k = $k + 1
  set k = $&k
end
.endc

.end
