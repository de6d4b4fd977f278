# mudramp-tdc

mudramp-tdc is a second-order (1-1 MASH) noise-shaping time-to-digital
converter for the input-capture unit of a SKY130 microcontroller. It converts
pulse widths of 0 to 150 ns on a 5 MHz carrier into a cancelled code at 5 MS/s,
for 60 dB SNDR in a 100 kHz band, from a 1.62 to 1.98 V supply over -40 to
85 C.

Each stage is an error-feedback relaxation oscillator. A cascoded 50 uA PMOS
source charges one of two 1 pF MIM capacitors from vss to `vth` = 0.5 V; the
capacitor's comparator flips an SR latch, which swaps the capacitors and resets
the full one. The new capacitor's reset switch opens as its comparator wakes,
one latch delay before the flip, so the new ramp starts as soon as its
steering switch closes. A counter counts every flip of the latch (both edges of the
counting clock `ck`) while the pulse `tin` is high, so the code's step is the
half period h = P/2. When `tin` falls the current is steered into a dump node that a
follower holds at the selected capacitor's voltage, so the capacitor holds the
quantization error as a residue voltage, the steering node does not move, and
the next pulse starts from the residue. The stage therefore shapes its own error to first order with no
time integrator and no analog subtractor. Stage 2 converts the time stage 1
needs to finish the half period its residue had begun, and the logic forms
D = z^-1 Y1 - (1 - z^-1) Y2, which leaves only stage 2's error, shaped to
second order.

## Block diagram

```
 vrefin 1.2 V --> tdc_bias -- vbp, vbpc (charge sources), vbc (comparators), vth 0.5 V --+-----------+
                  (tdc_opamp, R1 24k, R3 10k)                                           v           v
 tin -----------------------------------------------------------------------> tdc_stage 1   tdc_stage 2
 rst -----------------------------------------------------------------------> (slice+ctrl)  (slice+ctrl)
                                stage 1 tnext = tin until the first ck1 flip ------------> tin of stage 2
 clk 5 MHz, rst_n --> tdc_logic (SystemVerilog, cosimulated): both edges of ck1, ck2 --> Y1, Y2 --> DCF --> D
```

| Block | File | Contents |
|---|---|---|
| `tdc_opamp` | `spice/tdc_opamp.spice` | two-stage Miller op-amp, NMOS input pair |
| `tdc_bias` | `spice/tdc_bias.spice` | 50 uA reference loop, cascode bias, `vth`, comparator bias `vbc` |
| `tdc_preamp` | `spice/tdc_preamp.spice` | resistively loaded PMOS-input preamp with power-down |
| `tdc_comparator` | `spice/tdc_comparator.spice` | four preamps, inverter at the chain's common mode, output held low until armed |
| `tdc_slice` | `spice/tdc_slice.spice`, `layout/tdc_slice.tcl` | charge source, break-before-make steering, dump follower that follows the capacitor steered last, two 1 pF capacitors, reset switches released at the wake, `vth` filter, two comparators; drawn |
| `tdc_ctrl` | `spice/tdc_ctrl.spice` | SR latch, stop gating closed as the current stops with a restart gate, early wake, counting clock, first-flip detector and interstage pulse |
| `tdc_stage` | `spice/tdc_stage.spice` | slice and control with the wire loads between them |
| `tdc_top` | `spice/tdc_top.spice` | bias and two stages |
| `tdc_logic` | `rtl/tdc_logic.sv` | counters of both edges (`tdc_counter`), cancellation filter (`tdc_dcf`) and sinc3 decimator by 25 (`tdc_sinc3`) |
| `tdc_model` | `model/tdc_model.sv` | real-number model of the two stages (`tdc_stage_model`), run with the same `tdc_logic` |

## Interface

| Signal | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `vrefin` | input | 1.2 V reference from the microcontroller |
| `tin` | input | pulse to convert, 0 to 150 ns wide |
| `rst` | input | active high; selects capacitor A, empties both capacitors and clears the pulse generators |
| `clk` | input (logic) | 5 MHz sampling clock, synchronous with the carrier |
| `rst_n` | input (logic) | active-low reset of the counters and filter |
| `y1`, `y2` | output (logic) | 5-bit counts of the two stages' flips (both edges of `ck1` and `ck2`) in the last carrier period |
| `d`, `d_valid` | output (logic) | 6-bit signed cancelled code, one a carrier period, one period late |
| `dec`, `dec_valid` | output (logic) | 20-bit signed sinc3 decimation of `d` by 25, at 200 kS/s (DC gain 15,625) |

The carrier must be locked to `clk`. Each pulse rises between 5 and 45 ns
after a rising `clk` edge and falls at least 5 ns before the next one, so both
oscillators are stopped when `clk` samples the counters. A carrier that is not
locked to `clk` is outside this interface: a sample taken inside a counter's
carry can be off by several codes.

## Results

Every figure below names its view. The extracted figures come from the whole
`signoff run signoff/tdc.toml` of `.ci/run` on a clean clone of commit
b2c589a, whose circuits, benches, logic and model are those of this version,
which simulates the drawn slice extracted with capacitance only, with the
bias and the control as schematics. The schematic figures come from
`signoff sim signoff/tdc.toml BENCH --corner ... --schematic` runs of the same
comparator, switch gates and control while they were built. `signoff/pending`
lists every row that is not met.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Comparator delay, 50 mV/ns, woken 3 ns ahead | <= 1.5 ns | extracted | 1.08 | 1.18 | 1.32 | 1.15 | `comp_delay` |
| | | schematic | 0.78 | 0.85 | 0.97 | 0.82 | `comp_delay` |
| Ramp linearity, 10 to 90% of swing, worst ramp after a swap | <= 2 mV | extracted slice | 25.44 | 24.10 | 21.34 | 32.76 | `ramp` |
| | | schematic | 2.12 | 1.61 | 1.33 | 7.15 | `ramp` |
| Ramp linearity, capacitor A's first ramp after `rst` (project row) | <= 2 mV | extracted slice | 0.88 | 0.71 | 0.75 | 0.96 | `ramp` |
| Residue droop, 200 ns hold | <= 1 mV | extracted | | | | 0.61 | `droop` |
| | | schematic | | | | 0.45 | `droop` |
| Period mismatch, sigma of 30 samples | <= 2% | extracted slice | 1.63 | | | | `mismatch` |
| Conversion error at 20 / 75 / 130 ns | <= 2% FS | extracted slice | 0.17 / 0.24 / 0.16 | 0.21 / 0.21 / 0.21 | 0.26 / 0.26 / 0.26 | 0.13 / 0.13 / 0.13 | `conversion` |
| Supply power, 150 ns, mean of six periods | <= 2.5 mW | extracted slice | 2.17 | | | | `conversion` |
| Reference loop phase margin | >= 50 deg | schematic | 69.0 | 70.1 | 61.6 | 71.2 | `ref_loop` |
| Reference loop gain margin | >= 10 dB | schematic | 20.6 | 20.1 | 21.3 | 21.2 | `ref_loop` |
| Reference start-up after a 1 us supply ramp | <= 5 us | schematic | 1.23 | 1.57 | 1.67 | 1.09 | `startup` |
| Restart error, peak to peak (project row) | <= 50 ps | extracted | 297 | 606 | 585 | 295 | `restart` |
| Deferred flip error, centre (project row) | within +-150 ps | extracted slice | -32.3 | 38.8 | 104.0 | -101.3 | `deferred` |
| | | schematic | 237 | 352 | 459 | 134 | `deferred` |
| Comparator static trip point (project row) | within +-3 mV | extracted | -0.07 | 0.17 | 0.68 | -0.48 | `comp_trip` |
| Comparator delay ceiling (project row) | <= 0.8 ns | extracted | 1.08 | 1.18 | 1.32 | 1.15 | `comp_delay` |
| SNDR, 18 kHz at -3 dBFS, OSR 25 | >= 60 dB | model | 63.21 | 58.98 | 60.56 | 64.19 | `model` |
| Dynamic range (stretch) | >= 68 dB | model | 68.06 | 61.26 | 67.24 | 68.32 | `model` |
| Model against transistors at 20 / 75 / 130 ns | <= 1% FS | model and extracted slice | 0.24 / 0 / 0 | 0.30 / 0 / 0 | 0 / 0 / 0.32 | 0.19 / 0 / 0.19 | `conversion` |
| Logic bench and reset test | 0 failures | RTL with the model | 0 | | | | `logic` |
| Setup and hold slack, slow and fast corners, 5% derate | >= 0 ns | routed logic | 3.02 and 0.16 | | | | `flow` |
| Routing and DRC violations | 0 | routed logic | 0 | | | | `flow` |

The restart error on the schematic slice, with the old comparator, was 191,
199, 329 and 366 ps (tt, ss_cold, ss_hot, ff_hot), and the period mismatch
was not rerun on the schematic slice in this version.

"Extracted slice" means a whole-stage or whole-converter bench with the
extracted slice in it. The model's figures come from its own parameters,
which its bench measures on a whole stage with the extracted slice at the
same corner. Note that `signoff`'s own table (`spec/table.md`) marks a row "on
the schematic" when any block of its bench is simulated from its schematic,
which the bias and the control always are, so the rows that this table calls
"extracted slice" read "schematic" there. Each run's `cells.spice` names the
view of every block. Other figures from the same sign-off run:

| Figure | Value | Bench |
|---|---|---|
| Oscillator period P1 (extracted slice) | 23.27 ns (tt), 29.27 ns (ss_cold), 30.69 ns (ss_hot), 18.40 ns (ff_hot) | `conversion` |
| Code step h = P1/2 and full scale (extracted slice) | 11.63 ns and 12.9 codes (tt), 14.63 and 10.3 (ss_cold), 15.35 and 9.8 (ss_hot), 9.20 and 16.3 (ff_hot) | `conversion` |
| Supply power at 20 ns (extracted slice) | 2.04 mW (tt), 1.53 (ss_cold), 1.54 (ss_hot), 2.93 (ff_hot) | `conversion` |
| Comparator current, awake (extracted) | 413 uA (tt), 526 uA (ff_hot) | `comp_delay` |
| Comparator delay in a stage, woken at the swap ahead of its ramp (extracted slice) | 1.01 ns (tt), 1.21 (ss_cold), 1.29 (ss_hot), 0.99 (ff_hot) | `ramp` |
| Ramp slope in a stage, median of the ramps after a swap (extracted slice) | 45.1 mV/ns (tt), 36.9 (ss_cold), 35.0 (ss_hot), 56.7 (ff_hot) | `ramp` |
| Restart gate g past the current's restart, and comparator delay in the stage (extracted slice) | 0.39 and 1.01 ns (tt), 0.52 and 1.21 (ss_cold), 0.67 and 1.29 (ss_hot), 0.32 and 0.98 (ff_hot) | `deferred` |
| Period mismatch shares, extracted slice (sigma) | slope 0.45%, crossing 1.48% | `mismatch` |
| Cross-talk, stage 2 pulsed or stopped during a stage 1 ramp | 0.05 to 23.5 ps on the extracted slice over 30 samples (tt), two samples over the 20 ps budget | `mismatch` |
| Accepted time points of a mismatch sample (extracted slice) | 3,735 to 3,981 over 30 samples (tt) | `mismatch` |
| `tdc_bias` supply current (schematic) | 244 uA (tt) | `ref_loop` |
| Converter run CPU time and transient iterations (extracted slice with merged fingers, eight runs side by side, one ngspice thread a run) | 384 s and 90,012 (ss_hot, 20 ns) to 1,546 s and 355,692 (tt, 130 ns) and 1,424 s and 414,781 (ff_hot, 130 ns); 366 s and 81,798 for the six-period power run (tt, 150 ns); 2.75 million iterations over the 13 runs, and 103 to 168 s of stage runs for the model in each of the other 12 | `conversion` |

The ramp linearity row is missed at every corner. The `ramp` bench runs one
`tdc_stage` with the real `tdc_bias` from `rst` with `tin` held high, fits
every ramp of both capacitors over 10 to 90% of the swing from vss to the
median `vthf`, and prints the worst ramp after a swap as `lin_err_mv` and
capacitor A's first ramp after `rst` as `lin_first_mv`. Every ramp after a
swap starts with a step of about 64 mV at tt, across the fit's 10% point. The
steering switches break before they make, the steering node parks the
source's current in the gap, and the new capacitor receives it together with
the node's own charge. A's first ramp, which no swap precedes, meets the
limit. Three clamps that removed the step are described in
`doc/design_notes.md`, and each cost 3 to 4 dB of SNDR at ss_hot or missed the
row, so none was kept.

The SNDR row is missed at ss_cold in the model, by 1.02 dB. Closing the
stage's timing windows and moving the comparator's static trip point to its
threshold gained 4.7 dB at ss_cold, 3.3 dB at ss_hot and 1.2 dB at tt, and
left ff_hot within 0.1 dB. What stage 2 does not cancel
now comes mostly from stops inside the swap gap, between the old steering
switch opening and the new one closing, which come out late by up to about
0.8 ns at ss_cold (on the parameters of the sign-off of commit 65b79d7 the
model gave 61.82 dB at ss_cold with that curve set to the mid-ramp error),
and from the slower comparator's deferral window. The model's SNDR fell by
0.39 to 0.59 dB at the four corners from the sign-off of commit b29db57 to
that of b2c589a, with no circuit changed, when the stage runs began to
simulate merged fingers. Their step history changed: against the sign-off
of commit 65b79d7, whose SNDR was within 0.06 dB of b29db57's, the
datasheet's restart and swap error figures moved by up to 18 ps and the
half-period difference by up to 16 ps. The
comparator delay is above its 0.8 ns ceiling at every corner on the extracted
slice, the restart error is above 50 ps at every corner on the extracted
slice, and the 13 conversion runs take 2.75 million transient iterations
against a budget of 1.45 million. Each is described with its attempts in
`doc/design_notes.md` and listed in `signoff/pending`. Note that the reset
released at the wake shortened P1 at tt from 26.7 to 23.3 ns, so full scale
is about 10 codes of h at the slow corners.

The slice layout is drawn by `layout/tdc_slice.tcl` from the kit's device
generators (`make layout`, a few seconds) and is DRC clean and LVS matched in
`signoff run signoff/tdc_slice.toml`:

![Slice layout](doc/tdc_slice_layout.png)

## Conversion bench

The `conversion` bench runs the whole converter on transistors from `rst`:
one calibration period with a 150 ns pulse, then 33 carrier periods at the
width, each pulse rising 20 ns after a rising `clk` edge. P1 is the mean
spacing of `ck1` rising edges inside the calibration pulse, and the code's
step is h = P1/2, because the counters count every flip. Of the values of D,
the 32 that depend only on pulses at the width are used. The conversion error
is the worst of three terms in percent of 150 ns:

| Term | Compares |
|---|---|
| mean | the triangular-weighted mean of D (two 16-sample boxcars convolved, averaged over its two placements in the 32 values) times h, against the width |
| stage 2 | mean(Y2) times h, against the mean width of stage 2's input pulse |
| first flip | in each of the 33 periods, the width of stage 2's input pulse against the time from `tin`'s rise to stage 1's first `ck1` edge of either direction |

`ck1` and `ck2` reach the logic through a kit buffer (`sky130_fd_sc_hd__buf_2`)
loaded as the counters' clock pins would load it. The logic has no path back
into the converter, so it runs in a second ngspice deck that replays the
recorded `rst_n`, `ck1` and `ck2` into the bridges and the `d_cosim` Icarus
model of `rtl/tdc_cosim.sv`, and makes the carrier clock `clk` itself. Any
XSPICE device in the converter's own deck makes ngspice cut its truncation
tolerance, which slowed the converter run 1.6 times, and a carrier clock in
that deck cost about 20 time points an edge. The converter run takes a 2 ns
maximum step, which the holds use, at the configured `reltol` of 1e-4. Supply
power is the mean of the `vdd` source's power over the 33 periods; the kit
buffers run from a separate supply and are not counted. The run at the
full-scale width of 150 ns serves only the power row, so it converts the
calibration pulse and six pulses and takes the mean over those six whole
periods: 2.165 mW at tt, against 2.17 mW over 33 periods in the sign-off of
commit 65b79d7. Each run prints its CPU time and ngspice's count of time
points and iterations, which do not depend on the machine.

The conversion and model benches simulate the netlist that the
configuration gives with each group of parallel fingers (one model, size,
gate, bulk and pair of diffusion nodes) written as one device with a
multiplier, which carries the fingers' summed junction areas and perimeters
(`tdc/netlist.py`). The drawn slice's 351 transistors become 165 devices, and
the converter's 503 become 317. The tt 75 ns conversion deck that an
interrupted sign-off of commit bf336c4 wrote, stopped at 1.4 us and run both
ways by hand, took 45,101
iterations merged against 45,189 in 51% of the CPU time; its 45 `ck1` flips
moved by at most 50 ps and its supply power by 0.04%. Fingers differ under
device mismatch, so a header that enables it is refused. The `mismatch`
bench is a deck that `signoff` fills, and it simulates every finger.

## Restart and trip benches

Two benches hold the errors that the MASH does not shape, because stage 2
measures the time that stage 1 really took.

| Bench | Holds | Measures |
|---|---|---|
| `restart` | `tdc_slice` with driven selections | a free ramp sets seven stops from near vss to 0.3 ns before the crossing, and seven more ramps run through a real swap (wake, selection and reset as the control drives them), one as a reference and six with `run` falling 0, 0.05, 0.1, 0.2, 0.3 and 0.6 ns after the selection edge; each stopped ramp is held 200 ns and restarted, and its crossing is compared with a free ramp's; `restart_pp_ps` is the peak to peak of all 13 errors |
| `deferred` | one `tdc_stage` with the real `tdc_bias` | two stops placed against the current's own stop, 0.2 ns after a crossing and just before the comparator fires; each flip is deferred to the restart gate, and `deferred_centre_ps` is the mean of the two errors of the next counting edge. A third stop closes the latch inputs 30 ps after a flip has started; that flip must complete in the hold and leave the first-flip detector clear (`detector_clear`) |
| `comp_trip` | `tdc_slice` with driven inputs | both comparators woken with their inputs 100 mV under `vthf`, ramped to a level and held about 200 ns; eight runs bisect each comparator's static trip point over +-24 mV, and `trip_offset_mv` is the worse of the two, against `vthf` |

The deferred case needs the control's restart gate, so it runs on a whole
stage and not on the slice alone. `comp_trip` prints no figure unless some
level fired and some stayed quiet for both comparators, so a trip point
outside the bracket fails the row.

## Model

The model is a SystemVerilog real-number model of one stage, in
`model/tdc_stage_model.sv`, and two of them with the interstage pulse make
`tdc_model`. Each ramp runs from its start level at the measured slope; a
crossing of its own capacitor's threshold plus that comparator's offset fires
the comparator tc later and flips the latch a latch delay after that, so the
two half periods differ as the transistors' do. Each flip toggles `ck`, and
stage 2's input ends at stage 1's first flip after `tin` rises, a deferred one
included. A stop holds the
residue, which droops at the measured rate, and the restart shifts the ramp by
the restart error, read from the measured curve against the time since a
swap for a stop within about 1 ns of one and from the curve against residue
otherwise. A flip whose comparator fired before the latch inputs closed (at
the current's stop) completes in the hold, and its new ramp starts at the
restart, which gives the lost time tl - u. A crossing whose comparator fires
after the latch inputs have closed is deferred to the restart gate g, and its
new ramp starts at the later of the flip and the current's restart, which
gives the lost time tc - d - (g - r). After `rst` capacitor A starts from the
level that the stage run measured there.
Every reset adds a Gaussian kT/C sample and every crossing a Gaussian
comparator jitter, from a fixed seed. The counters, filter and decimator are
the same `tdc_logic` RTL.

The `model` bench first simulates one `tdc_stage` with `tdc_bias` at the
corner (the slice extracted) and takes from it the period and the difference
of its two half periods, slope, threshold,
tc, latch delay, tl, g, the current's stop delay, A's level after `rst`, and
the restart error from 19 segments of a second run with 30 ns holds: an
unstopped reference, stops 0, s/2, tl/2 and tl after comparator A fires
(which also tell whether the latch inputs close at the current's stop), stops
0 to 0.8 ns after a swap, three mid-ramp residues, six stops that hold the
capacitor 3, 6, 10, 15, 20 and 30 mV under `vthf`, and a deferred stop. Each
segment is checked against its plan, and a comparator that fires in a hold
below its threshold is kept as a restart error. The droop rate comes from the
mid-ramp stops. It then runs
the model's stage free and fails if either half period is more than 0.3% off
the transistors'. A `.noise` run of the comparator at its balance
point gives its input-referred noise and kT/C. ngspice has no periodic noise
analysis and its devices are silent in a transient, so both noise figures
are estimates from `.noise`. The fixed mismatch of `model/mismatch.params`
(stage 2's period 6% short, each comparator offset at 3 sigma of its first
input pair, 23.1 mV) is added. The model then runs 2^16 carrier periods with
an 18 kHz sine (bin 235, 17.93 kHz) at -3 dBFS width-modulating the carrier
around 75 ns, and `sndr_db` is read from the 100 kHz band of D with a
four-term Blackman-Harris window. `dr_db` is the range from full scale down to the
amplitude at which the SNDR falls to 0 dB, interpolated between runs at -20,
-40, -60 and -80 dBFS. A noise floor read from one small-signal run would
overstate it, because a converter with a dead zone hides a small tone along
with its noise.
`python3 -m tdc.model --params FILE --amplitude-dbfs A` reruns the model
alone from a bench's `model.params`, and `make model-sweep` sweeps the
amplitude.

The `conversion` bench also runs the same stage simulation at its corner,
then the model from the same reset state and the same `rst`, `clk` and `tin`
as the transistors, with the fixed mismatch and the noise at zero, and prints
`code_diff_pct`: the plain mean of the same 32 values of D from each, apart
in percent of 150 ns.

## Logic bench and flow

The `logic` bench runs two Icarus testbenches in `tests/logic/` around the
model and `tdc_logic`. The first drives 800 carrier periods with pulses
rising 5 and 45 ns after `clk`, pulses falling 5 ns before the next edge,
empty and 0.3 ns periods and seeded random widths, and checks Y1 and Y2
against its own count of flips (both edges of `ck1` and `ck2`), D against the
filter and `dec` against its own sinc3 of D. It also fails any flip of either
direction that comes within 4 ns before or 1 ns after a rising `clk`, which
the timing constraints assume. It runs with the typical model parameters and
again with oscillator periods of 17 and 36 ns, so that stage 1 reaches 16
flips a period and the top bit of Y1 is used. The second fails on any unknown
output after reset.

The `flow` bench runs the kit's stock OpenROAD flow scripts on `tdc_logic`
for sky130_fd_sc_hd (`flow/run.py`, `flow/config.mk`,
`flow/tdc_logic.sdc`) with slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) corners and a 5% derate, then KLayout's DRC, and prints the worst
setup and hold slack and the routing and DRC violations. Each counter has a
rising-edge and a falling-edge register set, and the falling edge of `ck1`
and `ck2` is timed at 8 ns of their 16 ns constraint, because flips of either
direction come at least 8 ns apart. The flow's own
`make lvs` fails as installed, because its deck cannot read a resistor of
the cells' CDL, so it is left out. The constraints hold the crossing from
the counters into `clk` to 4 ns with no hold check, because no counting edge
comes near the hold window of a rising `clk`. Note that a counting edge can
come less than 4 ns before `clk` at the slow corners. A flip that completes
in the hold resolves later the nearer the stop lies to the boundary between a
deferred flip and a completed one, so a pulse that falls 5 ns before `clk`
can put its last counting edge inside the 4 ns, which fails the constraint's
assumption. The routed crossing's 3.02 ns of setup slack against the 4 ns
constraint covers such an edge.

## Sign-off

The project needs the `signoff` command, which is installed on the
development and CI machines (read `signoff help`). It runs the benches at the
typical, slow and fast corners of process, supply and temperature, with
fixed-seed mismatch where matching matters, and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints at every run.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/tdc.toml` | models | every row of the specification on the transistor benches (with the slice extracted from its layout), the model and the logic |
| `signoff/tdc_slice.toml` | analog | the drawn slice: DRC, LVS and the comparator delay on the extracted netlist |

Four slips are planted as `[[fault]]` entries, each a patch in
`tests/faults/` that the sign-off applies to a copy:

| Fault | Planted in | Caught by |
|---|---|---|
| a reset switch's gate on `vbc`, so it leaks during the ramp | schematic and layout of the slice | ramp_first_linearity, because the stage stalls after its first swap and the `ramp` bench gives no figure; the ramp_linearity catch is listed in `signoff/pending`, because the clean design misses that row |
| the second to fourth preamps drawn with the first preamp's input pair | schematic and layout of the comparator | sndr, through the model's tc, and comp_delay; the sndr catch is listed in `signoff/pending`, because the clean design misses sndr at ss_cold |
| a missing contact on the cascode gate | layout of the slice | LVS in `signoff/tdc_slice.toml` |
| the DCF difference sign inverted | `rtl/tdc_dcf.sv` | logic_bench |

The simulations run at `reltol` 1e-4 with KLU, one ngspice thread a run. `make tolerance` reruns the
20 ns conversion at tt at `reltol` 1e-4 and 1e-5 and reports whether P1
agrees within 0.2% and the code error within 0.1% of full scale. Looser
settings shorten single flips (see `doc/design_notes.md`). `make
crossed` runs the short benches once at three crossed corners (fast and hot at
1.62 V, slow transistors with low resistors and capacitors, fast transistors
with high ones) from `corners/crossed.toml`, which CI does not run.

## Getting started

You need the machine's EDA tools (ngspice, Icarus Verilog, Magic,
`signoff`) and the SKY130 PDK under `$PDK_ROOT`. Two commands do all the
set-up on a fresh machine:

```
make demo     # converts 20, 75 and 130 ns on transistors at the typical corner
make check    # runs every test of the project's own code
```

`make demo` draws the slice, runs the three widths side by side on the
extracted slice and prints each width's code as its run ends, in flips and in
ns with h = P1/2. On commit 7a1bf12, whose circuits are those of this
version and whose conversion bench still simulated every finger, with an empty HOME it printed 19.926, 74.978 and 130.03 ns
(h = 11.633 ns) and took 23 minutes on an 8-core machine that was running a
whole sign-off for most of that time; the 130 ns run sets its length. Magic's output goes to `build/layout/magic.log`. `make layout`
draws the slice into `build/layout/tdc_slice.gds`, and `make layout-plot`
renews the picture above.

`make signoff` runs the whole sign-off on each configuration, as CI does.
To run one bench at one corner while you work:

```
signoff sim signoff/tdc.toml ramp --corner tt
```

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | ngspice decks and the conversion bench |
| `rtl/` | synthesisable SystemVerilog |
| `model/` | real-number model, its testbench top and the fixed mismatch table |
| `flow/` | OpenROAD flow script, its configuration and timing constraints |
| `tdc/` | measurement code used by the benches |
| `layout/` | the slice's Magic script and its picture script |
| `corners/` | the crossed-corner configuration of `make crossed` |
| `tests/` | pytest tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `doc/` | datasheet, design review table, design notes and the datasheet's plots |
