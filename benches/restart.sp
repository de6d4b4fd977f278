* Restart error bench
.include ../spice/tdc_slice.spice

.param vdd=1.8 vrefin=1.2
.param ibias=50u
.param hold=200n lead=2n span=16n gap=10n
.param run1=0.5n run2=2n run3=4n run4=6n run5=8n run6=9.5n run7=10n
.param s0=3n segment={span+gap+hold}
.param sref={s0+span+gap} s1={sref+span+gap} s2={s1+segment} s3={s2+segment} s4={s3+segment}
.param s5={s4+segment} s6={s5+segment} s7={s6+segment}
.param swap=11n lag=0.1n wake=0.15n
.param cut1=0 cut2=0.05n cut3=0.1n cut4=0.2n cut5=0.3n cut6=0.6n
.param w0={s7+segment} w1={w0+swap+span+gap} w2={w1+swap+segment} w3={w2+swap+segment}
.param w4={w3+swap+segment} w5={w4+swap+segment} w6={w5+swap+segment}

Vdd vdd 0 {vdd}

* charge bias
Ibp vbp 0 {ibias}
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* Tie the cascode gate to vss through 600 Ohm, as tdc_bias does.
Rbpc vbpc 0 600

* comparator bias as in tdc_bias, 100 uA that follows the resistor corner
Vrefc vrefc 0 {vrefin}
XRBV vrefc sense 0 sky130_fd_pr__res_high_po w=0.35 l=22.5
Vsense sense 0 0
Fvbc vbc 0 Vsense 2.0
XMBV vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20
XCVBC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* threshold, 0.5 V behind 10 kOhm
Vth vth_src 0 0.5
Rth vth_src vth 10k

* Two uninterrupted ramps from s0 and sref, then seven ramps, each stopped after run1..run7
* for a hold. The first ramp only sets the follower and steering node as every later ramp
* finds them, and the second is the reference. Capacitor A is emptied between ramps, and its
* comparator is awake while A is selected. The gap leaves 8 ns of reset, because the reset
* switch opens with the wake and 2 ns leave up to 65 mV on A at ss_hot.
* Then seven real swaps from w0..w6: A ramps through its crossing with run high, and the
* selections change as the control drives them, B's wake one latch delay ahead of the
* selection edge and A's selection falling one gate after it. The swap at w0 runs on as the
* reference, and each later one stops cut1..cut6 after the selection edge for a hold.
Vsela sela_src 0 pwl(0 0
+ {s0-lead} 0 {s0-lead+100p} {vdd} {s0+span} {vdd} {s0+span+100p} 0
+ {sref-lead} 0 {sref-lead+100p} {vdd} {sref+span} {vdd} {sref+span+100p} 0
+ {s1-lead} 0 {s1-lead+100p} {vdd} {s1+hold+span} {vdd} {s1+hold+span+100p} 0
+ {s2-lead} 0 {s2-lead+100p} {vdd} {s2+hold+span} {vdd} {s2+hold+span+100p} 0
+ {s3-lead} 0 {s3-lead+100p} {vdd} {s3+hold+span} {vdd} {s3+hold+span+100p} 0
+ {s4-lead} 0 {s4-lead+100p} {vdd} {s4+hold+span} {vdd} {s4+hold+span+100p} 0
+ {s5-lead} 0 {s5-lead+100p} {vdd} {s5+hold+span} {vdd} {s5+hold+span+100p} 0
+ {s6-lead} 0 {s6-lead+100p} {vdd} {s6+hold+span} {vdd} {s6+hold+span+100p} 0
+ {s7-lead} 0 {s7-lead+100p} {vdd} {s7+hold+span} {vdd} {s7+hold+span+100p} 0
+ {w0-lead} 0 {w0-lead+100p} {vdd} {w0+swap+lag} {vdd} {w0+swap+lag+100p} 0
+ {w1-lead} 0 {w1-lead+100p} {vdd} {w1+swap+lag} {vdd} {w1+swap+lag+100p} 0
+ {w2-lead} 0 {w2-lead+100p} {vdd} {w2+swap+lag} {vdd} {w2+swap+lag+100p} 0
+ {w3-lead} 0 {w3-lead+100p} {vdd} {w3+swap+lag} {vdd} {w3+swap+lag+100p} 0
+ {w4-lead} 0 {w4-lead+100p} {vdd} {w4+swap+lag} {vdd} {w4+swap+lag+100p} 0
+ {w5-lead} 0 {w5-lead+100p} {vdd} {w5+swap+lag} {vdd} {w5+swap+lag+100p} 0
+ {w6-lead} 0 {w6-lead+100p} {vdd} {w6+swap+lag} {vdd} {w6+swap+lag+100p} 0)
Vrun run_src 0 pwl(0 0
+ {s0} 0 {s0+100p} {vdd} {s0+span} {vdd} {s0+span+100p} 0
+ {sref} 0 {sref+100p} {vdd} {sref+span} {vdd} {sref+span+100p} 0
+ {s1} 0 {s1+100p} {vdd} {s1+run1} {vdd} {s1+run1+100p} 0
+ {s1+run1+hold} 0 {s1+run1+hold+100p} {vdd} {s1+hold+span} {vdd} {s1+hold+span+100p} 0
+ {s2} 0 {s2+100p} {vdd} {s2+run2} {vdd} {s2+run2+100p} 0
+ {s2+run2+hold} 0 {s2+run2+hold+100p} {vdd} {s2+hold+span} {vdd} {s2+hold+span+100p} 0
+ {s3} 0 {s3+100p} {vdd} {s3+run3} {vdd} {s3+run3+100p} 0
+ {s3+run3+hold} 0 {s3+run3+hold+100p} {vdd} {s3+hold+span} {vdd} {s3+hold+span+100p} 0
+ {s4} 0 {s4+100p} {vdd} {s4+run4} {vdd} {s4+run4+100p} 0
+ {s4+run4+hold} 0 {s4+run4+hold+100p} {vdd} {s4+hold+span} {vdd} {s4+hold+span+100p} 0
+ {s5} 0 {s5+100p} {vdd} {s5+run5} {vdd} {s5+run5+100p} 0
+ {s5+run5+hold} 0 {s5+run5+hold+100p} {vdd} {s5+hold+span} {vdd} {s5+hold+span+100p} 0
+ {s6} 0 {s6+100p} {vdd} {s6+run6} {vdd} {s6+run6+100p} 0
+ {s6+run6+hold} 0 {s6+run6+hold+100p} {vdd} {s6+hold+span} {vdd} {s6+hold+span+100p} 0
+ {s7} 0 {s7+100p} {vdd} {s7+run7} {vdd} {s7+run7+100p} 0
+ {s7+run7+hold} 0 {s7+run7+hold+100p} {vdd} {s7+hold+span} {vdd} {s7+hold+span+100p} 0
+ {w0} 0 {w0+100p} {vdd} {w0+swap+span} {vdd} {w0+swap+span+100p} 0
+ {w1} 0 {w1+100p} {vdd} {w1+swap+cut1} {vdd} {w1+swap+cut1+100p} 0
+ {w1+swap+cut1+hold} 0 {w1+swap+cut1+hold+100p} {vdd} {w1+swap+hold+span} {vdd} {w1+swap+hold+span+100p} 0
+ {w2} 0 {w2+100p} {vdd} {w2+swap+cut2} {vdd} {w2+swap+cut2+100p} 0
+ {w2+swap+cut2+hold} 0 {w2+swap+cut2+hold+100p} {vdd} {w2+swap+hold+span} {vdd} {w2+swap+hold+span+100p} 0
+ {w3} 0 {w3+100p} {vdd} {w3+swap+cut3} {vdd} {w3+swap+cut3+100p} 0
+ {w3+swap+cut3+hold} 0 {w3+swap+cut3+hold+100p} {vdd} {w3+swap+hold+span} {vdd} {w3+swap+hold+span+100p} 0
+ {w4} 0 {w4+100p} {vdd} {w4+swap+cut4} {vdd} {w4+swap+cut4+100p} 0
+ {w4+swap+cut4+hold} 0 {w4+swap+cut4+hold+100p} {vdd} {w4+swap+hold+span} {vdd} {w4+swap+hold+span+100p} 0
+ {w5} 0 {w5+100p} {vdd} {w5+swap+cut5} {vdd} {w5+swap+cut5+100p} 0
+ {w5+swap+cut5+hold} 0 {w5+swap+cut5+hold+100p} {vdd} {w5+swap+hold+span} {vdd} {w5+swap+hold+span+100p} 0
+ {w6} 0 {w6+100p} {vdd} {w6+swap+cut6} {vdd} {w6+swap+cut6+100p} 0
+ {w6+swap+cut6+hold} 0 {w6+swap+cut6+hold+100p} {vdd} {w6+swap+hold+span} {vdd} {w6+swap+hold+span+100p} 0)
Vselb selb_src 0 pwl(0 0
+ {w0+swap} 0 {w0+swap+100p} {vdd} {w0+swap+span} {vdd} {w0+swap+span+100p} 0
+ {w1+swap} 0 {w1+swap+100p} {vdd} {w1+swap+hold+span} {vdd} {w1+swap+hold+span+100p} 0
+ {w2+swap} 0 {w2+swap+100p} {vdd} {w2+swap+hold+span} {vdd} {w2+swap+hold+span+100p} 0
+ {w3+swap} 0 {w3+swap+100p} {vdd} {w3+swap+hold+span} {vdd} {w3+swap+hold+span+100p} 0
+ {w4+swap} 0 {w4+swap+100p} {vdd} {w4+swap+hold+span} {vdd} {w4+swap+hold+span+100p} 0
+ {w5+swap} 0 {w5+swap+100p} {vdd} {w5+swap+hold+span} {vdd} {w5+swap+hold+span+100p} 0
+ {w6+swap} 0 {w6+swap+100p} {vdd} {w6+swap+hold+span} {vdd} {w6+swap+hold+span+100p} 0)
Vwakeb wakeb_src 0 pwl(0 0
+ {w0+swap-wake} 0 {w0+swap-wake+100p} {vdd} {w0+swap+span} {vdd} {w0+swap+span+100p} 0
+ {w1+swap-wake} 0 {w1+swap-wake+100p} {vdd} {w1+swap+hold+span} {vdd} {w1+swap+hold+span+100p} 0
+ {w2+swap-wake} 0 {w2+swap-wake+100p} {vdd} {w2+swap+hold+span} {vdd} {w2+swap+hold+span+100p} 0
+ {w3+swap-wake} 0 {w3+swap-wake+100p} {vdd} {w3+swap+hold+span} {vdd} {w3+swap+hold+span+100p} 0
+ {w4+swap-wake} 0 {w4+swap-wake+100p} {vdd} {w4+swap+hold+span} {vdd} {w4+swap+hold+span+100p} 0
+ {w5+swap-wake} 0 {w5+swap-wake+100p} {vdd} {w5+swap+hold+span} {vdd} {w5+swap+hold+span+100p} 0
+ {w6+swap-wake} 0 {w6+swap-wake+100p} {vdd} {w6+swap+hold+span} {vdd} {w6+swap+hold+span+100p} 0)
Rsela sela_src sela 500
Rwakea sela_src wakea 500
Rrun run_src run 500
Rselb selb_src selb 500
Rwakeb wakeb_src wakeb 500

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
save vdd capa capb run selb xdut.vthf xdut.dump

* Time the second free ramp. The maximum step is left to the error control, because the
* holds are quiet and the crossings are read from a straight ramp.
tran 20p 45n 0 0.5n
meas tran free_start when v(run)=0.5*vdd rise=2
meas tran free_cross when v(capa)=v(xdut.vthf) rise=2
let free_ramp = free_cross - free_start

* Place the stops from the free ramp, from near vss to 0.3 ns before the crossing,
* and end each ramp 3 ns after its crossing.
let stop_1 = 0.04 * free_ramp
let stop_2 = 0.2 * free_ramp
let stop_3 = 0.4 * free_ramp
let stop_4 = 0.6 * free_ramp
let stop_5 = 0.8 * free_ramp
let stop_6 = 0.95 * free_ramp
let stop_7 = free_ramp - 0.3e-9
let span_new = free_ramp + 3e-9
alterparam run1 = $&stop_1
alterparam run2 = $&stop_2
alterparam run3 = $&stop_3
alterparam run4 = $&stop_4
alterparam run5 = $&stop_5
alterparam run6 = $&stop_6
alterparam run7 = $&stop_7
alterparam span = $&span_new
* Swap 1 ns after A's crossing, a comparator and latch delay
let swap_new = free_ramp + 1e-9
alterparam swap = $&swap_new
reset

* run both free ramps, the seven stopped ramps and the swaps
let segment = span_new + 10e-9 + 200e-9
let tstop = 3e-9 + 2 * (span_new + 10e-9) + 7 * segment + 7 * (swap_new + span_new + 10e-9) + 6 * 200e-9
tran 20p $&tstop 0 0.5n
meas tran start_0 when v(run)=0.5*vdd rise=2
meas tran start_1 when v(run)=0.5*vdd rise=3
meas tran start_2 when v(run)=0.5*vdd rise=5
meas tran start_3 when v(run)=0.5*vdd rise=7
meas tran start_4 when v(run)=0.5*vdd rise=9
meas tran start_5 when v(run)=0.5*vdd rise=11
meas tran start_6 when v(run)=0.5*vdd rise=13
meas tran start_7 when v(run)=0.5*vdd rise=15
meas tran cross_0 when v(capa)=v(xdut.vthf) rise=2
meas tran cross_1 when v(capa)=v(xdut.vthf) rise=3
meas tran cross_2 when v(capa)=v(xdut.vthf) rise=4
meas tran cross_3 when v(capa)=v(xdut.vthf) rise=5
meas tran cross_4 when v(capa)=v(xdut.vthf) rise=6
meas tran cross_5 when v(capa)=v(xdut.vthf) rise=7
meas tran cross_6 when v(capa)=v(xdut.vthf) rise=8
meas tran cross_7 when v(capa)=v(xdut.vthf) rise=9

* read each residue and the dump node at the end of its hold
meas tran residue_1 find v(capa) when v(run)=0.5*vdd rise=4
meas tran residue_2 find v(capa) when v(run)=0.5*vdd rise=6
meas tran residue_3 find v(capa) when v(run)=0.5*vdd rise=8
meas tran residue_4 find v(capa) when v(run)=0.5*vdd rise=10
meas tran residue_5 find v(capa) when v(run)=0.5*vdd rise=12
meas tran residue_6 find v(capa) when v(run)=0.5*vdd rise=14
meas tran residue_7 find v(capa) when v(run)=0.5*vdd rise=16
meas tran dump_1 find v(xdut.dump) when v(run)=0.5*vdd rise=4
meas tran dump_7 find v(xdut.dump) when v(run)=0.5*vdd rise=16

* compare each stopped ramp with the reference
let ramp_ps = (cross_0 - start_0) * 1e12
let restart_err_ps_1 = (cross_1 - start_1 - 200e-9) * 1e12 - ramp_ps
let restart_err_ps_2 = (cross_2 - start_2 - 200e-9) * 1e12 - ramp_ps
let restart_err_ps_3 = (cross_3 - start_3 - 200e-9) * 1e12 - ramp_ps
let restart_err_ps_4 = (cross_4 - start_4 - 200e-9) * 1e12 - ramp_ps
let restart_err_ps_5 = (cross_5 - start_5 - 200e-9) * 1e12 - ramp_ps
let restart_err_ps_6 = (cross_6 - start_6 - 200e-9) * 1e12 - ramp_ps
let restart_err_ps_7 = (cross_7 - start_7 - 200e-9) * 1e12 - ramp_ps
let residue_mv_1 = residue_1 * 1e3
let residue_mv_2 = residue_2 * 1e3
let residue_mv_3 = residue_3 * 1e3
let residue_mv_4 = residue_4 * 1e3
let residue_mv_5 = residue_5 * 1e3
let residue_mv_6 = residue_6 * 1e3
let residue_mv_7 = residue_7 * 1e3
print ramp_ps residue_mv_1 residue_mv_2 residue_mv_3 residue_mv_4 residue_mv_5 residue_mv_6 residue_mv_7
print restart_err_ps_1 restart_err_ps_2 restart_err_ps_3 restart_err_ps_4 restart_err_ps_5 restart_err_ps_6 restart_err_ps_7

* time each swap's B ramp from its selection edge, against the uninterrupted swap
meas tran edge_0 when v(selb)=0.5*vdd rise=1
meas tran edge_1 when v(selb)=0.5*vdd rise=2
meas tran edge_2 when v(selb)=0.5*vdd rise=3
meas tran edge_3 when v(selb)=0.5*vdd rise=4
meas tran edge_4 when v(selb)=0.5*vdd rise=5
meas tran edge_5 when v(selb)=0.5*vdd rise=6
meas tran edge_6 when v(selb)=0.5*vdd rise=7
meas tran swap_cross_0 when v(capb)=v(xdut.vthf) rise=1 td=edge_0
meas tran swap_cross_1 when v(capb)=v(xdut.vthf) rise=1 td=edge_1
meas tran swap_cross_2 when v(capb)=v(xdut.vthf) rise=1 td=edge_2
meas tran swap_cross_3 when v(capb)=v(xdut.vthf) rise=1 td=edge_3
meas tran swap_cross_4 when v(capb)=v(xdut.vthf) rise=1 td=edge_4
meas tran swap_cross_5 when v(capb)=v(xdut.vthf) rise=1 td=edge_5
meas tran swap_cross_6 when v(capb)=v(xdut.vthf) rise=1 td=edge_6
let swap_ps = (swap_cross_0 - edge_0) * 1e12
let swap_err_ps_1 = (swap_cross_1 - edge_1 - 200e-9) * 1e12 - swap_ps
let swap_err_ps_2 = (swap_cross_2 - edge_2 - 200e-9) * 1e12 - swap_ps
let swap_err_ps_3 = (swap_cross_3 - edge_3 - 200e-9) * 1e12 - swap_ps
let swap_err_ps_4 = (swap_cross_4 - edge_4 - 200e-9) * 1e12 - swap_ps
let swap_err_ps_5 = (swap_cross_5 - edge_5 - 200e-9) * 1e12 - swap_ps
let swap_err_ps_6 = (swap_cross_6 - edge_6 - 200e-9) * 1e12 - swap_ps
print swap_ps swap_err_ps_1 swap_err_ps_2 swap_err_ps_3 swap_err_ps_4 swap_err_ps_5 swap_err_ps_6
print restart_err_ps_1 restart_err_ps_2 restart_err_ps_3 restart_err_ps_4 restart_err_ps_5 restart_err_ps_6 restart_err_ps_7 > restart.txt
print swap_err_ps_1 swap_err_ps_2 swap_err_ps_3 swap_err_ps_4 swap_err_ps_5 swap_err_ps_6 >> restart.txt
.endc

.end
