* Comparator delay bench
.include ../spice/tdc_slice.spice

.param vdd=1.8 vrefin=1.2
.param ibias=50u twake=10n
.param tsel=2n trun=3n

Vdd vdd 0 {vdd}

* charge bias, rescaled in the control section for 50 mV/ns
Ibp vbp 0 {ibias}
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* Tie the cascode gate to vss through 600 Ohm, as tdc_bias does.
Rbpc vbpc 0 600

* Comparator bias as tdc_bias builds it, 20 units and 7.2 pF. Their 100 uA is vrefin over a 24 kOhm
* res_high_po, scaled by 2, so that it follows the resistor corner as the reference loop's current does.
Vrefc vrefc 0 {vrefin}
XRBV vrefc sense 0 sky130_fd_pr__res_high_po w=0.35 l=22.5
Vsense sense 0 0
Fvbc vbc 0 Vsense 2.0
XMBV vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20
XCVBC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* threshold, 0.5 V behind 10 kOhm
Vth vth_src 0 0.5
Rth vth_src vth 10k

* select A, start the ramp, and wake A before its crossing
Vsela sela_src 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd})
Vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd})
Vwakea wakea_src 0 pwl(0 0 {twake} 0 {twake+100p} {vdd})
Vlow low_src 0 0
Rsela sela_src sela 500
Rrun run_src run 500
Rwakea wakea_src wakea 500
Rselb low_src selb 500
Rwakeb low_src wakeb 500

XDUT vdd 0 vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb tdc_slice

* control wires and the next stage's gates
Couta outa 0 7f
Coutb outb 0 7f
Csela sela 0 2f
Cselb selb 0 2f
Crun run 0 2f
Cwakea wakea 0 2f
Cwakeb wakeb 0 2f

.control
set num_threads=1
save capa outa xdut.vthf vdd#branch

* measure the slope at the bench current
* The ramp starts at trun (3 ns), and the wake is aimed 3 ns ahead of the predicted crossing.
tran 5p 18n
meas tran pass1_t1 when v(capa)=0.2 rise=1
meas tran pass1_t2 when v(capa)=0.45 rise=1
let slope1 = 0.25 / (pass1_t2 - pass1_t1) / 1e9
let ibias2 = 50e-6 * 0.05 / slope1
let twake2 = 3e-9 + (pass1_t2 - 3e-9) * slope1 / 0.05 * 0.5 / 0.45 - 3e-9
set ibias_now = $&ibias2
alterparam ibias = $&ibias2
alterparam twake = $&twake2
reset

* rescale from the slope at the crossing and aim the wake again
tran 5p 20n
meas tran pass2_cross when v(capa)=v(xdut.vthf) rise=1
meas tran pass2_before find v(capa) when time=pass2_cross-0.5n
meas tran pass2_after find v(capa) when time=pass2_cross+0.5n
let slope2 = (pass2_after - pass2_before) / 1e-9 * 1e-9
let ibias3 = $ibias_now * 0.05 / slope2
let twake3 = 3e-9 + (pass2_cross - 3e-9) * slope2 / 0.05 - 3e-9
set wake_time = $&twake3
alterparam ibias = $&ibias3
alterparam twake = $&twake3
reset

* measure delay, slope, wake lead and awake current
tran 5p 20n
meas tran t_cross when v(capa)=v(xdut.vthf) rise=1
meas tran t_out when v(outa)=0.5*vdd rise=1
meas tran v_before find v(capa) when time=t_cross-0.5n
meas tran v_after find v(capa) when time=t_cross+0.5n
let delay_ns = (t_out - t_cross) * 1e9
let slope_mv_ns = (v_after - v_before) / 1e-9 * 1e-6
let wake_lead_ns = (t_cross - $wake_time) * 1e9
let awake = time gt $wake_time
let before = time lt t_cross
let out_peak_v = vecmax(v(outa) * awake * before)
let asleep_end = $wake_time - 0.2e-9
let awake_start = $wake_time + 1.5e-9
meas tran supply_asleep avg i(vdd) from=4n to=$&asleep_end
meas tran supply_awake avg i(vdd) from=$&awake_start to=$&t_cross
let awake_ua = (supply_asleep - supply_awake) * 1e6
print awake_ua
print delay_ns slope_mv_ns out_peak_v wake_lead_ns
wrdata comp_delay.txt v(capa) v(xdut.vthf) v(outa)
.endc

.end
