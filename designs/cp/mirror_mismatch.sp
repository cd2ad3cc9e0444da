NMOS mirror at the charge pump's example size under the kit's mismatch model
* Output current spread of a 4/1 um sg13_lv_nmos mirror at tt, 27 C, 200 samples with a fixed seed.
* The output drain is held at 0.6 V, the middle of the pump's output range, so the mean also
* carries the systematic error of the unequal drain voltages.
.lib cornerMOSlv.lib mos_tt_mismatch
.param iref=10u
Iref vdd d1 {iref}
Vdd vdd 0 1.2
Vout d2 0 0.6
XM1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u ng=1
XM2 d2 d1 0 0 sg13_lv_nmos w=4u l=1u ng=1
.control
set num_threads=1
let runs = 200
foreach current 2u 10u 20u
  setseed 17
  alterparam iref = $current
  let output = vector(runs)
  let index = 0
  while index < runs
    mc_source
    op
    let output[index] = -i(Vout)
    let index = index + 1
  end
  let mean_ua = 1e6 * mean(output)
  let sigma_pct = 100 * sqrt(mean((output - mean(output))^2)) / mean(output)
  let three_sigma_pct = 3 * sigma_pct
  echo "iref = $current"
  print mean_ua sigma_pct three_sigma_pct
end
.endc
.end
