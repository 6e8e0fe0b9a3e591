comparator offset referred to the converter input, one mismatch sample

.csparam vdd_c = {vdd}
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

vsupply_cmp vdd_cmp 0 {vdd}

* differential input through 100 ohm into the dac capacitance
vin_cm in_cm 0 {vcmi}
vin_diff in_diff 0 dc 0 pwl(0 0 1n 0)
ein_p in_p_source in_cm in_diff 0 0.5
ein_n in_n_source in_cm in_diff 0 -0.5
rin_p in_p_source in_p_dac 100
rin_n in_n_source in_n_dac 100
cdac_p in_p_dac 0 2.7p
cdac_n in_n_dac 0 2.7p
vprobe_p in_p_dac inp 0
vprobe_n in_n_dac inn 0

* bit clock, 5 ns high and 9 ns low
vckb ckb 0 pulse(0 {vdd} 2n 0.3n 0.3n 4.7n 14n)

xdut inp inn ckb dec vdd_cmp 0 comparator
cdec dec 0 5f

* floating nodes, as in benches/comparator.sp
.ic v(xdut.out_p)=0.8 v(xdut.out_n)=0.8 v(xdut.src_p)=1.27 v(xdut.src_n)=0.49 v(dec)=0

.control
set num_threads=1

let vdd_v = vdd_c
let half = vdd_v/2
let period = 14n
let first_edge = 2.15n
let failed = 0
let k = 0
let value = 0
let charge = 0
let t1 = 0
let t2 = 0
let d_end = 0
let low = -20m
let high = 20m
let middle = 0
let cin = 0
let gain = 0
let offset = 0
let offset_mv = 0
let cin_ff = 0
let offset_input_mv = 0

* input capacitance, as in benches/comparator.sp: charge into inp for a 20 mV step during
* the low phase ahead of the fourth decision, less that of the same window one period earlier
let t1 = first_edge + 3*period - 6.65n
let t2 = t1 + 0.5n
let stop = first_edge + 3*period + 1n
alter @vin_diff[pwl] = [ 0 -10m $&t1 -10m $&t2 10m 80n 10m ]
tran 20p $&stop
let t1 = first_edge + 2*period - 7n
let t2 = t1 + 6.5n
meas tran charge integ i(vprobe_p) from=$&t1 to=$&t2 > /dev/null
let value = charge
let t1 = t1 + period
let t2 = t2 + period
meas tran charge integ i(vprobe_p) from=$&t1 to=$&t2 > /dev/null
let cin = (charge - value)/10m
if cin lt 10f or cin gt 2p
  let failed = 1
  echo "input capacitance out of range"
end

* The array gain, top-plate difference over input difference, is half of the 2.72 pF of units
* a side, since range scaling samples the input on the H half, over the units, the 0.33 pF of
* top-plate parasitic of the extracted array and the comparator's own input capacitance.
let gain = 0.5*2.72p/(2.72p + 0.33p + cin)

* offset: bisection over the fourth decision of runs that hold the input
let stop = first_edge + 3*period + 4n
let value = low
alter @vin_diff[pwl] = [ 0 $&value 80n $&value ]
tran 20p $&stop
let d_end = v(dec)[length(v(dec))-1]
if d_end gt half
  let failed = 1
  echo "offset search: dec is high at -20 mV"
end
let value = high
alter @vin_diff[pwl] = [ 0 $&value 80n $&value ]
tran 20p $&stop
let d_end = v(dec)[length(v(dec))-1]
if d_end lt half
  let failed = 1
  echo "offset search: dec is low at +20 mV"
end
if failed = 0
  let k = 0
  while k lt 14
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
  let cin_ff = cin*1e15
  let offset_input_mv = abs(offset)/gain*1e3
  echo "offset_mv = $&offset_mv"
  echo "cin_ff = $&cin_ff"
  echo "array_gain = $&gain"
  echo "offset_input_mv = $&offset_input_mv"
end
.endc

.end
