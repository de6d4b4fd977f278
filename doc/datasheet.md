# mudramp-tdc datasheet

mudramp-tdc is a second-order (1-1 MASH) noise-shaping time-to-digital
converter for the input-capture unit of a SKY130 microcontroller. It measures
pulses of 0 to 150 ns on a 5 MHz carrier and gives a cancelled code at
5 MS/s and a decimated word at 200 kS/s. It is specified for 60 dB SNDR in a
100 kHz band, runs from a 1.62 to 1.98 V supply over -40 to 85 C and needs a
1.2 V reference.

Each of its two stages is an error-feedback relaxation oscillator. The
oscillator runs while its input pulse is high, and a counter counts every
flip of its latch, so the code's step is half the oscillator period. When the pulse falls the oscillator stops and its quantization error
stays on the timing capacitor as a residue voltage, so the next pulse starts
from that residue. Each stage therefore shapes its own error to first order
with no time integrator and no analog subtractor.

## Interface

| Signal | Direction | Width | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.62 to 1.98 V |
| `vrefin` | input, analog | | 1.2 V reference, which sets the 50 uA charge current across a 24 kOhm res_high_po |
| `tin` | input | 1 | pulse to convert, 0 to 150 ns wide, one a carrier period |
| `rst` | input | 1 | active-high reset of the stages, which selects capacitor A, empties both capacitors and clears the interstage pulse generators |
| `clk` | input, logic | 1 | 5 MHz sampling clock, synchronous with the carrier |
| `rst_n` | input, logic | 1 | active-low asynchronous reset of the counters, the filter and the decimator |
| `y1`, `y2` | output, logic | 5 each | count of stage 1's and stage 2's flips (both edges of `ck1` and `ck2`) in the last carrier period, modulo 32 |
| `d`, `d_valid` | output, logic | 6, signed | cancelled code D = z^-1 Y1 - (1 - z^-1) Y2 at 5 MS/s |
| `dec`, `dec_valid` | output, logic | 20, signed | sinc3 decimation of `d` by 25, at 200 kS/s |

`y1`, `y2` and `d` change on rising `clk` edges. `d_valid` is asserted from
the third rising `clk` edge after `rst_n` is released. D lags the pulse that it
measures by one carrier period. The sinc3 filter has a DC gain of
25^3 = 15,625, so `dec` carries 15,625 times the mean of `d` over its window.

## Timing window

The carrier must be locked to `clk`. Each pulse on `tin` must rise between 5
and 45 ns after a rising `clk` edge and fall at least 5 ns before the next
one. The nominal pulse rises 20 ns after the edge. Inside this window both
oscillators are stopped and their latches hold when `clk` rises, so the logic
samples the free-running counters with no synchroniser.

A carrier that is not locked to `clk` is outside this interface. A counter
sampled during its carry can read several codes off, and nothing in the logic
detects it.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| `vrefin` | | 1.2 | | V |
| `clk` and carrier frequency | | 5 | | MHz |
| Pulse width | 0 | | 150 | ns |
| Pulse rise after `clk` | 5 | 20 | 45 | ns |
| Pulse fall before the next `clk` | 5 | | | ns |

The figures are given at the four corners of the sign-off:

| Corner | Process | `vdd` (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_hot | ff | 1.98 | 85 | low |

## Theory of operation

`tdc_bias` forces `vrefin` across R1 (24 kOhm) with a two-stage Miller
op-amp and a PMOS master, which sets the 50 uA charge current. Cascoded PMOS
copies feed the two stages, and one copy into R3 (10 kOhm) gives the
threshold `vth` = 0.5 V. A separate branch biases the comparators (`vbc`).
Because `vth` is I R3, a ramp from vss to `vth` takes R3 C whatever the
current.

In each stage a cascoded PMOS source charges one of two 1 pF MIM capacitors
from vss at about 50 mV/ns while the other is held at vss. When the ramp
crosses the stage's own filtered `vth`, that capacitor's comparator flips an
SR latch. The latch swaps the capacitors, resets the full one and puts its
comparator to sleep, and the stage's counting clock changes at every flip. The
other comparator is woken, and its capacitor's reset switch opened, from the
latch input one latch delay before the flip, so the new ramp starts as soon as
its steering switch closes and no time runs free of the pulse after a swap.
Each comparator is woken well before its crossing and its output is held low
until it has read "not crossed", so a waking comparator cannot flip the latch.
Its static trip point lies within 3 mV of the threshold, so a capacitor held
just under `vth` never fires it.

When `tin` falls the charge current is steered into a dump node that a
follower holds at the selected capacitor's voltage. The capacitor then holds
its residue, and neither the source nor the steering node changes state, so
the ramp resumes from the same point at the next pulse. The latch inputs
close from the same signal that stops the current. A flip whose comparator
fired before that completes in the hold, and a crossing whose comparator
fires later is deferred to a restart gate of about half a comparator delay
after the current restarts, which centres the time lost by a stop inside the
comparator delay on zero.

Stage 2 converts the time from the rise of `tin` to stage 1's first flip
in that carrier period, which is the time stage 1 needed to finish the half
period its residue had begun. It is therefore never longer than a half
period, and a pulse of the test sine clips it only where the half period is
longer than the pulse. The filter D = z^-1 Y1 - (1 - z^-1) Y2 then
removes stage 1's error exactly and leaves stage 2's error shaped to second
order. The counters count both edges of the stages' clocks (`ck1`, `ck2`),
and the logic samples them, filters and decimates on `clk`.

The code's scale is the half period h = P1/2, so a width reads as mean(D)
times h. P1 follows R3 C and the comparator and latch delays, and it moves
with process and temperature (see the other figures below). You must
calibrate the gain if you need absolute time. The testbenches convert one
150 ns pulse after reset and take P1 from the spacing of stage 1's rising
`ck1` edges.

## Performance

The figures below come from one whole sign-off run, `signoff run
signoff/tdc.toml` in `.ci/run` on a clean clone of commit b2c589a, whose
circuits, benches, logic and model are those of this version, unless a row
names another run. That run simulates the drawn slice as extracted (with
capacitance only), and the bias and control as schematics. "Extracted slice"
marks a bench of a whole stage or the whole converter with the extracted
slice in it. The conversion runs and the model's stage runs simulate the
extracted slice with each group of parallel fingers as one device with a
multiplier and the fingers' summed junction areas. The model takes its
parameters from a whole stage with the extracted slice at the same corner. Rows marked "project" are design targets
of this project with no limit in the specification.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| Comparator delay, 50 mV/ns ramp, woken 3 ns before the crossing (ns) | <= 1.5 | extracted | 1.08 | 1.18 | 1.32 | 1.15 | `comp_delay` | met |
| Ramp linearity over 10 to 90% of swing, worst ramp after a swap (mV) | <= 2 | extracted slice | 25.44 | 24.10 | 21.34 | 32.76 | `ramp` | missed |
| Ramp linearity of capacitor A's first ramp after `rst` (mV), project | <= 2 | extracted slice | 0.88 | 0.71 | 0.75 | 0.96 | `ramp` | met |
| Residue droop over a 200 ns hold (mV) | <= 1, ff_hot | extracted | | | | 0.61 | `droop` | met |
| Stage-to-stage period mismatch, sigma of 30 samples (%) | <= 2, tt | extracted slice | 1.63 | | | | `mismatch` | met (1) |
| SNDR, 18 kHz at -3 dBFS, OSR 25 (dB) | >= 60 | model | 63.21 | 58.98 | 60.56 | 64.19 | `model` | missed at ss_cold |
| Dynamic range, stretch (dB) | >= 68 | model | 68.06 | 61.26 | 67.24 | 68.32 | `model` | stretch, missed at ss_cold and ss_hot |
| Supply power at 150 ns, transistors, mean of six periods (mW) | <= 2.5, tt | extracted slice | 2.17 | | | | `conversion` | met |
| Supply power of the logic (mW) (2) | | routed logic | 1.27 (slow), 1.87 (fast) | | | | `flow` | no limit |
| Model against transistors at 20 / 75 / 130 ns (% FS) | <= 1 | model and extracted slice | 0.24 / 0 / 0 | 0.30 / 0 / 0 | 0 / 0 / 0.32 | 0.19 / 0 / 0.19 | `conversion` | met |
| Conversion error at 20 / 75 / 130 ns, typical (% FS) | <= 2, tt | extracted slice | 0.17 / 0.24 / 0.16 | | | | `conversion` | met |
| Conversion error at 20 / 75 / 130 ns, every corner (% FS) | <= 2 | extracted slice | 0.17 / 0.24 / 0.16 | 0.21 / 0.21 / 0.21 | 0.26 / 0.26 / 0.26 | 0.13 / 0.13 / 0.13 | `conversion` | met |
| Reference loop phase margin (deg) | >= 50 | schematic | 69.0 | 70.1 | 61.6 | 71.2 | `ref_loop` | met |
| Reference loop gain margin (dB) | >= 10 | schematic | 20.6 | 20.1 | 21.3 | 21.2 | `ref_loop` | met |
| Reference start-up after a 1 us supply ramp (us) | <= 5 | schematic | 1.23 | 1.57 | 1.67 | 1.09 | `startup` | met |
| Logic bench and Icarus reset test, failed checks | 0 | RTL with the model | 0 | | | | `logic` | met |
| Setup slack, slow and fast, 5% derate (ns) | >= 0 | routed logic | 3.02 | | | | `flow` | met |
| Hold slack, slow and fast, 5% derate (ns) | >= 0 | routed logic | 0.16 | | | | `flow` | met |
| Routing violations | 0 | routed logic | 0 | | | | `flow` | met |
| Restart error, peak to peak over residues and stops after a swap (ps), project | <= 50 | extracted | 297 | 606 | 585 | 295 | `restart` | missed |
| Deferred flip error, centre (ps), project | -150 to 150 | extracted slice | -32.3 | 38.8 | 104.0 | -101.3 | `deferred` | met |
| Comparator static trip point against `vthf` (mV), project | -3 to 3 | extracted | -0.07 | 0.17 | 0.68 | -0.48 | `comp_trip` | met |
| Comparator delay ceiling (ns), project | <= 0.8 | extracted | 1.08 | 1.18 | 1.32 | 1.15 | `comp_delay` | missed |

(1) The specification holds period mismatch on the schematic. The sign-off
runs it on the extracted slice, and it was not rerun on the schematic slice
in this version.

(2) From the flow's own power report of the routed logic, with OpenSTA's
default switching activity and `ck1` and `ck2` running at their 16 ns
constraint throughout. The counting clocks run only while a pulse is high,
so the figure is an upper bound.

Other figures of the same sign-off run:

| Figure | tt | ss_cold | ss_hot | ff_hot | View | Bench |
|---|---|---|---|---|---|---|
| Oscillator period P1 (ns) | 23.27 | 29.27 | 30.69 | 18.40 | extracted slice | `conversion` |
| Code step h = P1/2 (ns) | 11.63 | 14.63 | 15.35 | 9.20 | extracted slice | `conversion` |
| Full scale, 150 ns / h (codes) | 12.9 | 10.3 | 9.8 | 16.3 | extracted slice | `conversion` |
| Supply power at 20 ns (mW) | 2.04 | 1.53 | 1.54 | 2.93 | extracted slice | `conversion` |
| Ramp slope in a stage, median of the ramps after a swap (mV/ns) | 45.1 | 36.9 | 35.0 | 56.7 | extracted slice | `ramp` |
| Comparator current, awake (uA) | 413 | | | 526 | extracted | `comp_delay` |
| Comparator delay in a stage, woken at the swap ahead of its ramp (ns) | 1.01 | 1.21 | 1.29 | 0.99 | extracted slice | `ramp` |
| Restart gate g, past the current's restart (ns) | 0.39 | 0.52 | 0.67 | 0.32 | extracted slice | `deferred` |
| `tdc_bias` supply current (uA) | 244 | | | | schematic | `ref_loop` |
| Cross-talk, stage 2 pulsed or stopped during a stage 1 ramp, 30 samples (ps) | 0.05 to 23.5 | | | | extracted slice | `mismatch` |

The model's parameters, as its bench measured them on one whole stage with
the extracted slice and the schematic bias and control, in the sign-off run
above, with parallel fingers merged. The noise figures are estimates from
`.noise`, because ngspice has no
periodic noise analysis and its devices are silent in a transient.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Free-running period of a stage (ns) | 23.26 | 29.24 | 30.66 | 18.40 |
| Half period of A less that of B (ns) | 0.266 | 0.359 | 0.396 | 0.188 |
| Ramp slope in the stage (mV/ns) | 44.3 | 36.6 | 34.4 | 55.7 |
| Capacitor A's level after `rst` (mV) | 12.9 | 7.8 | 11.5 | 18.0 |
| Comparator delay tc (ns) | 1.007 | 1.202 | 1.277 | 0.973 |
| Latch delay (ns) | 0.472 | 0.684 | 0.687 | 0.376 |
| tl, comparator output to the new ramp's start (ns) | 0.838 | 1.352 | 1.212 | 0.572 |
| Restart gate g, from `tin`'s rise (ns) | 0.907 | 1.250 | 1.397 | 0.712 |
| Current's stop delay after `tin` falls (ns) | 0.331 | 0.542 | 0.492 | 0.223 |
| Worst restart error of a stop in the swap gap, and its time after the swap (ps, ns) | +484, 0.38 | +806, 0.70 | +623, 0.50 | +331, 0.23 |
| Restart error at mid-ramp residues (ps) | +118 to +143 | +203 to +234 | +187 to +217 | +87 to +106 |
| Restart error 3 to 30 mV under `vthf` (ps) | +18 to +130 | +281 to +473 | +92 to +295 | +45 to +82 |
| Droop (uV/ns) | -2.29 | -3.28 | -3.67 | -2.31 |
| kT/C noise at reset (uV rms) | 55.7 | 46.1 | 59.4 | 64.8 |
| Comparator noise, input-referred (uV rms) | 350 | 273 | 405 | 533 |

The droop rate is read over the mid-ramp stops' 30 ns holds, where the
steering node still settles after the stop, so it comes out slightly
negative. The `droop` bench carries the row.

## Curves

Every plot is drawn by `python3 -m tdc.plots` from the run folders given on
its command line, and each names its view, corner and run under the axes.
After a whole sign-off, `make datasheet-plots` draws all five from
`build/signoff/tdc`. It names each plot whose input is missing and then
fails.

![Ramp and its deviation from the fitted line](ramp.png)

The worst ramp after a swap in a free-running stage on the extracted slice
at tt, and its deviation from the least-squares line over 10 to 90% of the
swing to `vth`, beside that of capacitor A's first ramp after `rst`. The step
at the start of the ramp after a swap is the charge that the steering node
parks in the swap gap, and it sets the missed ramp linearity row. It was drawn
from the `ramp` bench of the whole sign-off run of commit b2c589a named
above, as were the other plots below.

![Comparator crossing and output](comparator.png)

The crossing of capacitor A over its filtered `vth` and the comparator's
output, on the extracted slice at tt, with the ramp set to 50 mV/ns and the
comparator woken 3 ns ahead, from the `comp_delay` bench.

![Slice layout](tdc_slice_layout.png)

The drawn slice of one stage (charge path, capacitors and comparator pair),
drawn by `make layout-plot` from the layout that `make layout` builds.

![Code error against width](code.png)

The conversion error of each width at each corner, on transistors with the
extracted slice.

![Spectrum of D at the worst corner](spectrum.png)

The spectrum of the cancelled code D in the model at ss_cold, the corner with
the lowest SNDR, for the 17.93 kHz sine at -3 dBFS over 2^16 carrier periods,
The in-band floor is flat, not shaped: it is set by the errors that stage 2
does not cancel (mostly stops inside the swap gap, and the lost time of stops
inside the comparator delay), and the shaped quantization noise rises above it
past about 100 kHz.

![SNDR against amplitude at the worst corner](sndr.png)

The model's SNDR against the sine's amplitude at ss_cold, rerun with
`python3 -m tdc.model` from that corner's `model.params` of the same run. A
sine under about -50 dBFS is barely read (2.0 dB SNDR at -60 dBFS), because
the errors that stage 2 does not cancel swamp it.

## Limitations

The ramp linearity row is missed at every corner on the extracted slice
(21.34 to 32.76 mV against 2 mV). Every ramp after a swap starts with a step
of about 64 mV at tt, because the steering switches break before they make
and the steering node hands the new capacitor the current it parked in the
gap together with its own charge. Capacitor A's first ramp after `rst`, which
no swap precedes, meets the limit. The conversion error and the model's
agreement rows are met with the step in place, in the same sign-off run.

The SNDR row is missed at ss_cold in the model (58.98 dB). The errors that
stage 2 does not cancel set the floor there: a stop in the gap between the old
steering switch opening and the new one closing at a swap sends the current
parked on the steering node into the dump node and comes out late by up to
about 0.8 ns, the comparator delay of about 1.2 ns sets the width of the
window of deferred crossings, and a flip that completes in the hold loses up
to tl (1.35 ns at ss_cold). The comparator delay is above the 0.8 ns ceiling
of the SNDR budget at every corner on the extracted slice, and the restart
error is above 50 ps at every corner. The five attempts on the slow corners'
SNDR, and the attempts on the other rows, are recorded in
`doc/design_notes.md`.

At the crossed corner of fast transistors at 1.62 V and 85 C with low R and
C, which the sign-off does not run, the comparator trips 17.3 mV over its
threshold and its delay is 1.48 ns (`make crossed`).

Pulses shorter than about 2.5 ns give the first-flip detector's clear pulse
no time to form. They have not been simulated.

## Porting from the original design

mudramp-tdc ports the converter of Y. Cao et al., "A 1.7mW 11b 1-1-1 MASH
Delta-Sigma time-to-digital converter" (ISSCC 2011, paper 27.6), from 0.13 um
CMOS at 1.2 V to SKY130 at 1.62 to 1.98 V. The original's figures below are
taken from that paper, in the part of its text named in the second column.
Each change was checked by the bench in the last column, in the sign-off run
above unless the row says otherwise, and the figures are in the performance
table.

| Item | Original (Cao et al.) | This design | Reason | Justified by |
|---|---|---|---|---|
| Process and supply | 0.13 um CMOS, 1.2 V (closing paragraph) | SKY130 1.8 V devices, 1.62 to 1.98 V | The microcontroller's supply | Every bench at ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) |
| Order | 1-1-1 MASH, three stages (Figure 27.6.1) | 1-1 MASH, two stages | The specification asks for second order, which leaves quantization noise well under the 60 dB row at OSR 25 | `model` (SNDR row: 63.55 dB at tt, missed at ss_cold) |
| Reset level | Capacitors reset to vlow (Figure 27.6.2) | Capacitors reset to vss | A resistor-made vlow sinks each running stage's 50 uA, so the level and the period would follow the pulse width | `ramp` (linearity from vss), `conversion` (conversion error) |
| Threshold | VREF = 650 mV, tied to the charge current as I R (comparator paragraph) | `vth` = I R3 = 0.5 V, filtered in each slice | A PMOS-input preamp at 0.5 V common mode and the cascoded source above the capacitor both fit in 1.62 V | `comp_delay` and `ramp` at ss_cold, `mismatch` (cross-talk through `vth`) |
| Reference | VREF and the current tied through one resistor (frequency paragraph, Figure 27.6.3b) | An op-amp forces the 1.2 V `vrefin` across R1 = 24 kOhm, and cascoded PMOS copies into R3 = 10 kOhm give `vth` | The microcontroller supplies 1.2 V, and the ramp time R3 C does not depend on it | `ref_loop` (margins), `startup` |
| Capacitance | C = 0.64 pF (comparator paragraph) | 1 pF cap_mim_m3_1 per capacitor | A 10 ns ramp (R3 C) at 50 uA and 0.5 V, and lower kT/C | `ramp` (slope), `mismatch` (period mismatch) |
| Slope | 80 uV/ps (80 mV/ns) from 50 uA (comparator paragraph) | 50 mV/ns from the same 50 uA (ramp slope in the other figures) | Follows from the threshold and the capacitance. The comparator delay, not voltage noise, sets the time error | `ramp` (slope), `comp_delay` (delay at 50 mV/ns) |
| Comparator | Four-stage threshold detector, three stages of 10 dB at 40 uA and one of 20 dB at 80 uA, 0.8 ns, switched off while its capacitor idles (comparator paragraph, Figure 27.6.3a) | Four resistively loaded low-threshold PMOS-input preamps (80 uA, then three at 100 uA, the last with longer loads) into a CMOS inverter whose switching point sits at the chain's common mode, output held low asleep and armed after reading "not crossed", own bias `vbc` | PMOS inputs suit the 0.5 V common mode. A woken comparator reads "crossed" while its preamps come up and would flip the latch back. An inverter that switches before the chain balances fires a comparator held just under its threshold | `comp_delay` (delay and output peak before the crossing), `comp_trip` (static trip point), `mismatch` (period mismatch) |
| Hold | `tin` gates the charge current (stage paragraph) | The current runs through the hold into a dump node held at the selected capacitor's voltage | A steering node parked at a fixed level trades charge with the held capacitor at each restart, and stopping the shared source would couple the stages | `restart` (restart error, 277 ps at tt on the first version's schematic with a fixed dump level), `droop`, `mismatch` (cross-talk) |
| Stop inside the comparator delay | No restart gate, the comparator's state at a stop counted as noise (comparator paragraph) | Latch inputs closed as the current stops, and a restart gate of about half a comparator delay after the current restarts | Keeps the window of deferred crossings at the comparator delay and centres their lost time on zero, which cuts its power by a factor of four | `deferred` (deferred flip centre) |
| Reset release | One capacitor charges while the other stays at vlow; the release is not described (stage paragraph, Figure 27.6.2) | The new capacitor's reset switch opens with its comparator's wake, one latch delay before the flip | A reset released after the swap is a delay that runs free of the pulse, so a stop inside it is not spent again | `restart` (stops around a real swap), `model` (curve against the time since a swap) |
| Counting | The counter is driven by the rising edge of the clock only (stage paragraph) | Every flip is counted, both edges of `ck1` and `ck2`, with 5-bit counts | Halves the code's step and bounds stage 2's input by a half period, so the -3 dBFS test sine no longer clips it at the slow corners' 35 ns period | `model` (sndr at every corner), `logic` (both edges, three oscillator periods) |
| Interstage pulse | From the first rising edge of the counting clock to the falling edge of `tin` (stage paragraph) | From the rise of `tin` to stage 1's first flip of either direction | With D = z^-1 Y1 - (1 - z^-1) Y2 the original's pulse leaves stage 1's error in D (about 46 dB in a behavioural run of the design review), and the new pulse cancels it exactly | `conversion` (first-flip term of the conversion error, in every period) |
| Full scale | 100 ns at 5 MHz, OSR 25 (measurement paragraph) | 150 ns at 5 MHz, OSR 25 | The specification's range | `conversion` (130 ns widths and the 150 ns calibration pulse), power at 150 ns |

For comparison, the original reports 60.3 dB SNDR with an 18 kHz sine at
-3 dBFS, 68 dB of dynamic range and 1.7 mW (measurement and closing
paragraphs).
