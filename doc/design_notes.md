# Design notes

Each entry is a design failure met while building the converter, with its
cause and its fix. Figures are from the schematic (`signoff sim` runs of
`signoff/tdc.toml`, or short ngspice runs of a block where the entry says so)
unless an entry says otherwise.

## Reference and biases

**The cascode gate would have to sit below vss.** Holding the source devices'
drains at 1.2 V, like the master's, needs `vbpc` at -0.02 V at tt and -0.1 V
at ss_cold. The cause is the pfet_01v8 threshold (about 1 V) with body effect,
since the n-well is at vdd. `vbpc` is tied to vss through a res_high_po, which
puts the drains at 1.12 to 1.28 V over the four corners (`ref_loop` runs, node
print of the vth copy).

**Phase margin of 20 degrees with the op-amp biased from a copy on `vbp`.** The
output sink tracked the op-amp's own output, which gave a negative output
conductance and closed a positive loop. The op-amp is now biased from vdd
through a resistor. Its current varies by about 35% over the corners, and the
margins in `ref_loop` include that.

**Gain margin of 8.8 dB.** A 2 kOhm nulling resistor, below 1/gm of the
second stage (2.5 kOhm), put the Miller zero in the right half-plane. It is
now 4 kOhm.

**The master's drain spread from 1188 to 1225 mV over mismatch samples.** The
short weak-inversion mirror loads (w=10 l=0.3) had their mismatch multiplied by
gm3/gm1 of about 5. With loads of w=40 l=1 and an input pair of w=2 l=4 the
spread is 1195 to 1205 mV over 10 fixed-seed samples at tt. An input length of
8 um cut the gain margin to 15.6 dB, so 4 um was kept.

**The loop cannot be cut in a deck that holds `tdc_bias`.** The op-amp's
input and output are inside the cell. `ref_loop` reads the loop gain from the
closed loop, T = v(master) / (v(vrefin) - v(master)), with AC on `vrefin`,
which reaches only the op-amp's inverting input. Against a real 1 GH / 1 GF
break on a scratch copy of the bias, the reading agreed within 4 degrees of
phase margin and 1 to 2.5 dB of gain margin at the four corners.

**res_xhigh_po makes no noise in ngspice `.noise`.** Its body is a
voltage-dependent resistor. A 10 kOhm res_high_po gives 12.9 nV/rtHz, which is
4kTR, so only res_high_po is used.

## Slice and comparator

**A standard-threshold PMOS input pair has no headroom at ss_cold.** Its Vsg
is 0.96 to 1.06 V at a 0.5 V input, which leaves nothing for the tail at
1.62 V. The preamps use pfet_01v8_lvt with the bulk on the tail (Vsg about
0.77 V).

**The preamp tails were starved by 30%.** The power-down switch on the
source side dropped 22 mV while the units run near weak inversion. It now sits
on the drain side and is 16 um wide.

**The comparator fired 14 to 37 mV early.** `comp_delay`, woken 3 ns ahead,
still showed positive delays, so it went unseen until a comparator woken 10 ns
ahead fired 0.37 ns before the crossing at ff_hot. The chain's gain was only
about 7 and the threshold inverter switched 0.17 V above the chain's common
mode. The loads were raised to 15 kOhm, so the common mode sits just under the
switching point. The static offset is now -5.3 to +1.7 mV over the corners,
and the delay rose to the figures in the README.

**A comparator armed from the wrong output armed early on wake.** Asleep, the
positive output of the last preamp reads "not crossed". The arming latch now
reads the negative output, which reads "crossed" while asleep, so the wake
transient cannot arm it.

**Droop at a low residue looked like leakage.** It is the tail of the
steering node settling after the stop (about 10 ns), and it is the same at tt
and ff_hot. The droop window starts 5 ns after the stop.

**Comparator delay above the design target.** The four preamps take about
0.47 ns at tt and the threshold inverter and output gates about 0.33 ns more.
Lower load resistance or a smaller input pair gains about 3% and raises the
systematic offset; more tail current is limited by the 550 uA ceiling (the
comparator draws 440 uA at ff_hot). The row allows 1.5 ns and is met, but the
design target of 0.6 ns is not, and the SNDR row is expected to fail above
0.8 ns. This stays open until the model shows the cost.

**Stage-to-stage period mismatch above 2% sigma.** With the first preamp pair
the same as the rest (pfet_01v8_lvt w=4 l=0.35) the `mismatch` bench gave
2.66% sigma over its 30 fixed-seed samples at tt. The comparator's input
offset (about 13 mV sigma from the pair alone) dominates, because each
crossing's offset moves the period by offset/vth. These attempts were run,
each a `signoff sim signoff/tdc.toml mismatch` of 30 samples at tt:

| Attempt | First preamp | Period mismatch | Other rows |
|---|---|---|---|
| 1 | w=4 l=0.35, loads w=0.35 l=14 | 2.66% | all met |
| 2 | w=12 l=1 | 1.77% | ramp linearity 5.3 to 14.5 mV, droop 2.76 mV, missed |
| 3 | w=12 l=1, filter 2 pF, `vth` 3.6 pF | 1.75% | as attempt 2; cross-talk 3 to 51 ps |
| 4a | w=6 l=0.5, loads w=1.41 l=57 | 2.24% | ramp linearity 0.80 mV |
| 4b | w=8 l=0.5, loads w=1.41 l=57 | 2.08% | ramp linearity 1.03 mV |
| 4c | w=4 l=0.35, loads w=1.41 l=57 | 2.74% | ramp linearity 0.37 mV |
| 5 | w=12 l=1, first preamp never asleep | not run | ramp linearity 2.55 mV, droop 1.65 mV, missed |
| 6 | w=8 l=0.5, loads w=0.35 l=14 (kept) | 2.04% | ramp linearity 0.95 mV, droop 0.80 mV, met |

The first pair's gate capacitance hangs on the timing capacitor. It changes as
the pair leaves balance and as the tail wakes, which bends the ramp and drags
a low residue in the hold, so a pair large enough for 2% costs the linearity
and droop rows. Wider first-stage loads did not help (4c against 1), so the
load resistors are not the main source. The design keeps w=8 l=0.5 with the
original loads (attempt 6), and the row stays open at 2.04%. A smaller offset needs a different
comparator input, for example offset storage on the first stage or an input
buffer that isolates the capacitor, which is not built yet.

**The larger first pair's wake kick reached the other stage.** With the
w=12 l=1 pair, a stage-2 pulse during a stage-1 ramp moved stage 1's next
edge by 101 to 182 ps. The kick lands on the stage's own filtered `vth` and
leaks through the shared `vth` node. The local filter capacitor was raised
from 0.5 to 2 pF and the shared one in `tdc_bias` from 1.8 to 3.6 pF, which
brought the shift down to 3 to 51 ps. It is still above the 20 ps budget at
some samples.

**The comparator's arming latch flipped in one time step.** At ngspice's
default `reltol` of 1e-3 the arming latch of a comparator lost its state in a
single 0.5 ns step at the crossing, and the stage stopped after its first flip.
The latch's set input (the NOR of `crossed` and `en_n`) fell in the same
instant as the output gate fired, and the gate overlap of the falling `out_n`
and `out_s` landed on the latch's own node, so the latch was undriven and
kicked at once. The set NOR now reads `crossed` through two slow inverters
(`crossed_late`), which keeps the latch driven until the stage has flipped and
put the comparator to sleep, and the output gate reads a buffered copy of the
arming state (`gate_armed`).

**The full capacitor poured charge into the empty one at each swap.** `sela`
rises about 0.12 ns before `selb` falls, because the control latch's `q` rises
before `qb` falls. The plain steering gates then joined both capacitors
through the steering node for that time, and about 80 fC moved from the full
capacitor into the empty one: a head start of 70 mV, about 1.4 ns a half
period. Its size followed the edge overlap and so the simulator's step. With
`reltol` at 1e-4, P1 was 19.69 ns, and at 1e-3 21.35 ns. Each steering gate is
now a three-input NOR that also waits for the other steering gate to fall
(break-before-make). P1 at tt rose to 22.39 ns, close to 2(R3 C + tc + tlatch).
This head start was most of the 2 ns by which P1 fell short of that sum.

**The first-edge detector loses its state at large time steps.** With the
fixes above, the converter at 20 ns and tt gives P1 of 22.387, 22.375 and
22.401 ns at `reltol` 1e-4 and 1e-5 (0.5 ns maximum step) and 1e-3 with a
0.1 ns maximum step, and code errors of 0.105, 0.098 and 0.113 % FS. At 1e-3
with the 0.5 ns maximum step, and at 1e-4 with a 2 ns maximum step, the
first-edge detector's `seen` latch is set in one step with no rising `ck`,
so stage 2's input ends early in some periods (first-edge term 7 to 8 % FS).
Two real faults of the detector were found this way and fixed: `m` was armed
from `ck_n` while `ck` could still be high, so the set pair of `seen` (`ck`
and `m`) could conduct, and floating nodes inside the stacks faced `seen_n`
(one drifted up to 1.9 V and set `seen`). `m` is now armed from its own
inverter of `ck`, and each stack has its clear device at the bottom. In a
one-stage test with twelve pulses at 1e-3 and a 0.5 ns step, one pulse in
twelve still fails, with `seen` flipping inside one 0.23 to 0.45 ns step and
no conducting pull-down at either end of it. With a 0.1 ns maximum step every
pulse is right at 1e-3. The second version's sign-off therefore ran at
`reltol` 1e-4 with a 0.5 ns maximum step, with KLU. That detector was later
replaced by the first-flip detector (see "The first-flip detector settled in
its other state in one step").

**Device bypass gave wrong currents.** With `bypass=1` the load time of the
first 1.6 us of the 150 ns conversion at tt fell from 136 to 99 s, but the
`startup` bench at ff_hot then showed the charge current drifting by 0.6% over
10 us with constant gate voltages, and a 4% step at the last time point, so
`settle_us` read 12 us. Without bypass the current is flat at 56.317 uA. The
option was dropped.

`make tolerance` reruns the conversion at several values of `reltol` (now 1e-4
and 1e-5) and reports whether P1 agrees within 0.2% and the code error within
0.1% of full scale.

**The restart error followed the fixed dump level.** The steering node
(about 30 fF) sat at 0.25 V through the hold and traded charge with the
capacitor at the restart, 0.6 ps per mV of residue, 277 ps peak to peak at
tt. The dump node is now held at the selected capacitor's voltage by a
follower: a PMOS low-Vt pair (bulk on vdd, so its output can reach the sink's
gate near vss), a low-Vt NMOS mirror, an NMOS sink of 16 um and a 10 uA
pull-up, compensated by 50 fF and a nulling resistor, with the selected
capacitor switched onto its input. The current flows through the hold, so
the source and cascode never change state. The dump switch is as wide as a
steering switch, so the steering node sits at the same level in the hold as
in the ramp. These attempts were run on the `restart` bench:

| Attempt | Change | Restart error (peak to peak) |
|---|---|---|
| 1 | follower with a sink only, make-before-break at the stop | -600 to -370 ps at tt; the dump node could not follow a rising ramp with its switch open, so the capacitor drained into it at the stop |
| 2 | 10 uA pull-up, steering opened before the dump closes at a stop | offset of 20 to 30 mV near vss with the pair's bulk on its tail |
| 3 | pair bulk on vdd, w=4 l=2 low-Vt loads | a stop just below `vth` crossed 60 ps late at tt, from the switching gap at the restart |
| 4 | dump gate's run input one gate later (`run_d`), its rise matched to the steering gates | 35.6 ps (tt), 137 (ss_cold), 67 (ss_hot), 33.9 (ff_hot) |
| 5 | a slow dump-gate pull-down so that the two switches overlap | 68 ps at tt, dropped |
| 6 | attempt 4 with the comparator and bias of this change | 36 ps (tt), 131 (ss_cold), 66 (ss_hot), 34 (ff_hot) |
| 7 | attempt 6 on the extracted slice of the final layout | 103 ps (tt), 353 (ss_cold), 303 (ss_hot), 52.9 (ff_hot), with constant parts of 110 to 440 ps that only offset the code |
| 8 | reset released at the wake, dump node following the capacitor steered last, wider steering pull-ups, bench with six stops after a real swap added (extracted) | 297 ps (tt), 606 (ss_cold), 585 (ss_hot), 295 (ff_hot), set by the stops in the swap gap (134 to 431 ps at tt, 262 to 859 ps at ss_cold); the residue stops alone span 145 ps (tt) and 279 ps (ss_cold) peak to peak, in the sign-off run of 65b79d7 |

The remaining trend with residue at tt comes from the steering switch's
channel charge, which depends on the residue and splits differently at the
stop and at the restart; halving XSA only brought it from 37 to 30 ps. At
the slow corners the last stop, 0.3 ns before the crossing, crosses late by
up to 130 ps: the restart path (`run` to a three-high PMOS stack to the XSA
gate) takes about 0.35 ns at ss_cold, and the charge parked on the steering
node in that gap reaches the capacitor only after a residue that close to
`vth` has to cross. The row stays open at ss_cold and ss_hot. A faster
steering rise edge, or a restart with no gap, is the next thing to try.

**The wake kick reached the capacitor before its reset released.** Each
comparator woke with its capacitor's selection, and the first input pair's
gate coupled the tail's rise onto the capacitor after the reset switch had
let it go (about 16 mV). Each reset switch is now released about 0.6 ns (tt)
after its selection and wake, while the steering switch closes at once, so
the source runs into the reset switch for that time and the kick goes to vss.

**Why P1 fell about 2 ns short of 2(R3 C + tc).** On the first version's
netlist run as one stage at tt, P1 was 19.76 ns. A line fitted to the ramp
reached 0 V 1.60 ns before `sela` rose, and the new capacitor stepped to
76 mV within 0.2 ns of the swap. Three causes add up: both steering switches
were on together for about a gate delay at each swap, so the full capacitor
pushed charge through the steering node into the empty one; the steering
node's own charge (0.57 V on about 35 fF) went along; and the wake kick added
about 16 mV. The 1 pF assumption hides part of it, because the capacitor node
is 1.055 to 1.067 pF with its switches and comparator (47 mV/ns at tt, a full
ramp of 10.6 ns). After the steering interlock and the delayed reset release
the fitted line meets 0 V at the swap within 3 ps, and P1 at tt is 23.4 ns
against 2(10.67 + 0.78 + 0.42) = 23.7 ns. Full scale at tt falls from about
7.6 to 6.4 codes.

**Sixteen source fingers written with m had one finger's mismatch.** The
kit divides each mismatch draw by the root of w l mult, and `mult` defaults
to 1, so `m=16` alone gave the slope a sigma of 2.03%. Each multiplied device
whose matching matters now carries `mult` equal to `m`.

**The larger gate load on `vbp` cut the reference loop's phase margin.** With
the source at four times the area the margin fell to 50.3 degrees at ss_hot.
The op-amp's Miller capacitor went from 7.2 to 10.4 pF, which gives 61.9
degrees.

**The comparator bias recovered slowly from each wake.** Each wake pulls
about 0.1 pC of channel charge from `vbc` (the tails go from triode at zero
drain voltage to saturation), and with four diode units at 20 uA on 7.2 pF the
node took about 100 ns to recover. The first preamp's tail drifted with it and
dragged a held residue through the input pair's gate. With the benches given
the bias's own `vbc` network, droop at ff_hot was 0.93 mV, close to its 1 mV
row. Twenty diode units at 100 uA recover `vbc` in a few ns and bring droop
to 0.45 mV at ff_hot, for 0.14 mW. The benches now model `vbc` as `tdc_bias`
builds it.

**The comparator is faster but still above its 0.8 ns ceiling at three
corners.** These attempts were run on `comp_delay`:

| Attempt | Change | Delay (tt, ss_cold, ss_hot, ff_hot) |
|---|---|---|
| 1 | threshold inverter on the positive output (p4) | 0.65, 0.73, 0.86, 0.40 ns, but fired at wake at ff_hot (out_peak 1.41 V) and 6.5 to 12.7 mV late in the stage; reverted |
| 2 | later preamps at 100 uA (20 units) with loads scaled to keep the common mode, later pairs w=3 | 0.765, 0.855, 1.023, 0.952 ns |
| 3 | first preamp tail at 120 or 100 uA | droop at ff_hot 1.08 and 1.00 mV; kept at 80 uA |
| 4 | attempt 2 with the stiffer `vbc` | 0.712 (tt) to 0.980 ns (ss_hot) |

The pairs run in strong inversion at a gain of 2 to 3.3 a stage, so 150 to
450 ps is spent after the last zero crossing, and a faster output path, a
second inverter or a higher-gain last stage gained no more than about 30 ps
each. The ceiling row stays open at ss_cold, ss_hot and ff_hot.

**The restart gate spread too far over the corners.** A chain of
standard-threshold inverters gave g of 0.16 ns at ff_hot against 0.42 ns at
ss_cold, which put ff_hot's deferred error centre at -196 ps, and an RC gate
was no flatter. A chain of four low-threshold inverters has a delay ratio of
about 1.6 between ss_cold and ff_hot and centres the deferred error within
+-110 ps at every corner.

## Slice layout

**A slice drawn in one long row missed the delay row at the slow corners.**
The first layout placed every device in one row over a shared channel of
metal3 tracks. It was DRC clean and LVS matched, but the comparator's wiring
put 5 to 9 fF on each preamp output and 7 fF on `crossed`, and the extracted
comparator delay was 1.40 (tt), 1.58 (ss_cold), 1.85 (ss_hot) and 1.49 ns
(ff_hot) against 0.85 to 1.11 ns on the schematic of that time. Removing the
comparator's wiring capacitors from the extracted netlist gave back the
schematic figure, so the whole gap was wiring. `crossed` costs about 45 ps per
fF at ss_hot, because only the small low-Vt PMOS of the threshold inverter
pulls it up, and each preamp output 8 to 15 ps per fF. The slice was redrawn
with each comparator as a compact cell beside its capacitor (pairs on a shared
diffusion, loads below, tails above, logic right after the fourth preamp) and
short tracks for each row. The preamp outputs now carry 2.3 to 5.8 fF and
`crossed` 3.4 fF, and the extracted delay is 0.88 (tt), 1.10 (ss_cold), 1.25
(ss_hot) and 0.82 ns (ff_hot). The preamp tails were then drawn as eight
wide fingers each, which kept a `comp_delay` run under 30 s (see "The drawn
tails mirrored less current than the schematic" below for why they are now
one finger a unit).

**The capacitor nodes sit at their 60 fF budget.** capa carries 58.7 fF and
capb 59.8 fF in the extraction, of which about 51 fF is the top plate's edge
over its own bottom plate in the kit's MIM generator. The ramp is 44.6 mV/ns
at tt on the extracted slice against 47 mV/ns on the schematic.

**Benches cut short by the slower extracted comparator.** On the extracted
slice the comparator fired after the end of the `ramp` run at ss_cold and
ss_hot, and the failed measure voided the linearity figure, and the `deferred`
bench's free run ended before capacitor B's comparator fired at ss_hot. The
ramp run now lasts 24 ns and the deferred free run 45 ns.

**Cross-talk on the schematic and on the drawn slice.** With the stage-2 stop
case added to `mismatch`, a stage-2 pulse during a stage-1 ramp moved stage
1's next edge by up to 22.5 ps on the schematic over 30 samples at tt, against
the 20 ps budget. On the extracted slice, where the filtered `vth` track keeps
away from the ramp tracks, the worst of the 30 samples is 10.2 ps. The
`mismatch` bench's stage runs were lengthened from 130 to 160 ns each, because
the extracted slice's longer period put the fifth counting edge past the end
of the first.

## Crossed corners

`make crossed` runs the short benches once at three crossings that the
locked corners leave out, on the extracted slice (schematic bias and
control): fast transistors at 1.62 V and 85 C with low R and C
(ff_hot_lowv), slow transistors at 1.62 V and -40 C with low R and C
(ss_cold_lowrc), and fast transistors at 1.98 V and -40 C with high R and C
(ff_cold_highrc). The figures below are from its run on commit 325b139, whose
circuits are those of this version. Every locked row held, the comparator
delay at ff_hot_lowv by only 25 ps.

| Figure | ff_hot_lowv | ss_cold_lowrc | ff_cold_highrc |
|---|---|---|---|
| comp_delay (ns) | 1.48 | 1.11 | 1.03 |
| comparator static trip point (mV) | +17.3 | -1.01 | -0.03 |
| ramp linearity (mV) | 0.99 | 0.51 | 0.83 |
| droop (mV) | 0.52 | 0.41 | 0.50 |
| reference phase margin (deg), gain margin (dB) | 57.2, 19.2 | 64.2, 20.0 | 79.5, 15.1 |
| reference start-up (us) | 1.30 | 1.36 | 1.12 |
| restart error peak to peak (ps) | 374 | 600 | 297 |
| deferred flip centre (ps) | +279.6 | +92.3 | -217.3 |

**The comparator trips 17 mV late at ff_hot_lowv.** The threshold inverter's
standard-threshold PMOS sets its switching point with the supply, and at
1.62 V with fast transistors it sits above the chain's common mode, so the
comparator fires 17.3 mV over `vthf` in a hold and 1.48 ns after a 50 mV/ns
crossing. It never fires below the threshold there, which is the fault that
the trip row guards, but the delay is within 25 ps of its row. The old
comparator, with a low-threshold PMOS, read 0.97 ns at that corner.

**The deferred flip centre misses at two crossed corners.** The restart
gate's chain of low-threshold inverters spreads over the corners more than
the comparator delay does, and the crossed corners pull the two apart: the
centre reads +279.6 ps at ff_hot_lowv, where the comparator is slowest
against the gate, and -217.3 ps at ff_cold_highrc, where the gate is shortest
against the slowest ramp.

Both are listed in `signoff/pending` (crossed-trip and crossed-deferred). The
crossed corners stay out of `signoff/tdc.toml`, in `corners/crossed.toml`.

## Control and logic

**Counts from the cosimulated counters were garbled.** An `adc_bridge` with
`in_low` below `in_high` gives an unknown state between the thresholds, and
Icarus counts both 0 to x and x to 1 as rising edges. Both thresholds are now
vdd/2.

**The counters stayed unknown.** With `rst_n` low from time 0 the
asynchronous reset never saw a falling edge. The bench drives `rst_n` high for
the first nanosecond, then low.

**The conversion run timed out at 12 minutes.** Any XSPICE device in a deck
makes ngspice reduce `trtol` to 1, which cost about 1.6 times the timepoints.
The logic has no path back into the converter, so the converter deck holds no
XSPICE device and saves `clk`, `rst_n` and the two buffered counter clocks; a
second ngspice deck replays them into the bridges and the `d_cosim` logic.

**The maximum time step does not set the run time.** Changing it from 50 ps to
0.5 ns did not change the CPU time, which is set by error control around each
latch flip (120 to 170 timepoints a flip). The conversion run at tt and 150 ns
took 292 to 314 s of CPU on an otherwise quiet machine, against a budget of
240 s, and about 105 s at 20 ns. With eight runs side by side on the eight
cores, as in a sign-off, the same run took 714 s of CPU (tt, 150 ns) and the
slowest, ff_hot at 130 ns, took 1112 s, so the bench's time-out is 30 minutes.

**The demo passed with no conversion.** Once `signoff/tdc.toml` named the
slice's GDS, `make demo` on a clean clone failed at once in every run (no
layout file), yet printed the error line as a result and exited 0, because it
took any line that began with the run's name. The demo, `make tolerance` and
`make signoff` now draw the layout first, and the demo reads only a line that
carries `code_err_pct`.

**The logic reset test failed with every bit known.** Icarus returns 1 from
`$isunknown` for a concatenation that holds a signed part, so the first reset
test counted all 79 of its checks as failures. The test now compares the
XOR reduction of each output with `'x`.

**The routed logic broke a metal3 spacing rule at an edge pin.** With the
flow's default 1 um core margin a metal3 shape at a row end sat 0.25 um from
an edge pin, and KLayout's DRC found 4 errors (m3.2) that the router had not
flagged. The core margin is now 4 um.

**Hold buffers ate the setup slack of the counter crossing.** A hold
uncertainty of 0.25 ns with the 0.1 ns hold margin made the flow insert 161
hold buffers, one of them a 1.2 ns delay cell on each count output, which also
feeds the crossing into `clk`, and the setup slack fell to 0.066 ns. With the
hold uncertainty at 0.05 ns no hold buffer is needed and the setup slack is
1.17 ns (`signoff sim signoff/tdc.toml flow`).

**A rising-edge detector cannot end stage 2 at the first flip.** With every
flip counted, stage 2's input must end at stage 1's first flip of either
direction, and the old detector armed on a low `ck` and fired on its next rise,
so half of the pulses ran a whole half period too long (first-flip term
8.74% FS in a 20 ns conversion at tt with the new counters and the old
control). The detector now keeps the level of `ck` at the end of the clear
pulse in a reference latch that is transparent while `clr` is high, and sets
`seen` when `ck` leaves that level. `tnext` falls 0.38 ns after the first
flip of either direction at tt.

**The first-flip detector settled in its other state in one step.** With a
2 ns maximum step at reltol 1e-4, `seen_n` fell from 1.8 V to 0.28 V within
one 0.3 ns step in one pulse of ten, with `ck`, `ref` and `clr` steady, no
conducting pull-down and its pull-up on (a 2.2 us converter run at tt). Once
the step is long against a storage node's capacitance, both states of the
latch solve the circuit. Each storage node of the detector now carries the
gate of a w=2 l=2 NMOS (about 34 fF when high). That held every pulse at
reltol 1e-4 with a 2 ns step and at 1e-3 with a 0.5 ns step, and delays
`tnext`'s fall by about 0.16 ns (0.38 against 0.22 ns after the first flip).

**The top bit of Y1 was never exercised.** With every flip counted, stage 1
makes at most 12 flips a period with the typical model parameters, so a copy
of the counter with its top bit stuck at 0 passed the logic bench. The bench
now also runs the model with a 17 ns period (at least 16 flips a period),
which caught that copy with 302 failures, and with a 36 ns period.

## Model and SNDR

**A stop just after a swap gained up to 0.75 ns.** Each ramp starts when its
reset switch releases, about 0.6 ns (tt) after the swap. A stop inside that
window cuts it short, and the rest of the window is not spent again at the
restart. The `conversion` run at tt and 75 ns showed stops 0.16 to 0.37 ns
after a swap gaining 274 to 334 ps, and the `restart` bench never stops that
early. The model's stage run now stops 0.25, 0.5 and 0.8 ns after a swap, and
its restart curve reaches -331 ps (tt) and -747 ps (ss_hot) there. This
window is the largest single error term in the model's SNDR.

**The current stops about half a nanosecond after `tin` falls.** `run` and the
steering gates take 0.46 ns (tt) to 0.74 ns (ss_hot), so a stop planned
0.6 ns before a crossing at ss_hot became a deferred flip in the model's stage
run. The model carries this stop delay, defers any crossing before the current
has stopped, and the stage run's last stop leads the crossing by tc + 0.3 ns.
Because the latch inputs close at once on `tin_b`, the window in which a flip is
deferred is tc plus the stop delay wide.

**The model drifted from the transistors after reset.** It first started each
capacitor from the level at which a ramp starts after a swap, about -47 mV,
which holds the reset switch's release, so its phase drifted away from the
converter's. `rst` now empties both capacitors to 0 V in the model, and the
Y1 sequence of a 75 ns conversion at tt then matches the transistors' in every
one of the 34 periods (Y2 differs in 2).

**The comparator noise deck ran for minutes.** A DC sweep to find the
comparator's balance point needed gmin stepping at every point on the
extracted slice and ran for over 3 minutes. The deck now finds the balance
point with a secant step over four `op` runs, and adds `.option sparse` after
the header, because KLU breaks `.noise`.

**The planned preamp fault stops the comparator instead of slowing it.**
Drawn three times too long, the first preamp's load resistors carry its 40 uA
a side at about 1.8 V, the next pair is cut off, and the comparator fires as
it wakes (`comp_delay` at tt on the schematic: -0.64 ns, out_peak 1.8 V). The
stage then chatters, which is a gross fault of function, not a slower
comparator. The planted fault is instead a copy slip that keeps the bias: the
second to fourth preamps drawn with the first preamp's input pair (w=8 l=0.5).
It raises the extracted comparator delay from 0.67 to 1.52 ns in the stage at
tt and from 1.25 to 1.97 ns in `comp_delay` at ss_hot, and the model's SNDR at
tt from 61.2 to 55.9 dB.

**The first dynamic-range figure ignored a dead zone.** `dr_db` was first
the power of a full-scale sine against the in-band noise of a -60 dBFS run,
which gave 75.09 dB at ss_cold, while the same converter read a -60 dBFS sine
at -6.8 dB SNDR: the small tone was lost along with its noise. The figure is
now the amplitude at which the SNDR falls to 0 dB, interpolated between runs
at -20, -40, -60 and -80 dBFS.

**A fault entry on a missed row could catch nothing.** The comparator slip
was first planted against the sndr row alone, and the whole sign-off ended in
SIGNOFF FAIL, because the faults check counts a catch only on a row that the
clean design meets, and sndr is missed at ss_cold and ss_hot. The same patch
now has a second entry against comp_delay, which the clean design meets at
every corner (1.97 ns at ss_hot with the slip), and the sndr catch is listed
in `signoff/pending`.

**The restart curve hid a comparator that fires early after a hold near its
threshold.** With every flip counted, the stage run's last stop at tt came out
296 ps early. Held 20 mV under `vthf` for 50 ns, `outb` crept up to 0.25 to
0.47 V and fired 0.16 ns after the crossing instead of 0.67 ns, while a stop
held 25 mV under fired normally. That one steep point cost the model 2.3 dB at
tt. The last stop now leads the crossing by tc + 0.6 ns, 35 to 40 mV under
the threshold, and the creep within about 20 mV of the threshold is not in the
model.

**The stop delay came out 63 ps long at tt.** It was read on the model's
common-start ramp, which the 0.22 ns difference between the two half periods
moves. It is now read on capacitor B's own free ramp, and the restart errors
are timed against B's first free half period.

**SNDR misses 60 dB at the slow corners.** Before every flip was counted,
the model gave 61.2 dB at tt and 54.1 dB at ss_hot (`signoff sim
signoff/tdc.toml model`, extracted slice). Stage 2's input was the time to
stage 1's first rising `ck1` edge, up to a whole period, and a pulse shorter
than that clipped it. An ideal 1-1 MASH with that interstage pulse and the
-3 dBFS sine (22 to 128 ns) gives 72.2, 69.7, 66.5, 62.5 and 59.0 dB at
periods of 21.5, 26.7, 29, 32 and 35.5 ns, and 68.3 dB at 35.5 ns without the
clipping. At tt, rerun with one term at zero at a time, that model gave
63.5 dB without the restart error, 61.3 without mismatch, 61.8 without droop
and 61.3 without noise, and 67.4 dB with every error term at zero. These
attempts were run, each a `signoff sim signoff/tdc.toml model` on the
extracted slice:

| Attempt | Change | SNDR tt, ss_cold, ss_hot (dB) | P at ss_hot |
|---|---|---|---|
| base | | 61.18, 53.10, 54.06 | 35.55 ns |
| 1 | charge current 16/14 of the master (master and `vth` copy at m=14) | 60.40, not run, 53.04 | 32.08 ns |
| 2 | charge current 16/12 of the master | 59.65, 52.97, 55.40 | 28.63 ns |
| 3 | latch inputs closed by a copy of `tin_b` delayed by four gates to match the current's stop (0.33 ns at tt, 0.47 ns at ss_hot) | 61.37, 52.70, 54.41 | 35.55 ns |
| 4 | every flip counted, stage 2's input ended at stage 1's first flip (kept) | 62.33, 54.68, 57.82 (64.62 at ff_hot) | 35.55 ns |
| 5 | reset released at the wake, latch inputs closed at the current's stop, comparator trip point at its threshold, restart gate retimed, model stops around a swap, after a firing and just under the threshold (kept) | 63.55, 59.42, 61.16 (64.54 at ff_hot) | 30.66 ns |

More current shortened the period as planned but lengthened tc in the stage
(0.667, 0.729 and 0.781 ns at tt) and left the restart error near -0.7 ns
inside the reset window and +0.2 ns elsewhere at ss_hot, so the SNDR did not
follow. Attempt 2 met every short bench at the four corners and gave
2.095 mW at tt and 150 ns, but lost 1.5 dB at tt. Attempt 3 is only partly
scored, because the model still defers every crossing up to the current's
stop, and a six-gate chain made the model bench's deferred stop flip inside
the hold. Attempt 4 removes the clipping (stage 2's input is at most h,
17.8 ns at ss_hot) and halves the code's step, and it is kept. It gained
1.2 dB at tt, 1.6 dB at ss_cold and 3.8 dB at ss_hot, far less than the
quantization alone would give, because the errors that stage 2 does not
cancel now set the floor. At ss_cold the model gives
62.5 dB with the restart error at zero (54.7 dB with it), and with every error
term at zero but the lost time of stops inside the comparator delay it gives
66.2 dB at tt and 62.6 dB at ss_cold. The stops inside the reset window, the
restart error at the slow corners and the deferral window that is wider than
tc were the next things to remove.

Attempt 5 is the whole sign-off run of commit 65b79d7, and its model now
carries the errors that the earlier stage run never sampled. Rerun at ss_cold
from that run's `model.params` with one term changed at a time (`python3 -m
tdc.model --amplitude-dbfs -3`), it gives:

| ss_cold, project model | SNDR (dB) |
|---|---|
| as signed off | 59.42 |
| swap curve set to the first mid-ramp error (+205 ps) | 61.82 |
| residue points 3 to 30 mV under `vthf` set to that error | 59.37 |
| both | 62.50 |
| tc set to 0 | 60.23 |

The stops in the swap gap are now the largest term, and the comparator's
trip band, which cost about 5 dB in the last plan, is gone. The row stays
open with 59.42 dB at ss_cold.

**The datasheet plots could not read a whole sign-off.** `make
datasheet-plots` read each row's place in `values.csv` as a corner and
`name=value` words, and the period mismatch row of a whole sign-off reads
"tt, sigma of 30 samples", so every plot failed. The earlier plots were drawn
from `signoff sim` runs, which hold no such row. The reader now takes the
words after the comma as the row's statistic.

**The model's stage run never stopped where the stage behaves differently.**
Its stops were 0.25, 0.5 and 0.8 ns after a swap, three mid-ramp residues and
one stop 35 to 40 mV under the threshold, so the model left out a stop in the
first 0.25 ns after a swap, a flip that completes in the hold, and a
comparator held just under its threshold. The stopped run now holds 19
segments with 30 ns holds: one unstopped reference, four stops 0, s/2, tl/2
and tl after comparator A fires, four stops 0 to 0.8 ns after a swap, three
mid-ramp stops, six that hold B 3, 6, 10, 15, 20 and 30 mV under `vthf`, and
the deferred stop. The model keeps a curve against the time since a swap
(negative for a flip that completes in the hold) and one against the residue,
defers only a crossing whose comparator fires after the latch inputs close,
starts a deferred flip's ramp at the later of the flip and the current's
restart, and starts capacitor A after `rst` from the level that the stage run
measures. Every segment is checked: a deferred stop that does not defer, a
hold that flips or crosses, a stop after a swap more than 0.2 ns off its
plan and a stop near the threshold more than 4 mV off its level all fail the
bench. The stopped run takes about 77,000 transient iterations at tt.

**Stops near the threshold landed 4 to 7 mV high.** `vthf` settles for over
100 ns after the operating point and after each burst of activity, so a stop
timed from the free run missed its level. These stops now end on a trigger
against the actual `vthf` (a behavioural source in the stage run's deck, with
a 4 mV tanh scale, which gives a 0.2 ns edge like the planned pulses), and
errors are timed against the reference segment. A 0.5 mV scale first left
the crossing to the time step and scattered the stops by +-50 ps. At ff_hot
the simulator still took steps of up to 150 ps across the trigger's fall, and
a stop planned 10 mV under held 14.2 mV under, so the stage run sets
breakpoints every 25 ps within 0.4 ns of each planned crossing.

**A ramp stopped twice restarted on the wrong curve.** The model first took
the time since a swap as the running time since the last restart, so a ramp
that stage 2's short pulses stop twice would restart on the swap curve. It
now reads the time since a swap from the held level.

**The stop delay disagreed between the two stage runs.** On the new circuit
the stopped run read 0.216 ns at tt against 0.335 ns in the free run, because
it extended B's crossing back to the held level at the mean slope of both
capacitors, while B ramps about 2% faster (45.2 against 44.3 mV/ns near the
top), which is about 0.1 ns over 5 ns of ramp. Both runs now fit B's own ramp
just before the stop. tl came out -0.62 ns for a similar reason: the steering
node's parked charge steps the new capacitor by about 60 mV at the start of
its ramp, which moved the extended line's start before the firing. tl is now
read where the ramp first rises 2 mV above its level at the firing.

## Timing windows of the stage

The figures in this section come from `signoff sim signoff/tdc.toml BENCH`
runs of the circuits while they were built, on the extracted slice unless an
entry says schematic. The sign-off figures of the finished circuits are in
the README and the datasheet.

**A stop just after a swap was not spent again.** Each reset switch used to
open about 0.6 ns (tt) to 2 ns (ss_cold) after its selection, from a slow
inverter, while the source already ran into it. That delay ran free of `run`,
so a stop inside it came out ahead by up to 254 ps (tt) and 894 ps (ss_cold)
in the model's stage run. Each reset switch now opens with its comparator's
wake, which the control raises from the gated latch input one latch delay
before the flip (`wakea` = not (`sa_n` and `sela_n`)), and it closes again
only once its own steering switch has opened. The delay inverters are gone.
The wake kick and the steering node's charge now land on the new capacitor,
the same at every ramp, and P1 at tt fell from 26.7 to 22.6 ns.

**Keeping the steering enabled through a started swap let the current run
past the stop.** The first atomic swap held the steering enabled from the
early wake until the new steering switch had closed, so that a stop inside a
swap could not send the steering node's charge to the dump node. The current
then ran into the new capacitor for the rest of the swap after `tin` fell,
and stops 0 to 0.3 ns after the selection edge came out 535 to 235 ps ahead
(tt, schematic). It was replaced by a dump node that follows the capacitor
that steered last, kept by a small latch in the slice, whose reset stays
open until the other capacitor steers.

**A stop inside the swap gap still loses the steering node's charge.** With
the dump node following the capacitor that steered last, a stop between the
old steering switch opening and the new one closing sends the current parked
on the steering node into the dump node, so the stop comes out late by about
the time since the selection edge. The `restart` bench's stops 0 to 0.6 ns
after the selection edge read +135 to +431 ps at tt and +263 to +859 ps at
ss_cold, against +170 and +280 ps for mid-ramp stops. The gap is set by the
steering gate's rise, 0.47 ns after the stop gate on the extracted slice
against about 0.15 ns on the schematic, because the steering gate nets carry
53 to 58 fF of wiring. The swap is therefore not atomic yet (atomic-swap in
`signoff/pending`). A shorter gap needs the new steering switch closed from
the comparator's output through fewer gates.

**The latch that records the last steering missed a runt.** A stop that cut
the new steering switch just as it began to conduct gave that capacitor the
steering node's charge, but the latch did not flip, so the charge was given
again at the restart and the stop came out 127 to 186 ps ahead. The latch
had 40 to 50 fF of wiring on its own nodes. It now sits on short local nodes
with 3 um set devices and drives the long hold-switch wires through
inverters. One schematic case at ff_hot (a stop 0.2 ns after the edge,
-269 ps) still shows it.

**The restart bench left charge on capacitor A.** With the reset opening at
the wake, the bench's 2 ns of reset between ramps left up to 65 mV on A at
ss_hot, and the level differed between the reference and the stopped ramps,
so every residue stop read about 300 ps ahead. The bench now resets A for
10 ns between ramps.

**The deferred bench's third stop deferred instead of flipping.** Closing
the latch inputs 0.1 ns after the comparator's output, or 30 ps after the
latch input fell, only pulled that input to about 0.9 V, and the flip was
deferred. The stop is now placed 30 ps after the latch's output crosses
vdd/2, which starts a flip that completes in the hold.

**A free stop of the deferred bench landed inside a swap.** At ss_cold the
free run's stop found the current in a swap, and the stop lag read 105 ns.
The free stops are now 4 ns apart, and only holds whose stop found the
current steering are averaged.

**The control timed on the schematic missed on the drawn slice.** The
extracted steering gate rises 0.47 ns after the stop gate, so the deferred
centre was -166 to -203 ps at tt with the gate timed on the schematic. Wider
steering pull-ups (two 3 um fingers), lighter loads on the steering gates, a
restart gate chain from `gating` at l=0.5 and a slower fall of `gating` put
it within +-90 ps on the extracted slice. On the schematic slice the same
control gives +229 and +303 ps at ss_cold and ss_hot, because the restart
there is faster.

**Two fingers drawn as one device broke DRC and LVS.** The 6 um steering
pull-ups drawn as one device with two fingers gave metal1 spacing errors and
an LVS failure in the layout script's `mos` procedure. They are drawn as two
single fingers.

**The planted reset-gate fault is caught by a small margin.** With capacitor
A's reset switch gated from `vbc`, the faults check of the sign-off run of
commit 65b79d7 read a ramp linearity of 2.17 mV at tt against the 2 mV row,
0.72 mV at ss_cold and 0.36 mV at ss_hot, and at ff_hot the comparator did not
fire within the run, so that corner gave no figure. The fault is still
caught, at tt only. Why its margin is this small was not looked into. On the
whole-stage ramp bench that replaced the slice bench, capacitor A's first ramp
under the fault reads 2.03 mV at tt, and A is never emptied again, so the
stage stalls after its first swap and no corner gives a figure. The faults
check counts that as a catch of ramp_first_linearity
(reset_gate_on_vbc_first), and the entry against ramp_linearity is pending,
because that row fails without the fault.

**The slice grew.** The new gates take two rows of 35 devices, and the slice
grew from 22,105 to 32,549 um^2. Each capacitor node now carries 61.5 fF of
wiring, over the plan's 60 fF load limit.

**The comparator fired 12 to 22 mV under its threshold.** The `comp_trip`
bench, which holds each input for about 200 ns at levels around `vthf`,
read -17.4, -12.3, -16.9 and -21.9 mV (tt, ss_cold, ss_hot, ff_hot) on the
old comparator, extracted. Two causes add up. The threshold inverter switched
70 to 150 mV above the common mode of `n4`, while the chain's gain to `n4` is
only 4.5 (ff_hot) to 27 (ss_cold), which gave -6 to 0 mV on the schematic.
The drawn tails carried 10 to 14% less current (next entry), which lowered
every common mode. The fourth preamp's loads are now 14.9 um long, which lifts
`n4` to about 0.75 V, and the inverter is a standard-threshold PMOS against a
low-threshold NMOS (w=1.5 l=0.15 each), whose switching point follows that
common mode within 3 mV over the corners. The trip point is now +0.01,
+0.27, +0.78 and -0.43 mV extracted. These attempts were run on the
schematic:

| Attempt | Change | Trip point (tt, ss_cold, ss_hot, ff_hot) | Delay (tt, ss_cold, ss_hot, ff_hot) |
|---|---|---|---|
| a | last load 14.6, low-Vt PMOS w=1.5 | +1.8, -1.6, +1.6, +14.4 mV | |
| b | low-Vt PMOS w=4 | -4.4, -2.8, -4.0, -9.6 mV | |
| c | standard-Vt PMOS w=3 against low-Vt NMOS w=3 | +0.8, +0.4, +1.4, +1.8 mV | |
| d | c with last load 14.9 | +1.8, +0.8, +2.4, +4.4 mV | 0.814, 0.858, 0.995, 0.888 ns |
| e | inverter w=1.5, last load 14.4 | -1.0, -0.2, -0.8, -2.0 mV | 0.742, 0.836, 0.937, 0.720 ns |
| f | last load 14.6, read from the output in a hold | -1.06, +0.03, -0.98, -3.61 mV | |
| g (kept) | inverter w=1.5, last load 14.9 | +0.02, +0.28, +0.60, -0.43 mV | 0.777, 0.848, 0.973, 0.821 ns |

Attempts a, b and e were read from a DC sweep, the others from holds.

**The drawn tails mirrored less current than the schematic.** The first
extracted `comp_trip` of the new comparator read -9.4, -3.6 and -7.5 mV and
fired at every level down to -24 mV at ff_hot, while the schematic read within
0.6 mV. Each tail was drawn as eight wide fingers (w=8 or 10) copying a bias
diode of w=4 units, and the kit's models depend on the width, so the drawn
tails carried 10 to 14% less current. With the wide fingers put into the
schematic, `n4`'s common mode fell from 0.753 to 0.656 V at tt. The tails are
now drawn one w=4 finger a unit, which costs about 4 s more a `comp_delay`
run (27 to 28.5 s a corner).

**Centring the trip point costs speed.** The ramp had hidden the early trip
behind the chain's delay, so the extracted comparator delay rose from 0.88,
1.10, 1.25 and 0.82 ns to 1.08, 1.18, 1.32 and 1.16 ns (tt, ss_cold, ss_hot,
ff_hot), still under the 1.5 ns row, and the delay in the stage from 0.67 to
about 1.0 ns at tt. ff_hot rose most, because its old trip point was 22 mV
early. These speed attempts were run on the schematic, none kept:

| Attempt | Change | Delay (tt, ss_hot, ff_hot) | Other |
|---|---|---|---|
| A | fourth preamp at 24 units, load 12.4 | 0.771, 0.942, 0.831 ns | 20 uA more a comparator |
| C | first load l=11 | 0.766, 0.970, 0.852 ns | |
| D | second and third preamps at 24 units | 0.763, 0.964, 0.823 ns | 40 uA more a comparator |
| E | fourth pair w=5 | 0.825, 1.040, 0.886 ns | |
| F | fourth pair w=2 | 0.735, 0.842, 0.758 ns | trip point -0.9 to -2.7 mV |
| F2 | fourth pair w=2, load 15.6 | 0.791, 0.896, 0.906 ns | trip point -0.85 to +5.0 mV |

**The cross-talk figure rose with the new comparator.** In `mismatch` (30
samples at tt) the shift of a stage-1 flip by a stage-2 pulse read 1.9 to
208 ps, against 0.5 to 18.8 ps for the old comparator rerun the same day. One
sample reads 208 ps and the other 29 at most 27 ps. Without mismatch the
figure is 14.2 ps against 1.0 ps, and 4.9 against 1.4 ps with a 0.2 ns
maximum step, so most of it is the 2 ns step's error, but the new comparator
responds about three times more. The dip on `vbc` is the same in both (about
4.7 mV). The 208 ps sample was not rerun with the short step, and the cause
is not known yet. In the sign-off run of commit b2c589a, with the new switch
gates as well, the 30 samples read 0.05 to 23.5 ps, two of them over the
20 ps budget (22.6 and 23.5 ps).

**The latch inputs closed before the current stopped.** They closed on
`tin_b` 0.40 ns (tt) to 0.68 ns (ss_cold) before the steering switch opened,
so the window of deferred crossings was tc plus that stop delay. The control
now makes `gating`, a copy of `run` two gates later with a slow fall, which
closes the latch inputs within 44 to 133 ps of the current's stop on the
extracted slice. The first-flip detector is cleared from `gating`'s fall and
held clear for 1.8 to 3.7 ns, longer than a latch flip and the `ck` stage at
every corner, so a flip that started just before the inputs closed toggles
`ck` first. The `deferred` bench's third stop starts such a flip 30 ps before
the inputs close, and at every corner the flip completed in the hold and the
next pulse's `tnext` ended at its own first flip.

**The restart gate was timed from `tin`.** A deferred flip comes out ahead by
tc - d - (g - r), where r is the time from `tin`'s rise to the current's
restart, 0.49 ns (ff_hot) to 1.03 ns (ss_cold) on the extracted slice. The
restart gate's chain now starts from `gating`, so g is timed from the
current's restart. After the comparator was changed its delay in the stage
rose by about 0.35 ns and the centre fell to -185 ps at tt. The four
low-threshold stages were lengthened from l=0.5 to l=0.56, which gives -32,
+39, +104 and -101 ps at tt, ss_cold, ss_hot and ff_hot. Two RC delays (a
20 kOhm res_high_po with about 5 fF, after the first stage and at the chain's
input) gave +263 and +191 ps at ss_hot and were dropped, because the slow edge
into a low-threshold stage spreads over the corners as much as the chain does.
No change tried put every corner within +-100 ps, because ff_hot needs the
most added delay and ss_hot the least.

**The deferred bench's early stop did not defer.** The bench timed its stop
from the steering gates at half swing, but the capacitor stops charging about
0.15 ns before that and the opening switch pulls it back another 1.6 to
2.6 mV, so the stop meant for 50 ps after the crossing left the capacitor 2 to
5 mV under `vthf`. At ff_hot the comparator never fired in the hold, and the
early figure was a plain restart error. The early stop is now placed 0.2 ns
after the crossing by the same measure, and the gates implied by the early and
the late stop agree within 1 ps at every corner.

## Ramps after a swap

The figures in this section come from `signoff sim signoff/tdc.toml ramp`
runs with the extracted slice, except where an entry names the model or the
schematic.

**Every ramp after a swap started with a step.** The `ramp` bench used to run
the slice alone with driven selections and fit only capacitor A's first ramp
after `rst`, so no ramp after a swap was ever fitted. The steering switches
break before they make, and in the gap the 50 uA source lifts the steering
node from the full capacitor's level (0.58 V) to about 1.0 V at tt. When the
new steering switch closes, the node's charge lands on the empty capacitor as
a step of about 64 mV within 0.2 ns, across the 10% point of the fit (50 mV).
The bench now runs one stage with `tdc_bias` and `tdc_ctrl` and fits every
ramp. On commit b29db57 the worst ramp after a swap reads 25.44, 24.10, 21.34
and 32.76 mV (tt, ss_cold, ss_hot, ff_hot), and capacitor A's first ramp
0.88, 0.71, 0.75 and 0.96 mV. At the crossings that the sign-off leaves out
it reads 35.79 mV (ff, 1.62 V, 85 C), 30.02 mV (ff, 1.98 V, -40 C) and
16.81 mV (ss, 1.98 V, -40 C), with the resistor and capacitor corners of
ff_hot, ff_hot and ss_cold. On the schematic slice it reads 2.12, 1.61, 1.33
and 7.15 mV, because the steering gates there carry no wiring and the gap is
short.

Two smaller faults add a slow tail to the step on the drawn slice. The dump
follower's input switches, gated by `last_a` and `last_b`, both conduct for up
to 1 ns after a swap and share the full capacitor's charge with the empty one.
The follower's input wire also runs beside the `last_b` wire, whose 0.8 ns
edge couples up to 5 uA into the new ramp through the input switch. Gating
the input switches with the selections and removing that coupling from the
extracted netlist left about 15 mV at tt, set by the step alone.

The row stays open (ramp_linearity in `signoff/pending`). These attempts were
drawn, extracted and run, and none was kept:

| Attempt | Change | Worst ramp after a swap | Why it was dropped |
|---|---|---|---|
| 1 | input switches gated by the selections, their wire beside quiet tracks, and the steering and dump nodes clamped to vss from the selection edge until the last-steered latch flips | 1.10 mV (tt), 0.92 mV (ss_hot), and 0.78 mV (ss_cold) and 1.00 mV (ff_hot) on earlier sizings of the same clamp | SNDR 60.79 dB (tt) and 57.35 dB (ss_hot) in the model, against 63.55 and 61.16 dB; restart error 609 ps at tt |
| 2 | the clamp only while neither steering switch conducts | 7.82 mV (tt), 16.27 mV (ss_hot), 1.12 mV (ff_hot) | the clamp came on late and let go as the new steering gate rose, before its switch conducted |
| 3 | a pulse of three gate delays that empties the steering node at the start of the gap, and the dump node clamped until the latch flips | 1.00 mV (tt), 0.70 mV (ss_cold), 0.80 mV (ss_hot), 0.94 mV (ff_hot) | SNDR 61.39 dB (tt) and 57.69 dB (ss_hot); at ss_hot the slow steering gates kept the pulse from forming, so the clamp held the whole gap |

The SNDR has one cause in each. A clamp cuts time out of a swap that runs
on, but not out of a swap whose flip completes in a hold, because the new
steering switch then closes at the restart with no gap. Stops from the
comparator's firing to the start of the gap then come out 0.4 ns (tt) to
0.7 ns (ss_hot) ahead of mid-ramp stops in the model's stage runs of
attempt 1. Rerunning that model at ss_hot with every point of its swap curve
set to 240 ps, about the mid-ramp error, gives 62.17 dB. A fix needs a gap
well under 0.1 ns at ss_hot, so that little is parked on the node
(atomic-swap in `signoff/pending`), or a clamp that removes only the node's
own charge and does so in both kinds of swap.

## Simulation work

**Where a conversion run spends its time points.** The 20 ns conversion at tt
of the second version (reltol 1e-4, 0.5 ns maximum step, `signoff sim` with
the extracted slice) took 129,833 iterations over 29,343 accepted and 6,821
rejected time points. Its accepted points fall as follows:

| Part of the run | Accepted points | Mean step |
|---|---|---|
| holds, both oscillators stopped | 14,175 | 449 ps |
| ramps while `tin` is high | 6,458 | 104 ps |
| within 1.5 ns of a `ck1` flip (60 flips) | 5,654 | 30 ps |
| within 1 ns of a `tin` edge (68 edges) | 3,055 | 33 ps |

Of the hold points, 1,792 lie within 3 ns after an edge of the carrier clock,
which only the logic deck needs. In a free-running stage at tt each half
period costs about 117 accepted points: 25 while the comparator fires, 24 for
the latch and the swap, 49 in the 0.5 to 3 ns after the swap (the delayed
reset release and the new comparator's wake) and 15 on the rest of the ramp.
An `itl4` of 5, 20 or 50 gave the same points and iterations, so the rejected
points are truncation-error rejections, not failed Newton iterations. A run
at 150 ns is made almost only of flips, so neither a longer step in the holds
nor a carrier clock moved out of the deck changes its work.

**A loose tolerance steps over a flip.** At reltol 1e-3 the simulator took
one 0.43 ns step across the comparator's firing, the latch's flip and the
swap, and a free-running stage's period fell from 26.667 ns (reltol 1e-5) to
26.111 ns with a 0.5 ns maximum step and 24.68 ns with a 2 ns step. trtol 2
at reltol 1e-3 with a 2 ns step held P1 within 0.01% over a 2.2 us run but
gave 25.997 ns in the whole 20 ns conversion (2.5% short), with 46% fewer
iterations. At reltol 2e-4 with a 2 ns step, 27 of 348 half periods of the
150 ns run came out 0.2 to 0.7 ns short, and P1 of the 20 ns run was 26.669 ns
in one netlist and 26.491 ns with the same devices in another order, while
no half period of the 1e-4 runs fell short. These shortenings come and go
with the step history, so `make tolerance` cannot hold them, and the
converter runs at the configured reltol 1e-4.

**Attempts on the conversion work.** Each was a `signoff sim` of
`conversion` with the extracted slice, the first on the second version and
the others on scratch copies with the new control:

| Attempt | tt, 20 ns: iterations, P1 | tt, 150 ns: iterations | Kept |
|---|---|---|---|
| second version (reltol 1e-4, 0.5 ns step, old control) | 129,833, 26.677 ns | 354,440 (its sign-off) | |
| 2 ns maximum step, detector with its storage loads | 101,364, 26.681 ns | not run | yes |
| and no carrier clock in the converter deck | 100,263, 26.684 ns | 353,481 | yes |
| and reltol 2e-4 | 80,885, 26.669 ns (26.491 ns in another run) | 286,355, 27 short half periods | no |
| reltol 1e-3 and trtol 2, 2 ns step, carrier clock in the deck | 69,692, 25.997 ns | not run | no |

`make tolerance` on this version (20 ns at tt, 2 ns maximum step) gave P1 of
26.681 and 26.687 ns and code errors of 0.124 and 0.123% FS at reltol 1e-4
and 1e-5, so it holds (99,827 and 188,953 iterations). The iteration budget of
the 13 conversion runs is not met with the kept changes (listed
as conversion-work in `signoff/pending`). The rest must come from a stage
that makes fewer sequential events per flip, because the error control cannot
be loosened without losing the flips' timing.

**The mismatch samples.** Each sample ran each stage alone for 160 ns and
measured four periods, with a 0.25 ns maximum step, in 6,919 accepted time
points at tt. It now measures two periods after the first rising `ck` edge in
a 95 ns run a stage, with a 2 ns maximum step, in 3,334 and 3,382 points
(two samples). On those two samples the period mismatch moved from 2.048 to
2.099% and from 0.434 to 0.453%, because the second two periods differ a
little from the first two. The 2 ns step alone moved the periods by under
0.02%. reltol 2e-4 was tried as well and moved single stage periods by up to
0.15 ns, so it is not used. The cross-talk that the same bench prints, the
shift of a stage 1 flip between two separate runs, rose from 0.1 to 10.2 ps
to 0.5 to 18.8 ps over the 30 samples in the sign-off run below, still under
the 20 ps budget. How much of the rise comes from the two runs' different
step histories with the longer step was not measured.

## Sign-off run time

**Most decks ran ngspice with its default thread count.** The bench decks and
the conversion decks set no `num_threads`, so each ngspice run spread its
device evaluation over several threads while eight runs already shared eight
cores. A mismatch sample took 127 s of CPU in 76 s of wall time that way and
98 s in 100 s with one thread, and the first 400 ns of a 20 ns conversion
59.1 s in 35.6 s against 31.6 s in 32.3 s, both with three other runs on the
machine. Every deck now sets `num_threads=1`. In a whole sign-off, where
eight runs already keep the eight cores busy, the gain is smaller: the
mismatch samples took 34 instead of 52 minutes of wall time, the conversion
runs about the same CPU, and the whole run 228 instead of 235 CPU minutes
(the two runs below).

The whole `.ci/run` on a clean clone of commit c967013, with one ngspice
thread a run, an empty HOME and `CI=true` on a quiet eight-core machine, took
2,517 s (42 minutes) of wall time and 228 CPU minutes (226.2 user, 1.8
system), against the aim of 30 minutes and the budget of about 180 CPU
minutes. It exited 0, with SIGNOFF OPEN for `signoff/tdc.toml` (every failure
on `signoff/pending`) and SIGNOFF PASS for `signoff/tdc_slice.toml`, and its
figures and iteration counts are exactly those of the run of commit eef5f92
that the README and the datasheet quote. That earlier run, still on ngspice's
default thread count and with `make tolerance` and `make demo` beside it for
about 20 minutes, took 2,662 s and 235 CPU minutes. The table gives each
bench's runs in the c967013 sign-off. The conversion runs print their own CPU
time and transient iterations, and the deck benches are timed from each run's
files, which gives wall time with eight runs side by side. A second clean
run, on commit 73b7f55 (documents and open items changed), gave exactly the
same figures and iterations in 2,559 s and 233 CPU minutes (230.8 user, 1.9
system).

| Bench | Runs | Time in all | Longest run |
|---|---|---|---|
| `conversion` | 13 | 143 min of converter CPU and 11 min of stage runs for the model | 1,150 s of converter CPU (tt, 150 ns) |
| `mismatch` | 30 samples | 34 min | 82 s |
| `model` | 4 | 9.2 min | 148 s (tt) |
| `flow` | 1 | 4.4 min of wall time | |
| `startup` | 4 | 1.9 min | 33 s |
| `deferred` | 4 | 1.6 min | 26 s |
| `comp_delay` | 4 | 1.4 min | 25 s |
| `ramp` | 4 | 1.4 min | 22 s |
| `restart` | 4 | 1.0 min | 17 s |
| `droop` | 1 | 0.9 min | 53 s (ff_hot) |
| `ref_loop` | 4 | 0.3 min | 5 s |
| `logic` | 1 | 0.9 s | |
| faults | 3 in `tdc.toml`, 1 in `tdc_slice.toml` | 284 s and 6 s of wall time | |

The 13 conversion runs took these transient iterations and converter CPU
times (seconds):

| Corner | 20 ns | 75 ns | 130 ns | 150 ns |
|---|---|---|---|---|
| tt | 99,827 (322) | 204,023 (650) | 313,236 (997) | 354,207 (1,150) |
| ss_cold | 92,447 (309) | 187,182 (575) | 278,246 (931) | |
| ss_hot | 83,743 (267) | 161,100 (506) | 239,115 (731) | |
| ff_hot | 104,758 (350) | 234,506 (716) | 362,381 (1,079) | |

Together they took 2,714,771 iterations, against 2.91 million in the second
version and the budget of 1.45 million, and they are two thirds of the
sign-off's CPU. A mismatch sample took 3,225 to 3,400 accepted time points
(6,919 in the second version). The second version's whole `.ci/run` (commit
720f7ca) took 2,352 s and 223 CPU minutes with the default thread count.

**The sign-off grew with the faster stage and the longer stage run.** The
whole `.ci/run` on a clean clone of commit 65b79d7, with an empty HOME and
`CI=true` on the eight-core machine, took 3,676 s (61 minutes) of wall time
and 325.9 CPU minutes (324.6 user, 1.3 system), against the budget of 150 CPU
minutes and the 120-minute limit. It exited 0, with SIGNOFF OPEN for
`signoff/tdc.toml` (every failure on `signoff/pending`) and SIGNOFF PASS for
`signoff/tdc_slice.toml`. For its last 20 minutes `make demo` ran three
conversions beside it. The reset released at the wake shortened the period
by 13% (P1 23.27 against 26.68 ns at tt), so each run makes more flips, the
model's stage run grew from 8 to 19 segments, which every conversion run
repeats for its agreement, and the mismatch samples take longer. On a machine
with two cores this sign-off would not finish inside 120 minutes, which
conversion-work in `signoff/pending` records. A second clean run, on commit
9714f2b (documents, plots and open items changed), gave exactly the same
figures in 5,121 s (85 minutes) and 429 CPU minutes on the same machine with
nothing beside it, so the same work took 1.3 times the CPU from one run to the
next.

| Bench | Runs | Time in all | Longest run |
|---|---|---|---|
| `conversion` | 13 | 188 min of converter CPU and 27 min of stage runs for the model | 1,502 s of converter CPU (ff_hot, 130 ns) |
| `mismatch` | 30 samples | 56 min | 126 s |
| `model` | 4 | 13.7 min | 230 s |
| `flow` | 1 | 4.3 min of wall time | |
| `deferred` | 4 | 3.4 min | 60 s |
| `restart` | 4 | 2.9 min | 47 s |
| `startup` | 4 | 2.3 min | 38 s |
| `ramp` | 4 | 2.1 min | 36 s |
| `comp_delay` | 4 | 2.0 min | 32 s |
| `droop` | 1 | 1.2 min | 74 s (ff_hot) |
| `comp_trip` | 4 | 0.8 min | 12 s |
| `ref_loop` | 4 | 0.3 min | 5 s |
| `logic` | 1 | about 1 s | |
| faults | 3 in `tdc.toml`, 1 in `tdc_slice.toml` | 413 s and 7 s of wall time | |

The deck benches are timed from each run's files, which gives wall time with
eight runs side by side. The 13 conversion runs took these transient
iterations and converter CPU times (seconds):

| Corner | 20 ns | 75 ns | 130 ns | 150 ns |
|---|---|---|---|---|
| tt | 107,546 (407) | 233,873 (861) | 358,433 (1,278) | 403,395 (1,487) |
| ss_cold | 106,219 (388) | 213,733 (767) | 319,325 (1,173) | |
| ss_hot | 91,148 (336) | 180,467 (655) | 270,906 (1,026) | |
| ff_hot | 120,354 (415) | 266,521 (966) | 416,793 (1,502) | |

Together they took 3,088,713 iterations, against 2,714,771 in the last
version and the budget of 1.45 million. A mismatch sample took 3,735 to 3,981
accepted time points (3,225 to 3,400 in the last version). The model's stopped
stage run of 19 segments took 77,026 iterations at tt in a separate run, of
which the breakpoints near the threshold added 1.6%.

**The sign-off outgrew the 120-minute stop on a slower machine.** The whole
`.ci/run` on a clean clone of commit b29db57, with an empty HOME and
`CI=true`, ran on an eight-core machine about 2.1 times slower than the one
above: the tt 20 ns conversion took 862 s of converter CPU against 407 s for
the same 107,546 iterations. The run took 7,611 s (127 minutes) of wall time
and 541 CPU minutes and exited 1, because the tt 130 ns and 150 ns
conversions had not finished inside the bench's 45-minute time-out, so the
power, agreement and function rows had no value there. Two changes to the
benches, with no circuit changed, brought the run under the stop:

- Parallel fingers merged. The conversion and model benches write the
  configured netlist with each group of fingers on one model, size, gate,
  bulk and pair of diffusion nodes as one device with a multiplier, which
  carries the fingers' summed junction areas and perimeters
  (`tdc/netlist.py`). The drawn slice's 351 transistors become 165 devices
  and the converter's 503 become 317, and the CPU time of an iteration
  halves. The tt 75 ns conversion deck that an interrupted sign-off of
  commit bf336c4 wrote, stopped at 1.4 us and run both ways by hand side by
  side, took 45,101 iterations
  merged against 45,189 in 143 s against 280 s of CPU; its 45 `ck1` flips
  moved by up to 50 ps (a drift that builds up within a pulse and falls back
  at the next, as a changed step history gives) and its supply power by
  0.04%. The `mismatch` deck keeps every finger, since fingers differ under
  device mismatch; the merge refuses a header that enables it.
- The full-scale run serves power alone. The 150 ns conversion runs the
  calibration pulse and six pulses and takes the mean power over those six
  periods: 2.165 mW at tt, against 2.17 mW over 33 periods in the sign-off of
  commit 65b79d7, in 81,798 iterations against 403,395.

The whole `.ci/run` on a clean clone of commit b2c589a, on the slower machine
with nothing beside it, took 4,572 s (76 minutes) of wall time and 392.7 CPU
minutes (390.5 user, 2.3 system). It exited 0, with SIGNOFF OPEN for
`signoff/tdc.toml` (every failure on `signoff/pending`) and SIGNOFF PASS for
`signoff/tdc_slice.toml`; the spec check took 3,516 s and the faults 917 s.
A second clean run, on commit 6a13364 (the merge's error handling, the
documents and the open items changed), gave exactly the same judged figures
and conversion iterations in 4,789 s (80 minutes) and 388.3 CPU minutes
(386.0 user, 2.3 system).
That is still over the budget of 150 CPU minutes on the earlier machine
(about 315 on this one), and on two cores the run would take over three
hours (conversion-work in `signoff/pending`). The runs start in the order of
the locked rows, so the 30 mismatch samples and the model runs come before
the conversions, and the ff_hot 130 ns run started 32 minutes into the spec
check and ended it alone, 26 minutes later.

| Bench | Runs | Time in all | Longest run |
|---|---|---|---|
| `conversion` | 13 | 193.5 min of converter CPU and 27.5 min of stage runs for the model | 1,712 s of wall time (tt, 130 ns) |
| `mismatch` | 30 samples | 87.5 min | 196 s |
| `model` | 4 | 18.5 min | 298 s |
| `flow` | 1 | 7.5 min of wall time | |
| `deferred` | 4 | 6.9 min | 121 s |
| `restart` | 4 | 4.8 min | 84 s |
| `startup` | 4 | 4.6 min | 72 s |
| `comp_delay` | 4 | 4.0 min | 63 s |
| `ramp` | 4 | 2.9 min | 53 s |
| `droop` | 1 | 2.0 min | 119 s (ff_hot) |
| `comp_trip` | 4 | 1.6 min | 26 s |
| `ref_loop` | 4 | 0.6 min | 9 s |
| `logic` | 1 | about 1 s | |
| faults | 5 in `tdc.toml`, 1 in `tdc_slice.toml` | 917 s and 11 s of wall time | |

The deck benches are timed from each run's files, which gives wall time with
eight runs side by side. The 13 conversion runs took these transient
iterations and converter CPU times (seconds):

| Corner | 20 ns | 75 ns | 130 ns | 150 ns (six periods) |
|---|---|---|---|---|
| tt | 107,981 (467) | 231,733 (1,014) | 355,692 (1,546) | 81,798 (366) |
| ss_cold | 104,984 (445) | 213,241 (936) | 317,300 (1,416) | |
| ss_hot | 90,012 (384) | 178,950 (793) | 266,550 (1,170) | |
| ff_hot | 119,962 (562) | 265,345 (1,087) | 414,781 (1,424) | |

Together they took 2,748,329 iterations, against 3,088,713 before and the
budget of 1.45 million; the 12 runs at 20 to 130 ns took 2,666,531, 0.7%
fewer than their 2,685,318 before the merge, so the merge changes the time of
an iteration far more than the number. The model's figures moved with the merged
fingers, although no circuit changed: SNDR 63.21, 58.98, 60.56 and 64.19 dB at
tt, ss_cold, ss_hot and ff_hot against 63.61, 59.41, 61.15 and 64.58 dB in
the b29db57 sign-off, and dynamic range 68.06, 61.26, 67.24 and 68.32 dB
against 74.76, 62.38, 64.19 and 69.01 dB. Against the model parameters of the
65b79d7 sign-off, whose SNDR was within 0.06 dB of b29db57's, the
datasheet's restart and swap error figures moved by up to 18 ps and the
half-period difference by up to 16 ps, as a changed step history moves them;
how much of the SNDR change each parameter makes was not measured. The deck
benches, which the merge does not touch, gave the same judged figures as in
the b29db57 sign-off.
