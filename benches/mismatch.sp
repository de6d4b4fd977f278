* Stage period mismatch
.include ../spice/tdc_bias.spice
.include ../spice/tdc_slice.spice
.include ../spice/tdc_ctrl.spice
.include ../spice/tdc_stage.spice

.param vdd=1.8 vrefin=1.2
.param on1=30n off1=125n on2=130n off2=225n

Vdd vdd 0 {vdd}

* reference through its source impedance
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* reset, then stage 1 alone and stage 2 alone
Vrst rst_src 0 pwl(0 {vdd} 25n {vdd} 25.2n 0)
Rrst rst_src rst 500
Vtin1 tin1_src 0 pwl(0 0 {on1} 0 {on1+0.2n} {vdd} {off1} {vdd} {off1+0.2n} 0)
Rtin1 tin1_src tin1 500
Vtin2 tin2_src 0 pwl(0 0 {on2} 0 {on2+0.2n} {vdd} {off2} {vdd} {off2+0.2n} 0)
Rtin2 tin2_src tin2 500

XS1 vdd 0 rst vbp vbpc vbc vth tin1 ck1 tnext1 tdc_stage
XS2 vdd 0 rst vbp vbpc vbc vth tin2 ck2 tnext2 tdc_stage

* counter clock buffers and interstage wires
Cck1 ck1 0 5f
Cck2 ck2 0 5f
Ctnext1 tnext1 0 5f
Ctnext2 tnext2 0 5f

.control
set num_threads=1
save ck1 ck2 vdd xs1.capa xs1.capb xs2.capa xs2.capb

* Run each stage alone for two periods after its first rising ck edge. The maximum step
* is left to the error control, which moves the periods by under 0.02%.
tran 20p 228n 0 2n
let points_alone = length(time)
let half = vdd[0] / 2
meas tran first1 when v(ck1)=$&half rise=1
meas tran last1 when v(ck1)=$&half rise=3
meas tran first2 when v(ck2)=$&half rise=1
meas tran last2 when v(ck2)=$&half rise=3
let period1_ns = (last1 - first1) / 2 * 1e9
let period2_ns = (last2 - first2) / 2 * 1e9
let period_mismatch_pct = 200 * (period2_ns - period1_ns) / (period1_ns + period2_ns)
print period1_ns period2_ns period_mismatch_pct

* Split the mismatch into the charge slope, the mean of both capacitors' ramps from
* 0.25 to 0.45 V, and the rest, which the crossings and the flips give. Both levels sit
* above the spike that the steering node leaves on a capacitor at its selection.
meas tran a1_low when v(xs1.capa)=0.25 rise=2
meas tran a1_high when v(xs1.capa)=0.45 rise=2
meas tran b1_low when v(xs1.capb)=0.25 rise=2
meas tran b1_high when v(xs1.capb)=0.45 rise=2
meas tran a2_low when v(xs2.capa)=0.25 rise=2
meas tran a2_high when v(xs2.capa)=0.45 rise=2
meas tran b2_low when v(xs2.capb)=0.25 rise=2
meas tran b2_high when v(xs2.capb)=0.45 rise=2
let ramp1 = (a1_high - a1_low) + (b1_high - b1_low)
let ramp2 = (a2_high - a2_low) + (b2_high - b2_low)
let slope_mismatch_pct = 200 * (ramp2 - ramp1) / (ramp1 + ramp2)
let cross_mismatch_pct = period_mismatch_pct - slope_mismatch_pct
print slope_mismatch_pct cross_mismatch_pct

* Pick a stage 1 flip after 55 ns and start stage 2 so that its first flip comes
* 5.5 ns ahead of it. Stage 2's first flip comes first_flip2 after its start.
meas tran quiet1 when v(ck1)=$&half cross=1 td=55n
meas tran flip2 when v(ck2)=$&half cross=1 td=130n
let first_flip2 = flip2 - 130.1e-9
let start2 = quiet1 - 5.5e-9 - first_flip2
set quiet_time = $&quiet1
alterparam on2 = $&start2
alterparam off2 = 360n
reset

* stage 2 started during a stage 1 ramp, and left running
tran 20p 75n 0 2n
let points_pulse = length(time)
meas tran started2 when v(ck2)=$&tran1.half cross=1 td=$&tran1.start2
meas tran running1 when v(ck1)=$&tran1.half cross=1 td=$&started2
let stop2 = started2 + 1e-9
alterparam off2 = $&stop2
reset

* the same start, then a stop during a stage 1 ramp
tran 20p 75n 0 2n
meas tran stopped1 when v(ck1)=$&tran1.half cross=1 td=$&tran2.stop2
let xtalk_pulse_ps = abs(stopped1 - $quiet_time) * 1e12
let xtalk_stop_ps = abs(stopped1 - tran2.running1) * 1e12
let xtalk_ps = 0.5 * (xtalk_pulse_ps + xtalk_stop_ps + abs(xtalk_pulse_ps - xtalk_stop_ps))
print xtalk_pulse_ps xtalk_stop_ps
print xtalk_ps

* accepted time points of the three runs
let timepoints = tran1.points_alone + tran2.points_pulse + length(time)
print timepoints
.endc

.end
