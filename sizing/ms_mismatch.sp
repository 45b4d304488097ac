* ms_mismatch: unit source alone, 256 instances with their own mismatch

* figures: ms_area_um2 ms_vgs ms_mean_ua ms_sigma_pct ms_gmid ms_half_sigma_pct ms_quarter_sigma_pct
* figures: ms_coefficient_pct_um pooled_coefficient_pct_um pooled_avt_like_mv_um ms_sigma_pct_pooled
* figures: area_for_0p35_pct_um2 {ms_half,ms_quarter}_{area_um2,gmid}

.param wms=28u lms=5.75u
.lib cornerMOSlv.lib mos_tt_mismatch

.subckt source dd g
vsense dd d 0
xm d g 0 0 sg13_lv_nmos w={wms} l={lms} ng=4
.ends

.subckt row dd g
xc1 dd g source
xc2 dd g source
xc3 dd g source
xc4 dd g source
xc5 dd g source
xc6 dd g source
xc7 dd g source
xc8 dd g source
xc9 dd g source
xc10 dd g source
xc11 dd g source
xc12 dd g source
xc13 dd g source
xc14 dd g source
xc15 dd g source
xc16 dd g source
.ends

vd dd 0 0.25
vg g 0 0.3
xr1 dd g row
xr2 dd g row
xr3 dd g row
xr4 dd g row
xr5 dd g row
xr6 dd g row
xr7 dd g row
xr8 dd g row
xr9 dd g row
xr10 dd g row
xr11 dd g row
xr12 dd g row
xr13 dd g row
xr14 dd g row
xr15 dd g row
xr16 dd g row

.control
set num_threads=1

* chosen unit source first, then half and quarter area at the same w/l
set names = ( ms ms_half ms_quarter )
set widths = ( 28u 20u 14u )
set lengths = ( 5.75u 4.05u 2.875u )
set seeds = ( 11 12 13 )
set squares = 0
set k = 1

foreach name $names
  set wnow = $widths[$k]
  set lnow = $lengths[$k]
  alterparam wms = $wnow
  alterparam lms = $lnow

  * reset draws the mismatch again, each geometry from its own seed
  setseed $seeds[$k]
  reset

  * gate voltage for 20 uA mean
  dc vg 0.2 0.45 5m
  let mean_sweep = -i(vd) / 256
  meas dc vgs_hit when mean_sweep=20e-6
  let vlow = vgs_hit - 1m
  let vhigh = vgs_hit + 1m
  set vgs = $&vgs_hit
  set vlow = $&vlow
  set vhigh = $&vhigh

  * currents at that gate voltage, 1 mV each side for gm/ID
  dc vg $vlow $vhigh 1m
  let currents = vector(256)
  let total = -i(vd)
  let index = 0
  foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let id = i(v.xr{$r}.xc{$c}.vsense)
      let currents[index] = id[1]
      let index = index + 1
    end
  end

  * statistics
  let mean_id = mean(currents)
  let deviation = currents - mean_id
  let sigma_id = sqrt(mean(deviation * deviation) * 256 / 255)
  let sigma_pct = 100 * sigma_id / mean_id
  let gmid = (total[2] - total[0]) / 2m / total[1]
  let wum = $wnow * 1e6
  let lum = $lnow * 1e6
  let area = wum * lum
  let coefficient = sigma_pct * sqrt(area)
  let avt_like = 10 * coefficient / gmid
  let mean_ua = mean_id * 1e6
  let sigma_ua = sigma_id * 1e6

  echo {$name}_w_um = $&wum
  echo {$name}_l_um = $&lum
  echo {$name}_area_um2 = $&area
  echo {$name}_vgs = $vgs
  echo {$name}_samples = 256
  echo {$name}_mean_ua = $&mean_ua
  echo {$name}_sigma_ua = $&sigma_ua
  echo {$name}_sigma_pct = $&sigma_pct
  echo {$name}_gmid = $&gmid
  echo {$name}_coefficient_pct_um = $&coefficient
  echo {$name}_avt_like_mv_um = $&avt_like

  * shell variables outlive the plots
  let squares = $squares + coefficient * coefficient
  set squares = $&squares
  if $k = 1
    set area_ms = $&area
    set gmid_ms = $&gmid
  end
  let k = $k + 1
  set k = $&k
end

* pooled over the three geometries, 768 samples at nearly the same gm/ID
let pooled = sqrt($squares / 3)
let pooled_avt_like = 10 * pooled / $gmid_ms
let sigma_pooled = pooled / sqrt($area_ms)
let area_target = (pooled / 0.35)^2
echo pooled_samples = 768
echo pooled_coefficient_pct_um = $&pooled
echo pooled_avt_like_mv_um = $&pooled_avt_like
echo ms_sigma_pct_pooled = $&sigma_pooled
echo area_for_0p35_pct_um2 = $&area_target
.endc

.end
