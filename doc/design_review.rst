Design review of the plan
=========================

The plan was reviewed before any circuit work by reviewers who had only the
specification, the plan, the locked limits and the two reference papers. They
worked by hand calculation and short behavioural scripts of the MASH; no
circuit was simulated in the review. The table keeps each finding with its
failing case, its severity, the fix taken into the plan and the test or run
that covers it now. A run named here is a ``signoff`` bench of
``signoff/tdc.toml`` unless it says otherwise. The plan was reviewed again
after each version (rows R, L, M, V and T), and rows F1 to F10 come from the
fourth round, which reviewed the split of the SNDR miss, the restart error
near ``vth``, the model's checks and the CI budget by reading, hand
calculation and reruns of the project's model, and by stage runs with stops
placed just under ``vthf``. Row W1 comes from a whole-stage ramp bench run
after that round.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 0.1 V reset level made by a resistor sinks about 50 uA per running
       stage, so the level moves by 0.1 V with the pulse width and the period
       follows the signal.
     - Serious
     - Reset to vss, with ``vth`` = I R3 = 0.5 V, which keeps 50 mV/ns and
       the 10 ns ramp.
     - ``ramp`` (linearity from vss), ``conversion`` (function_typical)
   * - P2
     - With the original interstage pulse (first counting edge to falling
       edge) the specified filter does not cancel q1; a behavioural run gives
       about 46 dB.
     - Serious
     - Stage 2 takes ``tin`` from its rise until stage 1's first ``ck1``
       rise, which cancels q1 exactly.
     - ``conversion``, third term of code_err_pct, in every period
   * - S1
     - A 32-value mean that includes the last 150 ns calibration sample is
       off by 2.7 to 3.3% of full scale at 20 ns on an ideal converter.
     - Serious
     - One calibration period, 33 at the width, the 32 values of D after the
       one-period latency, P1 from ``ck1`` edge spacing.
     - ``conversion`` window, and the pytest case on a known sequence in
       ``tests/test_measure.py``
   * - S2
     - Unmatched start states and end terms of a flat mean make the model and
       the transistors differ by up to 2.6% of full scale.
     - Serious
     - ``tdc_ctrl`` resets to A selected with both capacitors empty and the
       pulse generator clear; the conversion error uses a triangular mean.
     - ``conversion`` (agreement: code_diff_pct at 20, 75 and 130 ns at every
       corner, the model run from the same ``rst``, ``clk`` and ``tin`` with
       its fixed mismatch and noise at zero), and
       ``tests/test_model.py``, which runs the model from reset against a
       recorded first calibration period of the transistors
   * - S3
     - A woken comparator reads "crossed" for 0.5 to 3 ns while its preamps
       come up, and the latch chatters.
     - Serious
     - The comparator output is held low asleep and armed only after it has
       read "not crossed".
     - ``comp_delay`` (out_peak_v between wake and crossing), ``conversion``
   * - S4
     - A flip deferred to the restart races a first-edge detector that is
       held clear while ``tin`` is low; a missed edge gives stage 2 a whole
       period (behaviourally 57 dB).
     - Serious
     - The detector is cleared by a short pulse after ``tin`` falls, so it is
       armed through the hold.
     - ``conversion``, third term of code_err_pct, in every period
   * - S5
     - A shared ``vth`` and switched preamp tails on ``vbp`` couple the two
       stages (up to 0.45 ns of crossing shift) and can injection-lock them.
     - Serious
     - Each slice filters its own ``vth``, the comparators have their own
       bias ``vbc``, no device on ``vbp`` or ``vbpc`` is switched, and the
       current runs into a dump node in the hold.
     - ``mismatch`` (xtalk_ps, period_mismatch), ``ref_loop`` and
       ``startup`` with two real slices on the biases
   * - S6
     - A carrier not locked to ``clk`` can be sampled inside a counter carry
       and read up to 8 codes off.
     - Serious
     - The interface is stated: a pulse rises 5 to 45 ns after ``clk`` and
       falls at least 5 ns before the next edge.
     - The datasheet's interface table; the ``logic`` bench (logic_bench),
       which drives pulses rising 5 and 45 ns after ``clk`` and falling 5 ns
       before the next edge, and counts any counting edge within 4 ns before
       or 1 ns after ``clk`` as a failure
   * - S7
     - A cascode-gate fault cannot fail ramp linearity (about 0.3 mV of bend
       against 2 mV).
     - Serious
     - The planted circuit fault is a reset switch gate on the wrong net
       (``vbc``), ``tests/faults/reset_gate_on_vbc.patch``.
     - ``faults`` check of ``signoff run``, with the slip planted in the
       schematic and the layout alike, so that the extracted slice carries
       it: the stage stalls after its first swap, so the ``ramp`` bench
       gives no figure (reset_gate_on_vbc_first)
   * - S8
     - A halved comparator tail moves td only to about 0.7 ns, where SNDR is
       still about 62 dB.
     - Serious
     - Preamp loads three times too long were tried and stop the comparator
       instead (it fires as it wakes, out_peak 1.8 V at tt), which is not a
       delay fault. The planted fault is the second to fourth preamps drawn
       with the first preamp's input pair,
       ``tests/faults/later_pairs_oversized.patch``, in schematic and layout.
     - ``faults`` check of ``signoff run``: in the stage at tt the extracted
       tc rises from 0.67 to 1.52 ns and the model's SNDR falls from 61.18 to
       55.87 dB (52.17 to 55.87 dB over the corners). Because the clean
       design misses sndr at ss_cold and ss_hot, the check cannot count that
       catch (listed), and the same patch has a second entry on comp_delay,
       which the clean design meets at every corner
   * - R1
     - Charge on the steering node (about 30 fF) traded with the capacitor
       at each restart, because the node sat at a fixed 0.25 V dump level in
       the hold. The first version's ``restart`` bench gave -231 ps at a
       72 mV residue and +45 ps at 497 mV, 277 ps peak to peak at tt.
     - Serious
     - The dump node is held at the selected capacitor's voltage by a
       follower, with the current flowing through the hold, and the dump
       switch matches the steering switch. The project row restart_error
       (at most 50 ps peak to peak, residues from near vss to just below
       ``vth``) is met at tt and ff_hot and open at ss_cold and ss_hot
       (listed, with its attempts in the design notes).
     - ``restart`` (restart_error, every corner), schematic and extracted
   * - R2
     - A stop inside the comparator delay makes the stage come out ahead by
       tc - d, uniform over 0 to tc, and the first version's tc of 0.85 to
       1.11 ns broke the 0.8 ns ceiling at every corner.
     - Serious
     - A restart gate of four low-threshold inverters holds the latch inputs
       for g of about tc/2 after ``tin`` rises, which centres the error. The
       comparator was made faster (0.71 ns at tt); the 0.8 ns ceiling is
       still missed at ss_cold, ss_hot and ff_hot (listed).
     - ``deferred`` (deferred_centre, within +-150 ps at every corner),
       ``comp_delay`` (comp_delay and the project row comp_delay_ceiling)
   * - R3
     - The mismatch budget missed the charge source, and the first version
       sat at 2.04% sigma.
     - Serious
     - The split was found by 1 mV gate steps weighted by each device's
       sigma(Vt): the comparator input pairs carry 85 to 90% of the variance
       and the source 6 to 9%. The source has four times the area at the
       same W/L, with ``mult`` set so that its fingers average.
     - ``mismatch`` (period_mismatch with slope_mismatch_pct and
       cross_mismatch_pct)
   * - R4
     - Stopping the current at the source or cascode would switch a device
       whose gate is shared by the stages, or leave a node that swings to
       vdd or drains into the held capacitor.
     - Serious
     - The current keeps flowing through the hold into the dump node; no
       device on ``vbp`` or ``vbpc`` is switched.
     - ``mismatch`` (xtalk_ps with a stage-2 stop and a stage-2 pulse during
       a stage-1 ramp), ``droop``, ``restart``
   * - R5
     - No row and no model term carried the restart error, and a 280 ps error
       is only about 0.19% of full scale in a 32-period mean.
     - Serious
     - The project row restart_error, and the model's restart curve, taken
       from a whole stage at each corner, including stops inside the reset
       switch's release window.
     - ``restart`` (restart_error), ``model`` (sndr)
   * - L1
     - CI on a clean clone took 73 minutes and 396 CPU minutes on a slower
       machine, and a ``conversion`` run hit its 30-minute time-out.
     - Serious
     - The steering and arming races were fixed, the runs use KLU, the bench
       time-out is 45 minutes, and each run prints its time points and CPU
       time. The conversion run at tt and 150 ns still takes more than its
       4 CPU-minute target (listed); the whole sign-off's CPU time is in the
       design notes.
     - ``.ci/run`` on a clean clone
   * - L2
     - At reltol 1e-3 the 20 ns conversion was 13% off and P1 moved by 6%.
     - Serious
     - Two races were fixed in the circuit: the comparator's arming latch was
       left undriven as it fired, and the steering joined both capacitors
       at the swap. With the drawn slice, ``make tolerance`` gives P1 of
       26.677 and 26.683 ns at 1e-4 and 1e-5 (code errors 0.112 and
       0.092 % FS). At 1e-3 with the 0.5 ns step the first-edge detector
       still loses its state in one step (P1 26.04 ns, 8.8 % FS), so
       sign-off runs at 1e-4 (listed).
     - ``make tolerance``
   * - L3
     - The selected capacitor started about 15 mV above vss, because the
       comparator's wake coupled onto it after its reset had released.
     - Minor
     - Each reset switch releases about 0.6 ns after its wake.
     - ``mismatch``, ``ramp``
   * - L4
     - The ``restart`` bench stopped at fixed times, which fell past the
       crossing at low R C and printed -200 ns.
     - Minor
     - The stops are placed from the ramp measured in the same run.
     - ``restart`` (restart_error, every corner)
   * - L5
     - ``make demo`` ran for about half an hour in silence and ended in
       ``Error 1``.
     - Minor
     - The demo runs the three widths side by side, prints each code as its
       run ends, and exits 0 when every conversion succeeds.
     - ``make demo`` on a clean clone
   * - M1
     - A stop 0.25 to 0.8 ns after a swap, while the new ramp's reset switch
       is still releasing, cuts the release window short, and the rest of it
       is not spent again at the restart. The model's stage run gives
       -331 ps at tt and -1,010 ps at ss_cold. The ``restart`` bench never
       stops that early, so its row does not see it.
     - Serious
     - The model's stage run stops inside the window and its restart curve
       carries the error. No circuit fix yet (listed as reset-window).
     - ``model`` (restart curve and sndr)
   * - M2
     - The latch inputs close on ``tin_b`` at once, but the current stops
       0.46 ns (tt) to 0.79 ns (ss_cold) later, so a crossing is deferred
       over tc plus that stop delay, and the lost time spreads as wide.
     - Serious
     - The model carries the stop delay. Closing the latch inputs from a
       delayed copy of ``tin_b`` was tried (attempt 3 of the SNDR row) and
       gained no worst corner; not kept.
     - ``model`` (stop_delay_ns, sndr), ``deferred``
   * - M3
     - The SNDR row is missed at the slow corners: 53.10 dB at ss_cold and
       54.06 dB at ss_hot in the model. The drawn slice's period there is
       about 35 ns, and stage 2's input, up to a whole period, is clipped by
       pulses shorter than that (an ideal MASH gives 59.0 dB at 35.5 ns).
     - Serious
     - Three recorded attempts (charge current 16/14 and 16/12, latch inputs
       closed with the current) raised no worst corner; the design is
       unchanged and the row is listed with its best figure.
     - ``model`` (sndr at every corner)
   * - M4
     - Preamp loads drawn three times too long, the planned model fault,
       make the comparator fire as it wakes, so the stage chatters instead
       of slowing down.
     - Minor
     - Another slip that slows the comparator is planted (S8).
     - ``comp_delay`` at tt on the schematic with the long loads (-0.64 ns,
       out_peak 1.8 V), run once on a scratch copy
   * - V1
     - Counting rising edges only lets stage 2's input run up to a whole
       period, 35.5 ns at ss_hot on the drawn slice, while the -3 dBFS test
       sine spans 21.9 to 128.1 ns, so about 6% of its pulses clip and keep
       only first-order shaping (an ideal MASH gives 58.9 dB at 35.5 ns).
     - Serious
     - The counters count both edges of ``ck1`` and ``ck2`` (5-bit counts),
       and ``tdc_ctrl``'s first-flip detector ends stage 2's input at stage
       1's first flip of either direction, so the input is at most a half
       period and the code's step is h = P/2.
     - ``model`` (sndr at every corner), ``conversion`` (first-flip term of
       code_err_pct in every period at all 12 corner and width points),
       ``logic`` (both edges counted, pulses at both ends of the window, at
       three oscillator periods)
   * - V2
     - Each reset switch opens about 0.6 ns (tt) after its selection while
       the source already runs into it. A stop inside that time is not spent
       again at the restart and comes out ahead by up to 331 ps at tt and
       1,010 ps at ss_cold.
     - Serious
     - Each reset switch opens with its comparator's wake, which the
       control raises from the gated latch input one latch delay before the
       flip, so it is open before the steering switch closes. No delay runs
       free after a swap.
     - ``restart`` (stops 0 to 0.6 ns after a real swap, at every corner,
       extracted), ``model`` (curve against the time since a swap from 0 ns,
       and sndr)
   * - V3
     - The restart error on the drawn slice is 103, 353, 303 and 52.9 ps at
       tt, ss_cold, ss_hot and ff_hot, against 50 ps.
     - Serious
     - Not fixed in this version (listed as restart_error in
       ``signoff/pending``).
     - ``restart`` (restart_error at every corner, extracted)
   * - V4
     - The latch inputs close on ``tin_b`` 0.46 ns (tt) to 0.79 ns (ss_cold)
       before the current stops, which widens the window of deferred
       crossings from tc to tc plus the stop delay.
     - Serious
     - The latch inputs close on ``gating``, a copy of ``run`` timed with
       the slice's stop gate, within 44 to 133 ps of the current's stop on
       the extracted slice.
     - ``deferred`` (deferred_centre_ps with stops placed against the
       current's stop, at every corner), ``model`` (the stage run's probe
       of where the inputs close, and sndr)
   * - V5
     - The second version's sign-off took 213 CPU minutes on one machine and
       488 on a slower one of the same kind, so CI with 2 cores there would
       not end inside 120 minutes.
     - Serious
     - The converter deck makes no carrier clock and runs with a 2 ns
       maximum step, which the first-flip detector now survives, at the
       configured reltol 1e-4, because looser tolerances shortened single
       flips. The mismatch bench measures two periods a stage with a 2 ns
       maximum step, and every deck runs on one ngspice thread. The
       conversion and model benches simulate parallel fingers as one device,
       and the 150 ns run serves the power row alone. The iteration budget
       is not met (2.75 million against 1.45 million, listed as
       conversion-work in ``signoff/pending``).
     - The iteration count that every ``conversion`` run prints, the time
       points that every ``mismatch`` sample prints, ``make tolerance`` at
       reltol 1e-4 and 1e-5, and the whole CI's wall and CPU time in
       ``doc/design_notes.md``
   * - T1
     - With the reset switch opened first, a stop between the old steering
       switch opening and the new one closing sends the steering node's
       charge to the dump node, and the next ramp crosses 0.33 ns (tt) to
       0.41 ns (ss_cold) late.
     - Serious
     - Not fixed. Steering kept enabled through a started swap let the
       current run past the stop (535 ps ahead at tt), so the dump node now
       follows the capacitor that steered last, and a stop in the swap gap
       still loses the current parked on the steering node (up to +859 ps at
       ss_cold). Listed as atomic-swap in ``signoff/pending``.
     - ``restart`` (stops 0, 0.05, 0.1, 0.2, 0.3 and 0.6 ns after a real
       swap's selection edge, at every corner), ``model`` (curve against
       the time since a swap)
   * - T2
     - After ``rst`` the selected capacitor holds the comparator's wake
       kick, while the model starts both capacitors at 0 V, so its first half
       period at tt is about 0.36 ns too long once the reset window is gone.
     - Minor
     - The model starts capacitor A from the level that its stage run
       measures after ``rst``.
     - ``tests/test_model.py`` (first calibration period against a recorded
       transistor run) and ``conversion`` (agreement at every corner)
   * - F1
     - With the latch inputs open until the current stops, a comparator that
       fires after ``tin`` falls flips the latch up to 1.5 ns after the fall
       at ss_cold, and a detector clear timed from ``tin`` could end first and
       leave the detector set through the hold.
     - Serious
     - The first-flip detector is cleared from ``gating``'s fall, the
       signal that closes the latch inputs, and held clear for 1.8 to 3.7 ns.
     - ``deferred`` (third stop, a flip started 30 ps before the inputs
       close: detector_clear at every corner), ``model`` (stops 0, s/2, tl/2
       and tl after a comparator fires), ``conversion`` (first-flip term)
   * - F2
     - The restart gate centres the deferred error only if it is timed from
       the current's restart (tc - d - (g - r)).
     - Minor
     - The gate's chain starts from ``gating``, and the model starts a
       deferred flip's ramp at the later of the flip and the current's
       restart.
     - ``deferred`` (deferred_centre_ps at every corner, with g, r and tc
       printed), ``model``
   * - F3
     - A per-period comparison of D drifts apart within 10 to 40 periods,
       because stage 2 accumulates stage 1's phase.
     - Serious
     - Not built yet: each stop of a conversion run is to be compared with
       the model's prediction for the same stop.
     - Not covered yet
   * - F4
     - The CI budget was set on the faster machine and the planned cuts do
       not reach it.
     - Serious
     - The budget is 150 CPU minutes on the 8-core machine, 100 the aim.
       Not met yet: the last whole CI took 393 CPU minutes and 76 minutes of
       wall time on a machine about 2.1 times slower (conversion-work in
       ``signoff/pending``).
     - The whole CI's CPU time and each conversion run's iterations in
       ``doc/design_notes.md``
   * - F5
     - The planned steps do not reach 66 dB at ss_cold.
     - Minor
     - The split is recomputed with F7's term.
     - ``model`` (sndr), reruns of ``python3 -m tdc.model`` in the design
       notes
   * - F6
     - The restart budget, its bench and the model started at different
       times after a swap.
     - Minor
     - All three start at 0 ns after the selection edge.
     - ``restart``, ``model``
   * - F7
     - A flip that completes in the hold loses up to tl, uncentred, once
       the latch inputs close at the current's stop.
     - Serious
     - The model carries it (its curve against the time since a swap runs
       below zero for such flips). tl is not cut yet (0.57 to 1.35 ns in the
       stage run).
     - ``model`` (stops 0, s/2, tl/2 and tl after a comparator fires, and
       sndr)
   * - F8
     - The comparator's static trip point lay 11 to 30 mV under ``vthf``,
       so a stop that left the capacitor in that band fired it in the hold.
     - Serious
     - The fourth preamp's loads lift its output's common mode to a
       threshold inverter of a standard-threshold PMOS against a
       low-threshold NMOS, whose switching point follows it, and the tails
       are drawn one unit a finger so that they carry their schematic
       current.
     - ``comp_trip`` (comp_static_trip within 3 mV at every corner,
       extracted), ``model`` (stops 3 to 30 mV under ``vthf``)
   * - F9
     - A stop held on capacitor A comes out 30 to 70 ps later than one on B,
       while the model measures B alone.
     - Minor
     - Not built yet.
     - Not covered yet
   * - F10
     - The straight line between the model's last two residue points
       overstated the error near ``vth`` at ss_cold.
     - Minor
     - The stage run now stops 3 to 30 mV under ``vthf``.
     - ``model``
   * - W1
     - Each ramp after a swap starts with the steering node's charge, a step
       of about 64 mV at tt across the 10% point.
     - Serious
     - None yet. Clamps cost SNDR at ss_hot.
     - ``ramp`` (every ramp after a swap)
