comparator testbench: noise estimate, offset search, recovery from a 0.375 V step

.csparam vdd_c = {vdd}
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* supplies, comparator on its own so its power reads alone
vsupply vdd 0 {vdd}
vsupply_cmp vdd_cmp 0 {vdd}

* reference and bias
vref_p ref_p 0 {vrefp}
vref_n ref_n 0 {vrefn}
rref_p ref_p vrefp 100
rref_n ref_n vrefn 100
xbias vrefp vrefn vcm ibias_cmp ibias_dl vdd 0 bias
xm_delay_bias ibias_dl ibias_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input through 100 ohm into the dac capacitance
* source resistors are noiseless so that .noise reads the comparator alone
vin_cm in_cm 0 {vcmi}
vin_diff in_diff 0 dc 0 ac 1 pwl(0 0 1n 0)
ein_p in_p_source in_cm in_diff 0 0.5
ein_n in_n_source in_cm in_diff 0 -0.5
rin_p in_p_source in_p_dac 100 noisy=0
rin_n in_n_source in_n_dac 100 noisy=0
cdac_p in_p_dac 0 2.7p
cdac_n in_n_dac 0 2.7p
vprobe_p in_p_dac inp 0
vprobe_n in_n_dac inn 0

* bit clock as from the delay line, 16 ns period
* ckb_hold lifts ckb to vdd for the latch noise operating point only
vckb ckb_pulse 0 pulse(0 {vdd} 2n 0.3n 0.3n 7.7n 16n)
vckb_hold ckb ckb_pulse dc 0

xdut inp inn ckb dec ibias_cmp vdd_cmp 0 comparator
* controller input and wiring
cdec dec 0 5f

* latch noise fixture, open (1 Tohm) except in the last analysis
* it drives the latch inputs from latch_diff and holds the latch nodes at vdd
vlatch_cm latch_cm 0 dc 1.3
vlatch_diff latch_diff 0 dc 0 ac 1
elatch_p latch_p latch_cm latch_diff 0 0.5
elatch_n latch_n latch_cm latch_diff 0 -0.5
rforce_amp_p latch_p xdut.amp_p 1e12 noisy=0
rforce_amp_n latch_n xdut.amp_n 1e12 noisy=0
rforce_int_set vdd_cmp xdut.int_set 1e12 noisy=0
rforce_int_reset vdd_cmp xdut.int_reset 1e12 noisy=0
rforce_set vdd_cmp xdut.set_n 1e12 noisy=0
rforce_reset vdd_cmp xdut.reset_n 1e12 noisy=0

.control
set num_threads=1

* every vector is declared here, in the const plot, so that it outlives
* the analysis plots
let vdd_v = vdd_c
let half = vdd_v/2
let failed = 0
let amp_cm = 0
let a0 = 0
let cin_ff = 0
let preamp_noise = 0
let latch_noise = 0
let low = -10m
let high = 10m
let middle = 0
let d_low = 0
let d_high = 0
let d_end = 0
let wrong = 0
let offset = 0
let k = 0
let lsb_quarter = 0.37m
let polarity = 1
let final = 0
let start = 0
let d_short = 0
let d_long = 0
let trial = 0
let t1 = 0
let t2 = 0
let recovery = 0
let decision = 0
let power = 0
let supply = 0
let t_cross = 0
let t_found = 0
let t_int = 0
let level = vdd_v - 0.4

* preamplifier gain, input capacitance and noise, ckb low
op
let amp_cm = v(xdut.amp_p)
ac dec 20 1k 100g
let a0 = mag(v(xdut.amp_p,xdut.amp_n))[0]
ac lin 1 10meg 10meg
let cin_ff = 1e15*imag(i(vprobe_p)/v(inp))/(2*pi*10e6)
noise v(xdut.amp_p,xdut.amp_n) vin_diff dec 20 1k 100g
let preamp_noise = onoise_total/a0

* offset: bisection over single decisions, each from a fresh operating point
alter vin_diff dc = $&low
alter @vin_diff[pwl] = [ 0 $&low 30n $&low ]
tran 20p 9.9n
let d_low = v(dec)[length(v(dec))-1]
alter vin_diff dc = $&high
alter @vin_diff[pwl] = [ 0 $&high 30n $&high ]
tran 20p 9.9n
let d_high = v(dec)[length(v(dec))-1]
if d_low gt half
  let failed = 1
  echo "offset search: dec is high at -10 mV"
end
if d_high lt half
  let failed = 1
  echo "offset search: dec is low at +10 mV"
end
if failed = 0
  let k = 0
  while k lt 16
    let middle = (low + high)/2
    alter vin_diff dc = $&middle
    alter @vin_diff[pwl] = [ 0 $&middle 30n $&middle ]
    tran 20p 9.9n
    let d_end = v(dec)[length(v(dec))-1]
    if d_end gt half
      let high = middle
    else
      let low = middle
    end
    let k = k + 1
  end
  let offset = (low + high)/2
  let offset_mv = offset*1e3
  echo "offset_mv = $&offset_mv"
end

* recovery: the first decision sees the large input, the step comes
* during ckb low and the second ckb edge (18.15 ns) decides the residual
* dac capacitance is removed so that dac settling is not counted here
alter cdac_p = 1e-18
alter cdac_n = 1e-18
while polarity gt -2
  if failed = 0
    let final = offset - polarity*lsb_quarter
    let start = final + polarity*0.375
    let d_short = 0.5n
    let d_long = 7.3n
    let t1 = 18.15n - d_long - 0.5n
    let t2 = t1 + 1n
    alter vin_diff dc = $&start
    alter @vin_diff[pwl] = [ 0 $&start $&t1 $&start $&t2 $&final 40n $&final ]
    tran 20p 25.9n
    let d_end = v(dec)[length(v(dec))-1]
    let wrong = (polarity gt 0)*(d_end gt half) + (polarity lt 0)*(d_end lt half)
    if wrong gt 0
      let failed = 1
      echo "recovery search: wrong decision with the step 7.3 ns ahead of ckb"
    end
  end
  if failed = 0
    let t_cross = -1
    meas tran t_cross when v(dec)=half cross=1 td=18.15n > /dev/null
    let t_found = t_cross - 18.15n
    if t_found lt 0
      let failed = 1
      echo "decision time: dec did not switch after the second ckb edge"
    end
    if t_found gt decision
      let decision = t_found
    end
    let t_cross = -1
    if polarity gt 0
      meas tran t_cross when v(xdut.reset_n)=level fall=1 td=18.15n > /dev/null
    else
      meas tran t_cross when v(xdut.set_n)=level fall=1 td=18.15n > /dev/null
    end
    let t_int = t_cross - 18.15n
    if t_int lt 0
      let failed = 1
      echo "integration window: the latch did not switch"
    end
    let supply = 0
    meas tran supply avg i(vsupply_cmp) from=2.15n to=18.15n > /dev/null
    let t_found = 0 - vdd_v*supply
    if t_found gt power
      let power = t_found
    end
  end
  if failed = 0
    let k = 0
    while k lt 10
      let trial = (d_short + d_long)/2
      let t1 = 18.15n - trial - 0.5n
      let t2 = t1 + 1n
      alter vin_diff dc = $&start
      alter @vin_diff[pwl] = [ 0 $&start $&t1 $&start $&t2 $&final 40n $&final ]
      tran 20p 25.9n
      let d_end = v(dec)[length(v(dec))-1]
      let wrong = (polarity gt 0)*(d_end gt half) + (polarity lt 0)*(d_end lt half)
      if wrong gt 0
        let d_short = trial
      else
        let d_long = trial
      end
      let k = k + 1
    end
    if d_long gt recovery
      let recovery = d_long
    end
  end
  let polarity = polarity - 2
end
if failed = 0
  let recovery_ns = recovery*1e9
  let decision_ns = decision*1e9
  let power_uw = power*1e6
  echo "recovery_ns = $&recovery_ns"
  echo "decision_ns = $&decision_ns"
  echo "power_uw = $&power_uw"
end

* latch noise: the latch input pair at the start of evaluation, driven
* from latch_diff with the latch nodes held at vdd, then weighted by the
* integration window t_int (sinc squared) and divided by the preamp gain
if failed = 0
  alter rforce_amp_p = 1m
  alter rforce_amp_n = 1m
  alter rforce_int_set = 1m
  alter rforce_int_reset = 1m
  alter rforce_set = 1m
  alter rforce_reset = 1m
  alter vckb_hold dc = $&vdd_v
  alter vlatch_cm dc = $&amp_cm
  op
  noise v(xdut.int_set,xdut.int_reset) vlatch_diff dec 20 1k 100g
  setplot previous
  let window = (sin(pi*frequency*t_int)/(pi*frequency*t_int))^2
  let area = integ(inoise_spectrum^2*window)
  let latch_noise = sqrt(area[length(area)-1])

  echo "estimate: preamplifier noise over its bandwidth, plus latch noise over its integration window"
  let pre_mv = preamp_noise*1e3
  let latch_mv = latch_noise*1e3/a0
  let t_int_ns = t_int*1e9
  echo "preamplifier $&pre_mv mV, latch $&latch_mv mV referred through gain $&a0, window $&t_int_ns ns"
  let noise_mv = sqrt(pre_mv^2 + latch_mv^2)
  echo "noise_mv = $&noise_mv"
end
echo "preamp_gain = $&a0"
echo "cin_ff = $&cin_ff"
.endc

.end
