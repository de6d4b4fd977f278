* Deferred flip bench
.include ../spice/tdc_bias.spice
.include ../spice/tdc_slice.spice
.include ../spice/tdc_ctrl.spice
.include ../spice/tdc_stage.spice

.param vdd=1.8 vrefin=1.2
.param hold=100n tail=5n long_tail=30n free=45n edge=0.2n
.param stagger=4n segment={free+2*stagger+hold+tail+30n}
.param start1=40n start2={start1+segment} start3={start2+segment}
.param stop1={start1+free} stop2={start2+free+stagger} stop3={start3+free+2*stagger}
.param reset2={start2-25n} reset3={start3-25n}

Vdd vdd 0 {vdd}

* reference through its source impedance
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* Three runs of one reset segment each. In the free run tin stays high past the first
* counting edge of capacitor B, and its stops are staggered so that at most one of them
* falls inside a swap. The stopped run moves each stop against that ramp's crossing and
* comparator. The third restart pulse is long enough for a flip.
Vrst rst_src 0 pwl(0 {vdd} 25n {vdd} 25.2n 0
+ {reset2} 0 {reset2+edge} {vdd} {reset2+10n} {vdd} {reset2+10n+edge} 0
+ {reset3} 0 {reset3+edge} {vdd} {reset3+10n} {vdd} {reset3+10n+edge} 0)
Rrst rst_src rst 500
Vtin tin_src 0 pwl(0 0
+ {start1} 0 {start1+edge} {vdd} {stop1} {vdd} {stop1+edge} 0
+ {stop1+hold} 0 {stop1+hold+edge} {vdd} {stop1+hold+tail} {vdd} {stop1+hold+tail+edge} 0
+ {start2} 0 {start2+edge} {vdd} {stop2} {vdd} {stop2+edge} 0
+ {stop2+hold} 0 {stop2+hold+edge} {vdd} {stop2+hold+tail} {vdd} {stop2+hold+tail+edge} 0
+ {start3} 0 {start3+edge} {vdd} {stop3} {vdd} {stop3+edge} 0
+ {stop3+hold} 0 {stop3+hold+edge} {vdd} {stop3+hold+long_tail} {vdd} {stop3+hold+long_tail+edge} 0)
Rtin tin_src tin 500

XS vdd 0 rst vbp vbpc vbc vth tin ck tnext tdc_stage

* counter clock buffer and interstage wire
Cck ck 0 5f
Ctnext tnext 0 5f

.control
set num_threads=1
save vdd tin ck tnext xs.capb xs.outb xs.xslice.vthf xs.xctrl.tin_gate xs.xctrl.gating xs.xctrl.q xs.xslice.steer_a xs.xslice.steer_b

* run free and find capacitor B's first crossing, firing and counting edge in each segment
tran 20p 620n 0 0.5n
let half = vdd[0] / 2
let steering = v(xs.xslice.steer_a) + v(xs.xslice.steer_b)
meas tran start_1 when v(tin)=$&half rise=1
meas tran start_2 when v(tin)=$&half rise=3
meas tran start_3 when v(tin)=$&half rise=5
meas tran cross_1 when v(xs.capb)=v(xs.xslice.vthf) rise=1 td=$&start_1
meas tran cross_2 when v(xs.capb)=v(xs.xslice.vthf) rise=1 td=$&start_2
meas tran cross_3 when v(xs.capb)=v(xs.xslice.vthf) rise=1 td=$&start_3
meas tran fire_1 when v(xs.outb)=$&half rise=1 td=$&cross_1
meas tran fire_2 when v(xs.outb)=$&half rise=1 td=$&cross_2
meas tran fire_3 when v(xs.outb)=$&half rise=1 td=$&cross_3
meas tran edge_1 when v(ck)=$&half rise=1 td=$&cross_1
meas tran latch_3 when v(xs.xctrl.q)=$&half rise=1 td=$&cross_3
meas tran edge_2 when v(ck)=$&half rise=1 td=$&cross_2
let tc_ns = (fire_1 - cross_1) * 1e9
let tc_2_ns = (fire_2 - cross_2) * 1e9
print tc_ns tc_2_ns

* Time the current's stop and restart from tin, and the restart gate, at each free hold,
* and average over the holds whose stop found the current steering
meas tran down_1 when v(tin)=$&half fall=1
meas tran down_2 when v(tin)=$&half fall=3
meas tran down_3 when v(tin)=$&half fall=5
meas tran up_1 when v(tin)=$&half rise=2
meas tran up_2 when v(tin)=$&half rise=4
meas tran up_3 when v(tin)=$&half rise=6
meas tran steering_1 find steering at=$&down_1
meas tran steering_2 find steering at=$&down_2
meas tran steering_3 find steering at=$&down_3
meas tran stopped_1 when steering=$&half fall=1 td=$&down_1
meas tran stopped_2 when steering=$&half fall=1 td=$&down_2
meas tran stopped_3 when steering=$&half fall=1 td=$&down_3
meas tran restarted_1 when steering=$&half rise=1 td=$&up_1
meas tran restarted_2 when steering=$&half rise=1 td=$&up_2
meas tran restarted_3 when steering=$&half rise=1 td=$&up_3
meas tran closed_1 when v(xs.xctrl.gating)=$&half fall=1 td=$&down_1
meas tran closed_2 when v(xs.xctrl.gating)=$&half fall=1 td=$&down_2
meas tran closed_3 when v(xs.xctrl.gating)=$&half fall=1 td=$&down_3
meas tran opened_1 when v(xs.xctrl.tin_gate)=$&half rise=1 td=$&up_1
meas tran opened_2 when v(xs.xctrl.tin_gate)=$&half rise=1 td=$&up_2
meas tran opened_3 when v(xs.xctrl.tin_gate)=$&half rise=1 td=$&up_3
let use_1 = steering_1 gt half
let use_2 = steering_2 gt half
let use_3 = steering_3 gt half
let used = use_1 + use_2 + use_3
let stop_lag = (use_1 * (stopped_1 - down_1) + use_2 * (stopped_2 - down_2) + use_3 * (stopped_3 - down_3)) / used
let restart_lag = (use_1 * (restarted_1 - up_1) + use_2 * (restarted_2 - up_2) + use_3 * (restarted_3 - up_3)) / used
let close_lag = (use_1 * (closed_1 - down_1) + use_2 * (closed_2 - down_2) + use_3 * (closed_3 - down_3)) / used
let gate = (use_1 * (opened_1 - up_1) + use_2 * (opened_2 - up_2) + use_3 * (opened_3 - up_3)) / used
let stop_lag_ns = stop_lag * 1e9
let restart_lag_ns = restart_lag * 1e9
let gate_ns = gate * 1e9
let close_before_stop_ns = (stop_lag - close_lag) * 1e9
print used stop_lag_ns restart_lag_ns gate_ns close_before_stop_ns

* Stop the current just after the crossing in the first segment and just before the
* comparator fires in the second. In the third, close the latch inputs 30 ps after the
* latch has started to flip, the latest flip that they let complete in the hold.
* Each pwl corner sits half an edge ahead of the time at which tin crosses vdd/2.
* Place the early stop 0.2 ns after the crossing by the steering gates. The capacitor stops
* charging about 0.15 ns before they reach half swing and the switch's turn-off charge pulls
* it back a little further, so a stop nearer the crossing by this measure holds it below the
* threshold, where it either fires late in the hold or never.
let stop_early = cross_1 + 200e-12 - stop_lag - 100e-12
let stop_late = fire_2 - 60e-12 - stop_lag - 100e-12
let stop_fired = latch_3 + 30e-12 - close_lag - 100e-12
alterparam stop1 = $&stop_early
alterparam stop2 = $&stop_late
alterparam stop3 = $&stop_fired
reset
tran 20p 620n 0 0.5n
let steering = v(xs.xslice.steer_a) + v(xs.xslice.steer_b)

* next counting edge after each deferred stop, against the free run
meas tran down_1 when v(tin)=$&tran1.half fall=1
meas tran up_1 when v(tin)=$&tran1.half rise=2
meas tran down_2 when v(tin)=$&tran1.half fall=3
meas tran up_2 when v(tin)=$&tran1.half rise=4
meas tran down_3 when v(tin)=$&tran1.half fall=5
meas tran up_3 when v(tin)=$&tran1.half rise=6
meas tran end_3 when v(tin)=$&tran1.half fall=6
meas tran stopped_1 when steering=$&tran1.half fall=1 td=$&down_1
meas tran stopped_2 when steering=$&tran1.half fall=1 td=$&down_2
meas tran stopped_3 when steering=$&tran1.half fall=1 td=$&down_3
meas tran next_1 when v(ck)=$&tran1.half rise=1 td=$&down_1
meas tran next_2 when v(ck)=$&tran1.half rise=1 td=$&down_2
let deferred_early_ps = (next_1 - (up_1 - down_1) - tran1.edge_1) * 1e12
let deferred_late_ps = (next_2 - (up_2 - down_2) - tran1.edge_2) * 1e12
let deferred_centre_ps = (deferred_early_ps + deferred_late_ps) / 2
let stop_after_cross_ns = (stopped_1 - tran1.cross_1) * 1e9
let stop_before_fire_ns = (tran1.fire_2 - stopped_2) * 1e9
let stop_after_fire_ns = (stopped_3 - tran1.fire_3) * 1e9
print stop_after_cross_ns stop_before_fire_ns stop_after_fire_ns

* The stage comes out ahead by tc - d - (g - r) for a current stopped a time d after the
* crossing, so each stop gives the gate g - r that the latch really saw.
let tc_ns = tran1.tc_ns
let gate_early_ns = deferred_early_ps * 1e-3 + tc_ns - stop_after_cross_ns
let gate_late_ns = deferred_late_ps * 1e-3 + stop_before_fire_ns
let restart_gate_ns = (gate_early_ns + gate_late_ns) / 2
print gate_early_ns gate_late_ns

* Check that the third stop's flip left the first-flip detector clear: the next pulse's
* tnext must rise and fall at that pulse's first flip, before tin falls.
meas tran hold_flip when v(ck)=$&tran1.half cross=1 td=$&down_3
meas tran first_flip when v(ck)=$&tran1.half cross=1 td=$&up_3
meas tran tnext_area integ v(tnext) from=$&up_3 to=$&end_3
let flip_in_hold = hold_flip lt up_3
let tnext_ns = tnext_area / vdd[0] * 1e9
let first_flip_ns = (first_flip - up_3) * 1e9
let detector_clear = (tnext_ns gt 1) and (first_flip lt end_3) and (abs(tnext_ns - first_flip_ns) lt 1.5)
print flip_in_hold tnext_ns first_flip_ns
print deferred_early_ps deferred_late_ps deferred_centre_ps restart_gate_ns tc_ns detector_clear
.endc

.end
