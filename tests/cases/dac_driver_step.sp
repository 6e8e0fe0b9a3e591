dac_driver steps on the dac array, break-before-make and settling

.csparam vdd_c = {vdd}
.options reltol=1e-4

* supplies
vdd vdd 0 {vdd}

* reference and input through 100 ohm a side, zero differential input
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 100
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 100
vin_source vin_source 0 {vcmi}
rinp vin_source vinp 100
rinn vin_source vinn 100

* clk with 1 ns edges; controller outputs 1 ns after their edge, with 0.2 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 74n 150n)
rclk clk_source clk 100
vtrack_req track_req 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 135n 0 135.2n {vdd} 161n {vdd} 161.2n 0 311n 0 311.2n {vdd})
vckb ckb 0 0

* conversion 1: up on even bits, dn on odd bits, cleared by the next clk edge
* conversion 2: the complement, cleared with drive still high as at the end of a trial
vup8 up8 0 pwl(0 0 25n 0 25.2n {vdd} 161n {vdd} 161.2n 0)
vup7 up7 0 pwl(0 0 187n 0 187.2n {vdd} 311n {vdd} 311.2n 0)
vup6 up6 0 pwl(0 0 49n 0 49.2n {vdd} 161n {vdd} 161.2n 0)
vup5 up5 0 pwl(0 0 211n 0 211.2n {vdd} 311n {vdd} 311.2n 0)
vup4 up4 0 pwl(0 0 73n 0 73.2n {vdd} 161n {vdd} 161.2n 0)
vup3 up3 0 pwl(0 0 235n 0 235.2n {vdd} 311n {vdd} 311.2n 0)
vup2 up2 0 pwl(0 0 97n 0 97.2n {vdd} 161n {vdd} 161.2n 0)
vup1 up1 0 pwl(0 0 259n 0 259.2n {vdd} 311n {vdd} 311.2n 0)
vup0 up0 0 pwl(0 0 121n 0 121.2n {vdd} 161n {vdd} 161.2n 0)
vdn8 dn8 0 pwl(0 0 175n 0 175.2n {vdd} 311n {vdd} 311.2n 0)
vdn7 dn7 0 pwl(0 0 37n 0 37.2n {vdd} 161n {vdd} 161.2n 0)
vdn6 dn6 0 pwl(0 0 199n 0 199.2n {vdd} 311n {vdd} 311.2n 0)
vdn5 dn5 0 pwl(0 0 61n 0 61.2n {vdd} 161n {vdd} 161.2n 0)
vdn4 dn4 0 pwl(0 0 223n 0 223.2n {vdd} 311n {vdd} 311.2n 0)
vdn3 dn3 0 pwl(0 0 85n 0 85.2n {vdd} 161n {vdd} 161.2n 0)
vdn2 dn2 0 pwl(0 0 247n 0 247.2n {vdd} 311n {vdd} 311.2n 0)
vdn1 dn1 0 pwl(0 0 109n 0 109.2n {vdd} 161n {vdd} 161.2n 0)
vdn0 dn0 0 pwl(0 0 271n 0 271.2n {vdd} 311n {vdd} 311.2n 0)

* blocks
xbias vrefp vrefn vcm ibias_cmp ibias_dl vdd 0 bias
xboot_p vinp gate_p track vdd 0 bootstrap
xboot_n vinn gate_n track vdd 0 bootstrap
xboot_l vcm gate_l track vdd 0 bootstrap
xboot_cm vcm gate_cm track_top vdd 0 bootstrap
xphases clk track_req track_top track drive vdd 0 phases
xdriver up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drive rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4
+ rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5
+ rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0 rp_nh8 rp_nh7 rp_nh6
+ rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_nl8 rp_nl7
+ rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0 rp_dum
+ rn_dum vdd 0 dac_driver
xdac top_p top_n vinp vinn vcm vrefp vrefn gate_p gate_n gate_l gate_cm rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2
+ rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3
+ rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4
+ rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5
+ rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0 rp_dum rn_dum vdd 0
+ dac_array
xcomp top_n top_p ckb dec ibias_cmp vdd 0 comparator
xdl_mirror ibias_dl ibias_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads as at the top level
cw_top_p top_p 0 100f
cw_top_n top_n 0 100f
cw_vinp vinp 0 80f
cw_vinn vinn 0 80f
cw_vcm vcm 0 80f
cw_vrefp vrefp 0 150f
cw_vrefn vrefn 0 150f
cw_gate_p gate_p 0 30f
cw_gate_n gate_n 0 30f
cw_gate_l gate_l 0 40f
cw_gate_cm gate_cm 0 10f
cw_clk clk 0 10f
cw_track track 0 15f
cw_track_top track_top 0 10f
cw_drive drive 0 15f
cw_ckb ckb 0 15f
cw_dec dec 0 5f

.control
set num_threads=1
save top_p top_n drive track track_top up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 rp_ph8
save rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1
save rn_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
save rn_pl2 rn_pl1 rn_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5
save rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7
save rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0 rp_dum rn_dum
tran 0.02n 325n

let vdd_v = vdd_c
* switch thresholds: rp off above vdd - 0.4, rn on above 0.4, below every corner's vth
let rp_off = vdd_v - 0.4
let rn_on = 0.4
let high_min = 0.9*vdd_v
let low_max = 0.1*vdd_v
let failures = 0
let missing = 0

* levels
* before the first conversion
foreach node rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3
+ rp_pl2 rp_pl1 rp_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4
+ rp_nl3 rp_nl2 rp_nl1 rp_nl0 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=8n > /dev/null
  if level < high_min
    echo "function: $node low at 8 ns (before the first conversion)"
    let failures = failures + 1
  end
end
foreach node rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
+ rn_pl2 rn_pl1 rn_pl0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4
+ rn_nl3 rn_nl2 rn_nl1 rn_nl0 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=8n > /dev/null
  if level > low_max
    echo "function: $node high at 8 ns (before the first conversion)"
    let failures = failures + 1
  end
end
* conversion 1, before the first step
foreach node rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
+ rn_pl2 rn_pl1 rn_pl0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4
+ rn_nl3 rn_nl2 rn_nl1 rn_nl0 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=22n > /dev/null
  if level < high_min
    echo "function: $node low at 22 ns (conversion 1, before the first step)"
    let failures = failures + 1
  end
end
foreach node rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3
+ rn_ph2 rn_ph1 rn_ph0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4
+ rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=22n > /dev/null
  if level > low_max
    echo "function: $node high at 22 ns (conversion 1, before the first step)"
    let failures = failures + 1
  end
end
* conversion 1, after the last step
foreach node rp_ph7 rp_ph5 rp_ph3 rp_ph1 rn_ph7 rn_ph5 rn_ph3 rn_ph1 rp_pl7 rp_pl5 rp_pl3 rp_pl1 rn_pl7 rn_pl5 rn_pl3
+ rn_pl1 rp_nh8 rp_nh6 rp_nh4 rp_nh2 rp_nh0 rn_nh8 rn_nh6 rn_nh4 rn_nh2 rn_nh0 rp_nl8 rp_nl6 rp_nl4 rp_nl2 rp_nl0 rn_nl8
+ rn_nl6 rn_nl4 rn_nl2 rn_nl0 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=132n > /dev/null
  if level < high_min
    echo "function: $node low at 132 ns (conversion 1, after the last step)"
    let failures = failures + 1
  end
end
foreach node rp_ph8 rp_ph6 rp_ph4 rp_ph2 rp_ph0 rn_ph8 rn_ph6 rn_ph4 rn_ph2 rn_ph0 rp_pl8 rp_pl6 rp_pl4 rp_pl2 rp_pl0
+ rn_pl8 rn_pl6 rn_pl4 rn_pl2 rn_pl0 rp_nh7 rp_nh5 rp_nh3 rp_nh1 rn_nh7 rn_nh5 rn_nh3 rn_nh1 rp_nl7 rp_nl5 rp_nl3 rp_nl1
+ rn_nl7 rn_nl5 rn_nl3 rn_nl1 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=132n > /dev/null
  if level > low_max
    echo "function: $node high at 132 ns (conversion 1, after the last step)"
    let failures = failures + 1
  end
end
* drive low, up and dn still high
foreach node rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3
+ rp_pl2 rp_pl1 rp_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4
+ rp_nl3 rp_nl2 rp_nl1 rp_nl0 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=150n > /dev/null
  if level < high_min
    echo "function: $node low at 150 ns (drive low, up and dn still high)"
    let failures = failures + 1
  end
end
foreach node rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
+ rn_pl2 rn_pl1 rn_pl0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4
+ rn_nl3 rn_nl2 rn_nl1 rn_nl0 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=150n > /dev/null
  if level > low_max
    echo "function: $node high at 150 ns (drive low, up and dn still high)"
    let failures = failures + 1
  end
end
* conversion 2, before the first step
foreach node rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
+ rn_pl2 rn_pl1 rn_pl0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4
+ rn_nl3 rn_nl2 rn_nl1 rn_nl0 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=172n > /dev/null
  if level < high_min
    echo "function: $node low at 172 ns (conversion 2, before the first step)"
    let failures = failures + 1
  end
end
foreach node rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3
+ rn_ph2 rn_ph1 rn_ph0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4
+ rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=172n > /dev/null
  if level > low_max
    echo "function: $node high at 172 ns (conversion 2, before the first step)"
    let failures = failures + 1
  end
end
* conversion 2, after the last step
foreach node rp_ph8 rp_ph6 rp_ph4 rp_ph2 rp_ph0 rn_ph8 rn_ph6 rn_ph4 rn_ph2 rn_ph0 rp_pl8 rp_pl6 rp_pl4 rp_pl2 rp_pl0
+ rn_pl8 rn_pl6 rn_pl4 rn_pl2 rn_pl0 rp_nh7 rp_nh5 rp_nh3 rp_nh1 rn_nh7 rn_nh5 rn_nh3 rn_nh1 rp_nl7 rp_nl5 rp_nl3 rp_nl1
+ rn_nl7 rn_nl5 rn_nl3 rn_nl1 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=285n > /dev/null
  if level < high_min
    echo "function: $node low at 285 ns (conversion 2, after the last step)"
    let failures = failures + 1
  end
end
foreach node rp_ph7 rp_ph5 rp_ph3 rp_ph1 rn_ph7 rn_ph5 rn_ph3 rn_ph1 rp_pl7 rp_pl5 rp_pl3 rp_pl1 rn_pl7 rn_pl5 rn_pl3
+ rn_pl1 rp_nh8 rp_nh6 rp_nh4 rp_nh2 rp_nh0 rn_nh8 rn_nh6 rn_nh4 rn_nh2 rn_nh0 rp_nl8 rp_nl6 rp_nl4 rp_nl2 rp_nl0 rn_nl8
+ rn_nl6 rn_nl4 rn_nl2 rn_nl0 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=285n > /dev/null
  if level > low_max
    echo "function: $node high at 285 ns (conversion 2, after the last step)"
    let failures = failures + 1
  end
end
* after up and dn fell with drive high
foreach node rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3
+ rp_pl2 rp_pl1 rp_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4
+ rp_nl3 rp_nl2 rp_nl1 rp_nl0 rp_dum
  let level = vdd_v/2
  meas tran level find v($node) at=323n > /dev/null
  if level < high_min
    echo "function: $node low at 323 ns (after up and dn fell with drive high)"
    let failures = failures + 1
  end
end
foreach node rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
+ rn_pl2 rn_pl1 rn_pl0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4
+ rn_nl3 rn_nl2 rn_nl1 rn_nl0 rn_dum
  let level = vdd_v/2
  meas tran level find v($node) at=323n > /dev/null
  if level > low_max
    echo "function: $node high at 323 ns (after up and dn fell with drive high)"
    let failures = failures + 1
  end
end

* break-before-make at each up or dn rise
* the plate leaving vrefp: rp off before rn on; the plate leaving vrefn: rn off before rp on
let bbm = 1
meas tran t_rp when v(rp_nh8)=rp_off rise=1 from=25n to=30n > /dev/null
meas tran t_rn when v(rn_nh8)=rn_on rise=1 from=25n to=30n > /dev/null
meas tran u_rn when v(rn_pl8)=rn_on fall=1 from=25n to=30n > /dev/null
meas tran u_rp when v(rp_pl8)=rp_off fall=1 from=25n to=30n > /dev/null
if t_rp < 25n | t_rn < 25n | u_rn < 25n | u_rp < 25n
  echo "break-before-make: up8 at 25 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph7)=rp_off rise=1 from=37n to=42n > /dev/null
meas tran t_rn when v(rn_ph7)=rn_on rise=1 from=37n to=42n > /dev/null
meas tran u_rn when v(rn_nl7)=rn_on fall=1 from=37n to=42n > /dev/null
meas tran u_rp when v(rp_nl7)=rp_off fall=1 from=37n to=42n > /dev/null
if t_rp < 37n | t_rn < 37n | u_rn < 37n | u_rp < 37n
  echo "break-before-make: dn7 at 37 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh6)=rp_off rise=1 from=49n to=54n > /dev/null
meas tran t_rn when v(rn_nh6)=rn_on rise=1 from=49n to=54n > /dev/null
meas tran u_rn when v(rn_pl6)=rn_on fall=1 from=49n to=54n > /dev/null
meas tran u_rp when v(rp_pl6)=rp_off fall=1 from=49n to=54n > /dev/null
if t_rp < 49n | t_rn < 49n | u_rn < 49n | u_rp < 49n
  echo "break-before-make: up6 at 49 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph5)=rp_off rise=1 from=61n to=66n > /dev/null
meas tran t_rn when v(rn_ph5)=rn_on rise=1 from=61n to=66n > /dev/null
meas tran u_rn when v(rn_nl5)=rn_on fall=1 from=61n to=66n > /dev/null
meas tran u_rp when v(rp_nl5)=rp_off fall=1 from=61n to=66n > /dev/null
if t_rp < 61n | t_rn < 61n | u_rn < 61n | u_rp < 61n
  echo "break-before-make: dn5 at 61 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh4)=rp_off rise=1 from=73n to=78n > /dev/null
meas tran t_rn when v(rn_nh4)=rn_on rise=1 from=73n to=78n > /dev/null
meas tran u_rn when v(rn_pl4)=rn_on fall=1 from=73n to=78n > /dev/null
meas tran u_rp when v(rp_pl4)=rp_off fall=1 from=73n to=78n > /dev/null
if t_rp < 73n | t_rn < 73n | u_rn < 73n | u_rp < 73n
  echo "break-before-make: up4 at 73 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph3)=rp_off rise=1 from=85n to=90n > /dev/null
meas tran t_rn when v(rn_ph3)=rn_on rise=1 from=85n to=90n > /dev/null
meas tran u_rn when v(rn_nl3)=rn_on fall=1 from=85n to=90n > /dev/null
meas tran u_rp when v(rp_nl3)=rp_off fall=1 from=85n to=90n > /dev/null
if t_rp < 85n | t_rn < 85n | u_rn < 85n | u_rp < 85n
  echo "break-before-make: dn3 at 85 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh2)=rp_off rise=1 from=97n to=102n > /dev/null
meas tran t_rn when v(rn_nh2)=rn_on rise=1 from=97n to=102n > /dev/null
meas tran u_rn when v(rn_pl2)=rn_on fall=1 from=97n to=102n > /dev/null
meas tran u_rp when v(rp_pl2)=rp_off fall=1 from=97n to=102n > /dev/null
if t_rp < 97n | t_rn < 97n | u_rn < 97n | u_rp < 97n
  echo "break-before-make: up2 at 97 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph1)=rp_off rise=1 from=109n to=114n > /dev/null
meas tran t_rn when v(rn_ph1)=rn_on rise=1 from=109n to=114n > /dev/null
meas tran u_rn when v(rn_nl1)=rn_on fall=1 from=109n to=114n > /dev/null
meas tran u_rp when v(rp_nl1)=rp_off fall=1 from=109n to=114n > /dev/null
if t_rp < 109n | t_rn < 109n | u_rn < 109n | u_rp < 109n
  echo "break-before-make: dn1 at 109 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh0)=rp_off rise=1 from=121n to=126n > /dev/null
meas tran t_rn when v(rn_nh0)=rn_on rise=1 from=121n to=126n > /dev/null
meas tran u_rn when v(rn_pl0)=rn_on fall=1 from=121n to=126n > /dev/null
meas tran u_rp when v(rp_pl0)=rp_off fall=1 from=121n to=126n > /dev/null
if t_rp < 121n | t_rn < 121n | u_rn < 121n | u_rp < 121n
  echo "break-before-make: up0 at 121 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph8)=rp_off rise=1 from=175n to=180n > /dev/null
meas tran t_rn when v(rn_ph8)=rn_on rise=1 from=175n to=180n > /dev/null
meas tran u_rn when v(rn_nl8)=rn_on fall=1 from=175n to=180n > /dev/null
meas tran u_rp when v(rp_nl8)=rp_off fall=1 from=175n to=180n > /dev/null
if t_rp < 175n | t_rn < 175n | u_rn < 175n | u_rp < 175n
  echo "break-before-make: dn8 at 175 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh7)=rp_off rise=1 from=187n to=192n > /dev/null
meas tran t_rn when v(rn_nh7)=rn_on rise=1 from=187n to=192n > /dev/null
meas tran u_rn when v(rn_pl7)=rn_on fall=1 from=187n to=192n > /dev/null
meas tran u_rp when v(rp_pl7)=rp_off fall=1 from=187n to=192n > /dev/null
if t_rp < 187n | t_rn < 187n | u_rn < 187n | u_rp < 187n
  echo "break-before-make: up7 at 187 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph6)=rp_off rise=1 from=199n to=204n > /dev/null
meas tran t_rn when v(rn_ph6)=rn_on rise=1 from=199n to=204n > /dev/null
meas tran u_rn when v(rn_nl6)=rn_on fall=1 from=199n to=204n > /dev/null
meas tran u_rp when v(rp_nl6)=rp_off fall=1 from=199n to=204n > /dev/null
if t_rp < 199n | t_rn < 199n | u_rn < 199n | u_rp < 199n
  echo "break-before-make: dn6 at 199 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh5)=rp_off rise=1 from=211n to=216n > /dev/null
meas tran t_rn when v(rn_nh5)=rn_on rise=1 from=211n to=216n > /dev/null
meas tran u_rn when v(rn_pl5)=rn_on fall=1 from=211n to=216n > /dev/null
meas tran u_rp when v(rp_pl5)=rp_off fall=1 from=211n to=216n > /dev/null
if t_rp < 211n | t_rn < 211n | u_rn < 211n | u_rp < 211n
  echo "break-before-make: up5 at 211 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph4)=rp_off rise=1 from=223n to=228n > /dev/null
meas tran t_rn when v(rn_ph4)=rn_on rise=1 from=223n to=228n > /dev/null
meas tran u_rn when v(rn_nl4)=rn_on fall=1 from=223n to=228n > /dev/null
meas tran u_rp when v(rp_nl4)=rp_off fall=1 from=223n to=228n > /dev/null
if t_rp < 223n | t_rn < 223n | u_rn < 223n | u_rp < 223n
  echo "break-before-make: dn4 at 223 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh3)=rp_off rise=1 from=235n to=240n > /dev/null
meas tran t_rn when v(rn_nh3)=rn_on rise=1 from=235n to=240n > /dev/null
meas tran u_rn when v(rn_pl3)=rn_on fall=1 from=235n to=240n > /dev/null
meas tran u_rp when v(rp_pl3)=rp_off fall=1 from=235n to=240n > /dev/null
if t_rp < 235n | t_rn < 235n | u_rn < 235n | u_rp < 235n
  echo "break-before-make: up3 at 235 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph2)=rp_off rise=1 from=247n to=252n > /dev/null
meas tran t_rn when v(rn_ph2)=rn_on rise=1 from=247n to=252n > /dev/null
meas tran u_rn when v(rn_nl2)=rn_on fall=1 from=247n to=252n > /dev/null
meas tran u_rp when v(rp_nl2)=rp_off fall=1 from=247n to=252n > /dev/null
if t_rp < 247n | t_rn < 247n | u_rn < 247n | u_rp < 247n
  echo "break-before-make: dn2 at 247 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_nh1)=rp_off rise=1 from=259n to=264n > /dev/null
meas tran t_rn when v(rn_nh1)=rn_on rise=1 from=259n to=264n > /dev/null
meas tran u_rn when v(rn_pl1)=rn_on fall=1 from=259n to=264n > /dev/null
meas tran u_rp when v(rp_pl1)=rp_off fall=1 from=259n to=264n > /dev/null
if t_rp < 259n | t_rn < 259n | u_rn < 259n | u_rp < 259n
  echo "break-before-make: up1 at 259 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end
meas tran t_rp when v(rp_ph0)=rp_off rise=1 from=271n to=276n > /dev/null
meas tran t_rn when v(rn_ph0)=rn_on rise=1 from=271n to=276n > /dev/null
meas tran u_rn when v(rn_nl0)=rn_on fall=1 from=271n to=276n > /dev/null
meas tran u_rp when v(rp_nl0)=rp_off fall=1 from=271n to=276n > /dev/null
if t_rp < 271n | t_rn < 271n | u_rn < 271n | u_rp < 271n
  echo "break-before-make: dn0 at 271 ns did not switch"
  let missing = missing + 1
else
  let gap = t_rn - t_rp
  if u_rp - u_rn < gap
    let gap = u_rp - u_rn
  end
  if gap < bbm
    let bbm = gap
  end
end

* time with both switches of a plate on, through the drive edges and through the clear with drive high
let overlap = 0
let overlap_trial = 0
foreach plate ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 nh8 nh7 nh6 nh5 nh4 nh3 nh2 nh1 nh0 nl8 nl7 nl6 nl5 nl4 nl3 nl2 nl1 nl0
  let both = ((v(rn_$plate) - rn_on) + (rp_off - v(rp_$plate)) - abs((v(rn_$plate) - rn_on) - (rp_off - v(rp_$plate))))/2
  let both_on = both > 0
  meas tran on_time integ both_on from=0 to=310n > /dev/null
  if on_time > overlap
    let overlap = on_time
  end
  meas tran on_time integ both_on from=310n to=325n > /dev/null
  if on_time > overlap_trial
    let overlap_trial = on_time
  end
end

* settling of the top-plate difference to 0.25 lsb (0.37 mV)
let diff = v(top_p) - v(top_n)
meas tran final avg diff from=33.5n to=36.5n > /dev/null
let error = abs(diff - final)
meas tran t_settle when error=0.37m cross=last from=25n to=36.5n > /dev/null
if t_settle < 25n
  echo "settling: no crossing after up8 at 25 ns"
  let missing = missing + 1
end
let settle8_ns = (t_settle - 25.1n)*1e9
meas tran final avg diff from=129.5n to=132.5n > /dev/null
let error = abs(diff - final)
meas tran t_settle when error=0.37m cross=last from=121n to=132.5n > /dev/null
if t_settle < 121n
  echo "settling: no crossing after up0 at 121 ns"
  let missing = missing + 1
end
let settle0_ns = (t_settle - 121.1n)*1e9
meas tran final avg diff from=183.5n to=186.5n > /dev/null
let error = abs(diff - final)
meas tran t_settle when error=0.37m cross=last from=175n to=186.5n > /dev/null
if t_settle < 175n
  echo "settling: no crossing after dn8 at 175 ns"
  let missing = missing + 1
end
let settle8_dn_ns = (t_settle - 175.1n)*1e9

let function_ok = 0
if failures = 0
  let function_ok = 1
end
let bbm_ns = bbm*1e9
let overlap_ns = overlap*1e9
let overlap_trial_ns = overlap_trial*1e9
if missing > 0
  echo "error: $&missing measurements failed"
else
  echo "function = $&function_ok"
  echo "bbm_ns = $&bbm_ns"
  echo "overlap_ns = $&overlap_ns"
  echo "overlap_trial_ns = $&overlap_trial_ns"
  echo "settle8_ns = $&settle8_ns"
  echo "settle0_ns = $&settle0_ns"
  echo "settle8_dn_ns = $&settle8_dn_ns"
end
rusage cputime
.endc

.end
