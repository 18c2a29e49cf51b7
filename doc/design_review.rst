Design review
=============

The plan of Durqan was reviewed before any circuit was designed, by working
concrete cases through it (headroom, range, stability and start-up at the
worst corner, the calibration sequence, the CPU time of the longest run). A
second set of cases was worked later from the plan and the specification
alone, again without simulation. Each row below is a case that held for the
plan, with the fix that the design now carries and the run that covers it.
Where the run does not exist yet, the row says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The transistor image rows read quantization noise in one bin, not
       matching. With an ideal loop at 0.3 Ts of delay the -4.150 MHz bin of a
       512-clock Hann record sits about 31 dB below the -6 dBFS tone, spread
       exponentially from record to record, so a third of records fall under
       30 dB.
     - critical
     - image_typical is judged on the one nominal record at tt; matching is
       judged by image_model on long records. The loop delay is set in the
       behavioural model first. The tone's phase, amplitude and start are
       fixed and never tuned.
     - ``make study`` (doc/study.rst, 100 records a delay); the modulator
       bench at every corner (CI run of 38165a4: 30.07 dB at tt and 27.79 to 47.21 dB at the other corners, met; 25.59 dB in the CI run of 4cf12a0)
   * - DR2
     - The loop-delay budget counted only the digital path. The block budgets
       together allowed about 0.74 Ts, which costs about 5 dB of SQNR.
     - major
     - One budget from the sampling edge to 63% of the DAC step at Y: 0.4 Ts
       at ss_cold. A direct DAC-to-Y path is sized in the model in case the
       budget is missed.
     - loop_delay bench (total delay at the preamplifier output);
       ``make study`` delay sweep 0.1 to 1.0 Ts
   * - DR3
     - gm1 and gm2 were biased for half their true resistor currents, so gm1
       went nonlinear at 0.22 V while V1 reaches 0.2 to 0.3 V.
     - major
     - Budgets of 117 and 71 uA.
     - gm_dc bench (DC sweep over +-0.45 V): met at codes 16 and 28, open at
       code 4 where gm1 and gm2 clip; state peaks in the study
   * - DR4
     - Calibration observes stage 1 while the filter's centre is the mean of
       both stages. Stage 1 carries about 35 fF a side that stage 2 lacks.
     - major
     - Stage 2 carries dummy loads (``dummy2``). The AC centre used by the
       trim search is the mean of both stages' poles.
     - node_cap bench: stages 0.2 fF apart (met), stage 1 moves 5.8 fF
       between modes (open, limit 4 fF); kick bench against the centre
   * - DR5
     - The 2% calibration budget did not close at ss_hot (2.27%).
     - major
     - The logic times whole rotations (0.05%), the oscillation is held near
       0.2 V, the trim is centred; budget 1.85%.
     - not covered yet: needs the calibration logic (pending)
   * - DR6
     - The search could end at code 0 without measuring it, an out-of-range
       result fell back to code 16, and the neighbour of code 31 wrapped to 0.
     - critical
     - A sixth window measures code 0 when no bit was kept; out of range keeps
       the end code and asserts cal_error; no neighbour above 31.
     - logic bench, model with ideal parameters: gc at 0.65 ends on code 0
       and gc at 1.35 on code 31, each with cal_error
   * - DR7
     - Output mirrors put 4 to 6 degrees of lag into every transconductor at
       4.1 MHz, which through gc is a negative conductance larger than g2.
     - critical
     - gc carries phase-lead compensation across the middle of its
       degeneration; the net stage damping must stay above 1 uS.
     - gm_ac bench: gc lags 0.67 deg at tt, net damping 3.2 uS
   * - DR8
     - The transistor conversion was budgeted at 10 CPU-minutes without
       support.
     - major
     - The tt run is timed and recorded; long benches set ``minutes``; the
       start-up bench runs without the clock.
     - modulator bench, CI run of 4cf12a0: 3805 CPU-s at tt, within the bench's
       75 minutes but over the 45 CPU-minutes of P5 (open, pending)
   * - DR9
     - Reversing g2 in calibration would step the stage-1 capacitance by
       about 14 fF through rhigh's body capacitance.
     - major
     - g2 stays connected; a sustaining cell with a soft clamp overrides it.
     - kick bench against the conversion-mode centre; node_cap bench
   * - DR10
     - A count over the first and last eighths of the window resolves only
       about 3%.
     - minor
     - The rotation frequency comes from interpolated zero crossings over the
       whole 2048-clock window; the eighths remain a drift check.
     - kick bench (meas/rotation.py)
   * - SR1
     - With the D-latch transparent while the comparator decides, the DAC edge
       follows the decision time, which grows as abs(Y) falls. With a
       0.15 ns regeneration constant the error is about 2.9% of full scale
       rms, not noise shaped, and a -3 dBFS tone reaches only about 43 dB.
       Fixed delays in the model hide it.
     - major
     - The latch opens on a fixed, delayed copy of the clock that comes
       after the slowest decision, so the DAC edge no longer depends on
       abs(Y). The delay counts in the loop budget.
     - quantizer bench: the DAC edge moves 1.9 ps between 100 mV and 0.5 mV
       at Y at tt (14 ps at ss_hot); the model does not take the decision
       delay yet (pending)
   * - SR2
     - At ff_hot with reset released as the supply arrives, a start-up
       transient can give one early rising I crossing in the first window,
       so the search halves the rate it reads and ends about 23% high with
       cal_error low.
     - major
     - The first settling step grows from 16 to 1266 clocks (14324 clocks,
       114.6 us in all, within 120 us).
     - logic bench: cal_done 14324 clocks after hold is released; the
       start-up transient itself is not simulated with the logic yet
   * - SR3
     - The 2% budget leaves out gc mismatch between the stages. At 1% per
       gc the mean of the stages differs from stage 1 by about 0.5%
       (1 sigma), so a part between codes at the slow corner misses by about
       2.3%, while four mismatch-free runs can all pass.
     - major
     - gc matching and the budget must carry the stage difference, and
       fc_error_pct must be the worst over mismatch draws and over C swept
       through one trim step.
     - not covered yet: needs the calibration logic and the per-instance
       model (pending)

Review of the first circuit
---------------------------

The first transistor circuit was read block by block and its blocks were run
at tt. Each row below is a fault found there, with the fix that the circuit
now carries and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The CMFB only sank current and its sense pairs saturated once the
       integrators railed, so the CM loop gain fell to zero. With one DAC bit
       held and the clock stopped there was no operating point, and in 10
       clocks of the conversion the common modes swung from 0 to 2.9 V.
     - critical
     - Each integrator node pair has a CMFB whose NMOS and PMOS sense pair
       keeps its sign from rail to rail and whose control sources and
       sinks, with reset switches to vcm while hold is asserted. Every
       bench finds its operating point with hold asserted; no bench uses
       .ic. A common-mode loop that closed through the transconductors
       (trim-array capacitance and a slow sink copy) was found and fixed.
     - loops bench (CM margins 73.7 to 82.5 deg at every corner);
       filter_op bench (the free filter with the DAC at full scale
       converges, CM error 98.8 mV at tt and 162.6 mV at ss_cold, open
       against 50 mV); startup bench (met at every corner, 1.73 to
       2.18 us); runs before landing
   * - R2
     - The core drew 8.2 mW: gc_core carried code-0 current, the sustaining
       cells and their stage-2 copies drew 145 uA, the other transconductors
       216 uA over budget and the quantizer chains about 470 uA.
     - critical
     - if0 follows a trim replica, stage-2 dummies are cap_cmim, disabled
       sustaining cells draw nothing, and the quantizer chains were
       redrawn.
     - modulator bench: 7.154 mW at tt in the CI run of 38165a4 (missed, pending; 6.945 mW in the CI run of 4cf12a0);
       filter_op bench: filter and bias 1.835 mA at tt (budget 1.64 mA,
       open); quantizer bench: chain 299.6 uA (budget 235 uA, open)
   * - R3
     - gm1 and gm2 clipped at code 4 (77% error) and gd compressed its
       full-scale current by 7.3%, because if0 was fixed while the resistor
       current grows as the code falls.
     - major
     - A replica of the rppd array in the bias block sets every rppd
       cell's if0 to at least 1.2 times its peak resistor current at every
       code; g2 and gb1 take a fixed if0.
     - gm_dc bench: gd over +-0.9 V and g2, gb1, gm1 and gm2 over +-0.45 V
       at codes 0, 4, 16 and 31 within 1.5% at every corner, if0 at 1.209
       of the peak resistor current or more
   * - R4
     - The 20 um trim switch read 95 ohm at tt and 149 ohm at ss_hot against
       the 92 ohm its segment allowed, so one step at ss_hot was 1.28 LSB.
     - major
     - Switches with fingers sized for under 3% of an LSB, driven by the
       complements that the level shifters make once.
     - trim_law bench: 1.84% (rppd) and 1.53% (rhigh) of an LSB at tt,
       steps 1.51 to 2.77%, monotonic; the bench runs at every corner in
       CI
   * - R5
     - Two-unit output copies gave about 1.1% one-sigma gm mismatch against
       0.5%, and the comparator offset was judged from 10 samples.
     - major
     - The comparator pair and the preamplifier were resized and their
       offset is judged from 30 fixed-seed samples; the transconductors'
       output copies are not resized yet.
     - quantizer_offset bench: 9.23 mV at 3 sigma at tt (met), 12.64 mV at
       ff_hot (open); gm_match bench: g1 0.857%, gc 0.844% and gm1 0.701%
       one sigma at tt, the first two open against 0.5% (pending)
   * - R6
     - The loop-delay bench started its DAC square wave from rest, so the gc
       resonator grew a 4.1 MHz rotation and the ramp fits failed. The
       DAC-to-Y path that the study asks for was not built.
     - major
     - The bench starts with a half period and hold asserted. A resistive
       DAC-to-Y path is placed, sized in the model for the worst image over
       0.4 to 1.2 Ts of total delay (9 uS, built at 8.5 uS with gm1 and gm2
       at 0.94); the first build gave 1.5 uS instead of 3 uS. gd's followers
       no longer slew after a DAC step.
     - loop_delay bench: 0.661 Ts at tt from the sampling edge to the turn
       at the preamplifier (1.063 Ts before gd's repair), against 0.4 Ts
       (open, pending); ``make study`` sizing table (doc/study.rst)
   * - R7
     - The output latches came out of the operating point balanced and fell
       on numerical noise, and the DAC's plus and minus selects could bridge
       vrefp and vrefn at a transition.
     - major
     - The output latches are reset by hold; the DAC's switches are driven
       so that each turns off before the other turns on.
     - quantizer bench: select overlap 0 ps and correct first bits from a
       held start at every corner
   * - R8
     - The conversion cost 37 CPU-seconds a clock (about 6 hours for 576
       clocks), and its operating point 4.6 CPU-minutes at tt.
     - critical
     - reltol 1e-4 from a recorded accuracy study; fewer devices (no array
       inverters, passive dummies, single wide devices).
     - make accuracy (doc/results/accuracy_tt.txt and accuracy_ss_cold.txt) and make rate
       (doc/results/conversion_rate.txt): 6.85 CPU-s a clock at tt with
       trap, chgtol 1e-13 and KLU beside other runs, against 4.7 (open,
       pending)
   * - R9
     - The 2048-clock kicked transient did not finish in 60 minutes.
     - major
     - The kick bench stops the clock and limits the step to 2 ns.
     - kick bench, runs before landing: tt 0.385%, ss_cold 0.668% and
       ff_hot 0.376% from the centre, with seeded operating points at
       every corner; at ss_hot the kicked oscillation grows to about 1 V
       and reads 20% slow (open, pending)
   * - R10
     - The startup bench judged each node against its own end value; three
       benches fed the quantizer from ideal bias sources; loops.sp rebuilt the
       stages by hand; internal nodes had no wire loads; bench measurement
       code had no tests; two tests could pass for the wrong reason; some
       README figures had no target; the pending list was incomplete; a fixed
       kit path stood in for PDK_ROOT.
     - major
     - The startup bench judges absolute values with a stuck-node test;
       the quantizer benches take the bias block; loops.sp probes the real
       cells through their loop-break pins; internal wire loads; bench
       measurement code moved to meas/ with tests; the two tests fixed;
       make targets for the README figures; PDK_ROOT required.
     - make test (tests/test_startup.py, test_bits.py, test_power.py,
       test_ramp.py, test_worst.py, test_accuracy.py, test_resonance.py,
       test_model.py); loops bench; signoff/pending

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A 0.2% gc match needs over six times the mirror area of a 0.5% match,
       which puts gc's pole at 6 to 9 MHz, beyond lead compensation.
     - critical
     - gc is matched to 0.5%; the systematic calibration offsets are taken
       out of the logic's target constant; the stage term is budgeted at two
       sigma (1.9%, 2.15% at three sigma); dual-stage observation is the
       fallback.
     - not covered yet: needs the calibration logic and the per-instance
       model (pending, fc_calibrated)
   * - P2
     - The power table left out the preamplifiers' static current and the
       5% lower R at code 16, which gave 6.9 to 7.06 mW with the logic.
     - critical
     - Both are in the table; g1 is sized for -2 dBFS and the chain switches
       about 0.45 pF a clock.
     - the power row waits for a finished conversion (pending); filter_op
       and quantizer benches give the parts
   * - P3
     - gd's mirror pole at 40 to 60 MHz is 2.7 to 4 ns of delay, the whole
       loop budget.
     - major
     - gd's output pole above about 150 MHz or lead-compensated; the DAC-to-Y
       path is resistive.
     - gm_ac bench: gd's delay at 62.5 MHz 0.181 ns at tt and 0.084 ns at
       ss_cold (0.805 and 0.561 ns before its followers were repaired);
       gd settles to 90% of a DAC step in 1.1 to 1.7 ns (scratch step deck);
       loop_delay bench 0.661 Ts at tt against 0.4 Ts (open, pending)
   * - P4
     - g2 and gb1 (rhigh) biased from an rppd replica fall to 0.86 of their
       peak current at ff_hot.
     - major
     - g2 and gb1 take a fixed if0 sized for their worst code and corner.
     - gm_dc bench: g2 and gb1 within 1.5% over +-0.45 V at every corner
   * - P5
     - The 45 CPU-minute conversion rested on an unmeasured lever.
     - major
     - 32 clocks are timed at every corner before a CI time is stated, and
       the bench's ``minutes`` keeps CI under 100 minutes.
     - make rate at every corner (doc/results/conversion_rate.txt); CI
       wall time in the README
   * - P6
     - With cal_bypass, a hold released when calibration starts would never
       be released.
     - minor
     - hold is released at reset release.
     - logic bench: with cal_bypass, hold falls on the third clock after
       reset release (after the reset synchroniser) and code follows trim_in
   * - P7
     - A 512-clock kick bench would not measure the locked row's whole count
       window.
     - minor
     - The kick bench runs 2048 clocks with the clock stopped and a 2 ns step
       limit.
     - kick bench at every corner in CI
