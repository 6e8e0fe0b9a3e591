dac_array weights: each group's capacitance to its own top plate, from a 1 MHz ac stimulus on vrefn

* supplies and references, vrefn carries the ac stimulus
.csparam select_high = {vdd}
vsupply vdd 0 {vdd}
vref_p vrefp 0 {vrefp}
vref_n vrefn 0 dc {vrefn} ac 1
vcm vcm 0 {vcmi}
vin vin 0 {vcmi}

* top plates held at vcm; their source currents are the measurement
vtop_p top_p 0 {vcmi}
vtop_n top_n 0 {vcmi}

* one select per group drives both its reference switches: low puts the plate on vrefp, high on vrefn
vsel_ph8 sel_ph8 0 0
vsel_ph7 sel_ph7 0 0
vsel_ph6 sel_ph6 0 0
vsel_ph5 sel_ph5 0 0
vsel_ph4 sel_ph4 0 0
vsel_ph3 sel_ph3 0 0
vsel_ph2 sel_ph2 0 0
vsel_ph1 sel_ph1 0 0
vsel_ph0 sel_ph0 0 0
vsel_pl8 sel_pl8 0 0
vsel_pl7 sel_pl7 0 0
vsel_pl6 sel_pl6 0 0
vsel_pl5 sel_pl5 0 0
vsel_pl4 sel_pl4 0 0
vsel_pl3 sel_pl3 0 0
vsel_pl2 sel_pl2 0 0
vsel_pl1 sel_pl1 0 0
vsel_pl0 sel_pl0 0 0
vsel_nh8 sel_nh8 0 0
vsel_nh7 sel_nh7 0 0
vsel_nh6 sel_nh6 0 0
vsel_nh5 sel_nh5 0 0
vsel_nh4 sel_nh4 0 0
vsel_nh3 sel_nh3 0 0
vsel_nh2 sel_nh2 0 0
vsel_nh1 sel_nh1 0 0
vsel_nh0 sel_nh0 0 0
vsel_nl8 sel_nl8 0 0
vsel_nl7 sel_nl7 0 0
vsel_nl6 sel_nl6 0 0
vsel_nl5 sel_nl5 0 0
vsel_nl4 sel_nl4 0 0
vsel_nl3 sel_nl3 0 0
vsel_nl2 sel_nl2 0 0
vsel_nl1 sel_nl1 0 0
vsel_nl0 sel_nl0 0 0

* input, vcm and top-plate switches off; H dummies on vrefp, L dummies on vrefn in every run
xdac top_p top_n vin vin vcm vrefp vrefn 0 0 0 0 sel_ph8 sel_ph7 sel_ph6 sel_ph5 sel_ph4 sel_ph3
+ sel_ph2 sel_ph1 sel_ph0 sel_ph8 sel_ph7 sel_ph6 sel_ph5 sel_ph4 sel_ph3 sel_ph2 sel_ph1 sel_ph0
+ sel_pl8 sel_pl7 sel_pl6 sel_pl5 sel_pl4 sel_pl3 sel_pl2 sel_pl1 sel_pl0 sel_pl8 sel_pl7 sel_pl6
+ sel_pl5 sel_pl4 sel_pl3 sel_pl2 sel_pl1 sel_pl0 sel_nh8 sel_nh7 sel_nh6 sel_nh5 sel_nh4 sel_nh3
+ sel_nh2 sel_nh1 sel_nh0 sel_nh8 sel_nh7 sel_nh6 sel_nh5 sel_nh4 sel_nh3 sel_nh2 sel_nh1 sel_nh0
+ sel_nl8 sel_nl7 sel_nl6 sel_nl5 sel_nl4 sel_nl3 sel_nl2 sel_nl1 sel_nl0 sel_nl8 sel_nl7 sel_nl6
+ sel_nl5 sel_nl4 sel_nl3 sel_nl2 sel_nl1 sel_nl0 0 vdd vdd 0 dac_array

.control
set num_threads=1
set frequency = 1e6
echo "frequency $frequency" > weights.txt
ac lin 1 $frequency $frequency
let current_p = imag(i(vtop_p))
let current_n = imag(i(vtop_n))
echo "base $&current_p $&current_n" >> weights.txt
* each run starts with no plot, so a failed analysis leaves no current to print
foreach source vsel_ph8 vsel_ph7 vsel_ph6 vsel_ph5 vsel_ph4 vsel_ph3 vsel_ph2 vsel_ph1 vsel_ph0 vsel_pl8 vsel_pl7 vsel_pl6 vsel_pl5 vsel_pl4 vsel_pl3 vsel_pl2 vsel_pl1 vsel_pl0 vsel_nh8 vsel_nh7 vsel_nh6 vsel_nh5 vsel_nh4 vsel_nh3 vsel_nh2 vsel_nh1 vsel_nh0 vsel_nl8 vsel_nl7 vsel_nl6 vsel_nl5 vsel_nl4 vsel_nl3 vsel_nl2 vsel_nl1 vsel_nl0
  destroy all
  alter $source dc = $&select_high
  ac lin 1 $frequency $frequency
  let current_p = imag(i(vtop_p))
  let current_n = imag(i(vtop_n))
  echo "$source $&current_p $&current_n" >> weights.txt
  alter $source dc = 0
end
.endc

.end
