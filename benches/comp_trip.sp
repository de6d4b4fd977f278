* Comparator static trip bench
.include ../spice/tdc_slice.spice

.param vdd=1.8 vrefin=1.2
.param level_a=0 level_b=0
.param twake=5n tramp=10n slope=50e6 start=0.4

Vdd vdd 0 {vdd}

* charge bias, idle into the dump node
Ibp vbp 0 50u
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

* Hold both capacitors' reset switches open and the current in the dump node. Each input
* rests 100 mV under the threshold at the wake, so that its comparator arms, then ramps at
* 50 mV/ns to its level and stays there for about 200 ns. The inputs are driven, so that the
* comparators' kickback can't move a level.
Vsel sel_src 0 {vdd}
Vlow low_src 0 0
Vwake wake_src 0 pwl(0 0 {twake} 0 {twake+100p} {vdd})
Rsela sel_src sela 500
Rselb sel_src selb 500
Rrun low_src run 500
Rwakea wake_src wakea 500
Rwakeb wake_src wakeb 500
Vcapa capa_src 0 pwl(0 {start} {tramp} {start} {tramp+(0.5+level_a-start)/slope} {0.5+level_a})
Vcapb capb_src 0 pwl(0 {start} {tramp} {start} {tramp+(0.5+level_b-start)/slope} {0.5+level_b})
Rcapa capa_src capa 500
Rcapb capb_src capb 500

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
save vdd capa capb outa outb xdut.vthf

* Bisect each comparator's trip point from a bracket of 24 mV either side of vthf. A level
* that fires lowers the bracket's top, one that stays quiet raises its bottom, each at the
* level measured at the end of the hold against vthf, which still settles from the wake.
* The next levels are aimed at that settled vthf.
set lo_a = -24e-3
set hi_a = 24e-3
set lo_b = -24e-3
set hi_b = 24e-3
set drift = 0
set quiet_a = 0
set fired_a = 0
set quiet_b = 0
set fired_b = 0
repeat 8
  let mid_a = ($lo_a + $hi_a) / 2 + $drift
  let mid_b = ($lo_b + $hi_b) / 2 + $drift
  alterparam level_a = $&mid_a
  alterparam level_b = $&mid_b
  reset
  tran 1n 215n

  * read the levels and the outputs through the hold
  meas tran supply find v(vdd) at=214n
  meas tran va find v(capa) at=214n
  meas tran vb find v(capb) at=214n
  meas tran vt find v(xdut.vthf) at=214n
  let held = time gt 15n
  let peak_a = vecmax(v(outa) * held)
  let peak_b = vecmax(v(outb) * held)
  let level_a_now = va - vt
  let level_b_now = vb - vt
  print level_a_now peak_a level_b_now peak_b

  * aim the next levels at vthf as this run left it
  let drift = vt - 0.5
  set drift = $&drift

  * move each bracket
  if peak_a > 0.5 * supply
    set hi_a = $&level_a_now
    let fired_a = $fired_a + 1
    set fired_a = $&fired_a
  else
    set lo_a = $&level_a_now
    let quiet_a = $quiet_a + 1
    set quiet_a = $&quiet_a
  end
  if peak_b > 0.5 * supply
    set hi_b = $&level_b_now
    let fired_b = $fired_b + 1
    set fired_b = $&fired_b
  else
    set lo_b = $&level_b_now
    let quiet_b = $quiet_b + 1
    set quiet_b = $&quiet_b
  end
end

* Report only a trip point held between a quiet level and a level that fired. Without
* both, the trip point lies outside the bracket and no figure is printed.
let found = $quiet_a * $fired_a * $quiet_b * $fired_b
if found > 0
  let trip_a_mv = ($lo_a + $hi_a) / 2 * 1e3
  let trip_b_mv = ($lo_b + $hi_b) / 2 * 1e3
  let bracket_mv = max($hi_a - $lo_a, $hi_b - $lo_b) * 1e3
  if abs(trip_a_mv) > abs(trip_b_mv)
    let trip_offset_mv = trip_a_mv
  else
    let trip_offset_mv = trip_b_mv
  end
  print trip_a_mv trip_b_mv bracket_mv trip_offset_mv
else
  echo "comp_trip: a trip point lies outside 24 mV of vthf, no figure"
end
.endc

.end
