comparator testbench: offset, noise estimate, recovery, and the sweep that scripts/comparator_measure.py reads

.csparam vdd_c = {vdd}
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

vsupply_cmp vdd_cmp 0 {vdd}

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

* bit clock, 5 ns high and 9 ns low, the shortest low phase the cell must reset in
* ckb_hold lifts ckb to vdd for the noise operating points only
vckb ckb_pulse 0 pulse(0 {vdd} 2n 0.3n 0.3n 4.7n 14n)
vckb_hold ckb ckb_pulse dc 0

xdut inp inn ckb dec vdd_cmp 0 comparator
* controller input and wiring
cdec dec 0 5f

* The preamplifier outputs and the sources of its inverter pair keep their charge from one
* decision to the next and have no dc path. Every run starts them near where decisions leave
* them at tt, since an operating point would otherwise take them from the previous run.
.ic v(xdut.out_p)=0.8 v(xdut.out_n)=0.8 v(xdut.src_p)=1.27 v(xdut.src_n)=0.49 v(dec)=0

* freezing fixture, open (1 Tohm) except in the noise analyses
vfreeze_cm freeze_cm 0 dc 0.9
vfreeze_diff freeze_diff 0 dc 0 ac 1
efreeze_p freeze_p freeze_cm freeze_diff 0 0.5
efreeze_n freeze_n freeze_cm freeze_diff 0 -0.5
rforce_out_p freeze_p xdut.out_p 1e12 noisy=0
rforce_out_n freeze_n xdut.out_n 1e12 noisy=0
vfreeze_top freeze_top 0 dc 1.8
vfreeze_bottom freeze_bottom 0 dc 0
rforce_top freeze_top xdut.vddr 1e12 noisy=0
rforce_bottom freeze_bottom xdut.vssr 1e12 noisy=0
rforce_enable vdd_cmp xdut.amp_en 1e12 noisy=0
rforce_enable_b 0 xdut.amp_en_b 1e12 noisy=0
rforce_int_set vdd_cmp xdut.int_set 1e12 noisy=0
rforce_int_reset vdd_cmp xdut.int_reset 1e12 noisy=0
rforce_set vdd_cmp xdut.set_n 1e12 noisy=0
rforce_reset vdd_cmp xdut.reset_n 1e12 noisy=0

.control
set num_threads=1
set filetype=binary

* every vector lives in the const plot, so that it outlives the analysis plots
let vdd_v = vdd_c
let half = vdd_v/2
let period = 14n
let first_edge = 2.15n
let lsb = 1.465m
let failed = 0
let k = 0
let t_edge = 0
let t_cross = 0
let t_latch = 0
let t_enable = 0
let t_mid = 0
let charge = 0
let value = 0
let start = 0
let cin_ff = 0
let gain = 0
let out_plus = 0
let out_minus = 0
let out_p_mid = 0
let out_n_mid = 0
let top_mid = 0
let bottom_mid = 0
let out_cm_latch = 0
let window_fia = 0
let window_latch = 0
let fia_noise = 0
let latch_noise = 0
let d_end = 0
let low = -2m
let high = 2m
let middle = 0
let offset = 0
let wrong = 0
let polarity = 1
let final = 0
let d_short = 0
let d_long = 0
let trial = 0
let t1 = 0
let t2 = 0
let recovery = 0
let level = vdd_v - 0.4

* sweep
* Four warm-up decisions, the last at +10 mV, then each amplitude at -a and +a, so that
* dec changes at every decision. The input moves 2.35 ns into each low phase.
let warm = 4
compose amplitudes values 0.1m 0.1465m 0.25m 0.36625m 1m 2.5m 5m 10m 25m 50m 100m
let count = length(amplitudes)
let cycles = warm + 2*count
let inputs = vector(cycles)
let k = 0
while k lt warm
  let inputs[k] = -10m
  let k = k + 1
end
let inputs[warm-1] = 10m
let k = 0
while k lt count
  let inputs[warm + 2*k] = -amplitudes[k]
  let inputs[warm + 1 + 2*k] = amplitudes[k]
  let k = k + 1
end
let value = inputs[0]
set points = "0 $&value"
let k = 1
while k lt cycles
  let t1 = first_edge + period*k - 6.65n
  let t2 = t1 + 0.5n
  let start = inputs[k-1]
  let value = inputs[k]
  set points = "$points $&t1 $&start $&t2 $&value"
  let k = k + 1
end
let stop = first_edge + period*cycles + 1n
alter @vin_diff[pwl] = [ $points ]
tran 20p $&stop
write comparator_sweep.raw v(ckb) v(dec) v(inp) v(inn) v(xdut.clk_latch) i(vsupply_cmp)

* schedule of the measured decisions, for the post script
echo "# vdd (V), then one line a decision: nominal ckb edge (s), input difference (V)" > comparator_schedule.txt
echo "$&vdd_v" >> comparator_schedule.txt
let k = warm
while k lt cycles
  let t_edge = first_edge + period*k
  let value = inputs[k]
  echo "$&t_edge $&value" >> comparator_schedule.txt
  let k = k + 1
end

* input capacitance: charge into inp for the 20 mV step ahead of the last warm-up
* decision, less the charge of the same window one period earlier
let t1 = first_edge + (warm-2)*period - 7n
let t2 = t1 + 6.5n
meas tran charge integ i(vprobe_p) from=$&t1 to=$&t2 > /dev/null
let value = charge
let t1 = t1 + period
let t2 = t2 + period
meas tran charge integ i(vprobe_p) from=$&t1 to=$&t2 > /dev/null
let cin_ff = 1e15*(charge - value)/10m

* preamplifier gain at the latch edge from the decisions at -1 mV and +1 mV, and the
* operating points of the noise estimate from the decision at +0.25 LSB
let out_diff = v(xdut.out_p) - v(xdut.out_n)
let k = warm
while k lt cycles
  let t_edge = first_edge + period*k
  let value = inputs[k]
  let t_latch = -1
  meas tran t_latch when v(xdut.clk_latch)=$&half rise=1 td=$&t_edge > /dev/null
  if t_latch lt 0
    let failed = 1
    echo "sweep: the latch clock did not rise after decision $&k"
  end
  if failed = 0 and abs(value) gt 0.99m and abs(value) lt 1.01m
    meas tran start find out_diff at=$&t_latch > /dev/null
    if value gt 0
      let out_plus = start
    else
      let out_minus = start
    end
  end
  if failed = 0 and value gt 0.24*lsb and value lt 0.26*lsb
    let t_enable = -1
    meas tran t_enable when v(xdut.amp_en)=$&half rise=1 td=$&t_edge > /dev/null
    let window_fia = t_latch - t_enable
    let t_mid = t_enable + window_fia/2
    meas tran out_p_mid find v(xdut.out_p) at=$&t_mid > /dev/null
    meas tran out_n_mid find v(xdut.out_n) at=$&t_mid > /dev/null
    meas tran top_mid find v(xdut.vddr) at=$&t_mid > /dev/null
    meas tran bottom_mid find v(xdut.vssr) at=$&t_mid > /dev/null
    meas tran out_cm_latch find v(xdut.out_p) at=$&t_latch > /dev/null
    let t_cross = -1
    meas tran t_cross when v(xdut.set_n)=$&level fall=1 td=$&t_latch > /dev/null
    let window_latch = t_cross - t_latch
    if t_enable lt 0 or t_cross lt 0
      let failed = 1
      echo "noise windows: the preamplifier or the latch did not switch"
    end
  end
  let k = k + 1
end
let gain = (out_plus - out_minus)/2m
if gain le 0
  let failed = 1
  echo "preamplifier gain at the latch edge: $&gain, not a gain"
end

* offset: bisection over the fourth decision of runs that hold the input
let stop = first_edge + 3*period + 4n
let value = low
alter @vin_diff[pwl] = [ 0 $&value 80n $&value ]
tran 20p $&stop
let d_end = v(dec)[length(v(dec))-1]
if d_end gt half
  let failed = 1
  echo "offset search: dec is high at -2 mV"
end
let value = high
alter @vin_diff[pwl] = [ 0 $&value 80n $&value ]
tran 20p $&stop
let d_end = v(dec)[length(v(dec))-1]
if d_end lt half
  let failed = 1
  echo "offset search: dec is low at +2 mV"
end
if failed = 0
  let k = 0
  while k lt 12
    let middle = (low + high)/2
    alter @vin_diff[pwl] = [ 0 $&middle 80n $&middle ]
    tran 20p $&stop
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

* recovery
* Three decisions on a large input, then the step during the low phase, and the fourth
* edge decides the residue. The dac capacitance is removed so that its settling is not
* counted here.
alter cdac_p = 1e-18
alter cdac_n = 1e-18
let t_edge = first_edge + 3*period
let stop = t_edge + 4n
while polarity gt -2
  if failed = 0
    let final = offset - polarity*0.25*lsb
    let start = final + polarity*0.375
    let d_short = 0.5n
    let d_long = 8.3n
    let t1 = t_edge - d_long - 0.5n
    let t2 = t1 + 1n
    alter @vin_diff[pwl] = [ 0 $&start $&t1 $&start $&t2 $&final 80n $&final ]
    tran 20p $&stop
    let d_end = v(dec)[length(v(dec))-1]
    let wrong = (polarity gt 0)*(d_end gt half) + (polarity lt 0)*(d_end lt half)
    if wrong gt 0
      let failed = 1
      echo "recovery search: wrong decision with the step 8.3 ns ahead of ckb"
    end
  end
  if failed = 0
    let k = 0
    while k lt 8
      let trial = (d_short + d_long)/2
      let t1 = t_edge - trial - 0.5n
      let t2 = t1 + 1n
      alter @vin_diff[pwl] = [ 0 $&start $&t1 $&start $&t2 $&final 80n $&final ]
      tran 20p $&stop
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

* noise, an estimate
* The preamplifier is frozen half-way through integration: every floating node is held at
* its transient value, the outputs through 100 ohm, and the input-referred spectrum is
* weighted by the integration window (sinc squared). The latch is taken at the start of
* evaluation, driven from freeze_diff with its nodes held at vdd, weighted by its own
* window and divided by the preamplifier's gain at the latch edge.
if failed = 0
  alter vckb_hold dc = $&vdd_v
  alter vfreeze_cm dc = $&out_p_mid
  alter vfreeze_top dc = $&top_mid
  alter vfreeze_bottom dc = $&bottom_mid
  let value = out_p_mid - out_n_mid
  alter vfreeze_diff dc = $&value
  alter rforce_out_p = 100
  alter rforce_out_n = 100
  alter rforce_top = 1m
  alter rforce_bottom = 1m
  alter rforce_enable = 1m
  alter rforce_enable_b = 1m
  alter rforce_int_set = 1m
  alter rforce_int_reset = 1m
  alter rforce_set = 1m
  alter rforce_reset = 1m
  op
  noise v(xdut.out_p,xdut.out_n) vin_diff dec 20 1k 100g
  setplot previous
  let window = (sin(pi*frequency*window_fia)/(pi*frequency*window_fia))^2
  let area = integ(inoise_spectrum^2*window)
  let fia_noise = sqrt(area[length(area)-1])

  alter vfreeze_cm dc = $&out_cm_latch
  alter vfreeze_diff dc = 0
  alter rforce_out_p = 1m
  alter rforce_out_n = 1m
  op
  noise v(xdut.int_set,xdut.int_reset) vfreeze_diff dec 20 1k 100g
  setplot previous
  let window = (sin(pi*frequency*window_latch)/(pi*frequency*window_latch))^2
  let area = integ(inoise_spectrum^2*window)
  let latch_noise = sqrt(area[length(area)-1])
end

if failed = 0
  echo "estimate: preamplifier over its integration window, plus the latch over its own window referred through the preamplifier"
  let fia_mv = fia_noise*1e3
  let latch_mv = latch_noise*1e3/gain
  let window_fia_ns = window_fia*1e9
  let window_latch_ns = window_latch*1e9
  echo "preamplifier $&fia_mv mV over $&window_fia_ns ns, latch $&latch_mv mV over $&window_latch_ns ns through gain $&gain"
  let noise_mv = sqrt(fia_mv^2 + latch_mv^2)
  let recovery_ns = recovery*1e9
  echo "noise_mv = $&noise_mv"
  echo "recovery_ns = $&recovery_ns"
  echo "preamp_gain = $&gain"
  echo "cin_ff = $&cin_ff"
end
.endc

.end
