* Deferred flip bench
.include ../spice/tdc_bias.spice
.include ../spice/tdc_slice.spice
.include ../spice/tdc_ctrl.spice
.include ../spice/tdc_stage.spice

.param vdd=1.8 vrefin=1.2
.param hold=200n tail=5n free=45n edge=0.2n
.param start1=40n start2={start1+free+hold+tail+30n}
.param stop1={start1+free} stop2={start2+free}
.param reset2={start1+free+hold+tail+5n}

Vdd vdd 0 {vdd}

* reference through its source impedance
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* Two runs of two reset segments each. In the free run tin stays high past the
* first counting edge of capacitor B. The stopped run moves stop1 and stop2 into
* that ramp's comparator delay, holds, and restarts.
Vrst rst_src 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 {reset2} 0 {reset2+edge} {vdd} {reset2+10n} {vdd} {reset2+10n+edge} 0)
Rrst rst_src rst 500
Vtin tin_src 0 pwl(0 0
+ {start1} 0 {start1+edge} {vdd} {stop1} {vdd} {stop1+edge} 0
+ {stop1+hold} 0 {stop1+hold+edge} {vdd} {stop1+hold+tail} {vdd} {stop1+hold+tail+edge} 0
+ {start2} 0 {start2+edge} {vdd} {stop2} {vdd} {stop2+edge} 0
+ {stop2+hold} 0 {stop2+hold+edge} {vdd} {stop2+hold+tail} {vdd} {stop2+hold+tail+edge} 0)
Rtin tin_src tin 500

XS vdd 0 rst vbp vbpc vbc vth tin ck tnext tdc_stage

* counter clock buffer and interstage wire
Cck ck 0 5f
Ctnext tnext 0 5f

.control
set num_threads=1
save vdd tin ck xs.run xs.capb xs.outb xs.xslice.vthf xs.xctrl.tin_gate

* run free and find capacitor B's first crossing, firing and counting edge in each segment
tran 20p 620n 0 0.5n
let half = vdd[0] / 2
meas tran start_1 when v(tin)=$&half rise=1
meas tran start_2 when v(tin)=$&half rise=3
meas tran run_1 when v(xs.run)=$&half rise=1
meas tran cross_1 when v(xs.capb)=v(xs.xslice.vthf) rise=1 td=$&start_1
meas tran cross_2 when v(xs.capb)=v(xs.xslice.vthf) rise=1 td=$&start_2
meas tran fire_1 when v(xs.outb)=$&half rise=1 td=$&cross_1
meas tran fire_2 when v(xs.outb)=$&half rise=1 td=$&cross_2
meas tran edge_1 when v(ck)=$&half rise=1 td=$&cross_1
meas tran edge_2 when v(ck)=$&half rise=1 td=$&cross_2
let tc_ns = (fire_1 - cross_1) * 1e9
let tc_2_ns = (fire_2 - cross_2) * 1e9
let run_lag = run_1 - start_1
print tc_ns tc_2_ns

* Stop the current just after the crossing in the first segment and just before the
* comparator fires in the second. Each pwl corner sits half an edge ahead of the time
* at which tin crosses vdd/2.
let stop_early = cross_1 + 50e-12 - run_lag - 100e-12
let stop_late = fire_2 - 60e-12 - run_lag - 100e-12
alterparam stop1 = $&stop_early
alterparam stop2 = $&stop_late
reset
tran 20p 620n 0 0.5n

* next counting edge after each stop, against the free run
meas tran down_1 when v(tin)=$&tran1.half fall=1
meas tran up_1 when v(tin)=$&tran1.half rise=2
meas tran down_2 when v(tin)=$&tran1.half fall=3
meas tran up_2 when v(tin)=$&tran1.half rise=4
meas tran stopped_run_1 when v(xs.run)=$&tran1.half fall=1
meas tran stopped_run_2 when v(xs.run)=$&tran1.half fall=3
meas tran next_1 when v(ck)=$&tran1.half rise=1 td=$&down_1
meas tran next_2 when v(ck)=$&tran1.half rise=1 td=$&down_2
meas tran restart_run when v(xs.run)=$&tran1.half rise=4
meas tran restart_open when v(xs.xctrl.tin_gate)=$&tran1.half rise=4
let deferred_early_ps = (next_1 - (up_1 - down_1) - tran1.edge_1) * 1e12
let deferred_late_ps = (next_2 - (up_2 - down_2) - tran1.edge_2) * 1e12
let deferred_centre_ps = (deferred_early_ps + deferred_late_ps) / 2
let stop_after_cross_ns = (stopped_run_1 - tran1.cross_1) * 1e9
let stop_before_fire_ns = (tran1.fire_2 - stopped_run_2) * 1e9
let gate_node_ns = (restart_open - restart_run) * 1e9
print stop_after_cross_ns stop_before_fire_ns gate_node_ns

* The stage comes out ahead by tc - d - g for a current stopped a time d after the
* crossing, so each stop gives the gate that the latch really saw.
let tc_ns = tran1.tc_ns
let gate_early_ns = deferred_early_ps * 1e-3 + tc_ns - stop_after_cross_ns
let gate_late_ns = deferred_late_ps * 1e-3 + stop_before_fire_ns
let restart_gate_ns = (gate_early_ns + gate_late_ns) / 2
print gate_early_ns gate_late_ns
print deferred_early_ps deferred_late_ps deferred_centre_ps restart_gate_ns tc_ns
.endc

.end
