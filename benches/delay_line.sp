delay line bit period and ckb high and low time per code, with the bias cell and the comparator as load

vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_load vdd_load 0 {vdd}
vref_p vrefp_source 0 {vrefp}
rref_p vrefp_source vrefp 100
vref_n vrefn_source 0 {vrefn}
rref_n vrefn_source vrefn 100

xbias vrefp vrefn vcm ibias_dl vdd_bias 0 bias

* ring_en from the controller, drive from phases
venable enable_source 0 pwl(0 0 2n 0 3n {vdd})
renable enable_source ring_en 100
vdrive drive_source 0 pwl(0 0 5n 0 6n {vdd})
rdrive drive_source drive 100

vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xdelay ring_en drive code3 code2 code1 code0 ckb ibias_dl vdd 0 delay_line

* comparator clock input and its routing
xload vcm vcm ckb dec vdd_load 0 comparator
cwire ckb 0 15f

.control
set num_threads=1
let tbit = vector(16)
let high = vector(16)
let low = vector(16)
let failed = 0
let supply = @vsupply[dc]
let reference_p = @vref_p[dc]
let reference_n = @vref_n[dc]
let power_dl = 0
let power_bias = 0
let power_reference = 0
let level = supply / 2
let code = 0
while code < 16
  alter vcode0 dc = supply * (code % 2)
  alter vcode1 dc = supply * (floor(code / 2) % 2)
  alter vcode2 dc = supply * (floor(code / 4) % 2)
  alter vcode3 dc = supply * (floor(code / 8) % 2)
  tran 0.05n 140n

  * a failed measure keeps its old value, so each starts from -1
  let second = -1
  let third = -1
  let fourth = -1
  let second_fall = -1
  let third_fall = -1
  meas tran second when v(ckb)=$&level rise=2
  meas tran second_fall when v(ckb)=$&level fall=2
  meas tran third when v(ckb)=$&level rise=3
  meas tran third_fall when v(ckb)=$&level fall=3
  meas tran fourth when v(ckb)=$&level rise=4
  if second < 0 or second_fall < second or third < second_fall or third_fall < third or fourth < third_fall
    let failed = failed + 1
  end
  let tbit[code] = (fourth - second) / 2
  let high[code] = (second_fall - second + third_fall - third) / 2
  let low[code] = (third - second_fall + fourth - third_fall) / 2
  if code = 8
    meas tran supply_dl avg i(vsupply) from=6n to=140n
    meas tran supply_bias avg i(vsupply_bias) from=6n to=140n
    meas tran supply_ref avg i(vref_p) from=6n to=140n
    meas tran return_ref avg i(vref_n) from=6n to=140n
    let power_dl = -supply_dl * supply
    let power_bias = -supply_bias * supply
    let power_reference = -supply_ref * reference_p - return_ref * reference_n
  end
  let code = code + 1
end
let steps = tbit[1,15] - tbit[0,14]
let tbit0_ns = tbit[0] * 1e9
let tbit8_ns = tbit[8] * 1e9
let tbit15_ns = tbit[15] * 1e9
let high8_ns = high[8] * 1e9
let low8_ns = low[8] * 1e9
let high_min_ns = vecmin(high) * 1e9
let max_step_ns = vecmax(steps) * 1e9
let min_step_ns = vecmin(steps) * 1e9
let monotonic = 0
if min_step_ns > 0
  let monotonic = 1
end
if failed > 0
  echo error: ckb edges missing at $&failed codes
  let high_min_ns = -1
  let monotonic = 0
end
let power_dl_uw = power_dl * 1e6
let power_bias_uw = power_bias * 1e6
let power_reference_uw = power_reference * 1e6
print tbit * 1e9 high * 1e9 low * 1e9
echo tbit0_ns = $&tbit0_ns
echo tbit8_ns = $&tbit8_ns
echo tbit15_ns = $&tbit15_ns
echo high8_ns = $&high8_ns
echo low8_ns = $&low8_ns
echo high_min_ns = $&high_min_ns
echo max_step_ns = $&max_step_ns
echo min_step_ns = $&min_step_ns
echo monotonic = $&monotonic
echo power_dl_uw = $&power_dl_uw
echo power_bias_uw = $&power_bias_uw
echo power_reference_uw = $&power_reference_uw
.endc
.end
