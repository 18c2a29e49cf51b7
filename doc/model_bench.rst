Model bench
===========

The ``model`` bench runs the behavioural model (``model/durqan_model.sv``) on
parameters taken from block simulations of the transistor cells at the corner
and mismatch sample that signoff gives it. It prints the figures of the
model rows of the specification. You run it at one corner with

::

   make model-bench CORNER=ss_cold

which calls ``signoff sim signoff/durqan.toml model --corner ss_cold``, with
the five mismatch samples of the ``sndr_model`` and ``image_model`` rows.

Block simulations
-----------------

Four decks are simulated, each from the operating point of its own seeding
run, because every analysis from zero takes gmin stepping (about 1340 Newton
iterations in the transconductor deck). The transconductor and trim decks
take the cells' instance lines, parameters and degeneration arrays from
``analog/filter.spice`` and ``analog/gc_core.spice``, wired as in
``benches/gm_ac.sp``. The quantizer deck is wired as ``benches/quantizer.sp``.

===============  ===================================================  ==================================
deck             what it simulates                                    model keys
===============  ===================================================  ==================================
transconductors  g1, gd, g1b, gb1, gm1 and gm2 of each path, g2 of    ``g1``, ``gd``, ``g1b``, ``gb1``,
                 each node and the four gc cells, each as its own     ``gm1``, ``gm2``, ``gc``, ``gdy``,
                 instance with its own mismatch draw, outputs held    ``gd_delay``, ``noise``
                 on vcm, at 4.1 MHz and code 16, the DAC-to-Y paths,
                 gd's lag at 62.5 MHz, and the output noise of g1
                 and gd of both paths (``.noise``)
trim law         one gc cell and one g2 cell at every code from 0     ``trim_rppd_cNN``,
                 to 31, at 4.1 MHz                                    ``trim_rhigh_cNN``, the code
node pairs       the filter in conversion mode at code 16, each       ``c``, ``g2``
                 integrator node pair driven alone with the other
                 three held (the loads of ``benches/node_cap.sp``)
quantizer        both quantizer paths and DACs on one clock           ``loop_delay``,
                 shifter, DAC edges after decisions on +-100 mV,      ``decision_y_NN``,
                 2 mV and 0.5 mV, and the preamplifier's phase at     ``decision_delay_NN``
                 10 MHz as a delay
===============  ===================================================  ==================================

Each node's ``g2`` is the net conductance of its node pair plus the
quadrature part of its gc cell's transadmittance, because a lead of gc damps
the stage. Each
``gc`` is the in-phase part of that cell's transadmittance. The rppd cells
take the trim law of the gc cell, and the rhigh cells that of the g2 cell. The
change of gc's lead with the code (it changes sign between codes 15 and 16)
goes into ``g2``. The input noise is the output noise of g1 and gd of both
paths, referred to the input of g1 and shared equally between the paths.

The model samples Y at the clock edge, so the preamplifier's delay adds to
the quantizer's clock-to-DAC delay (the mean of the three edges) in
``loop_delay``, which the DAC-to-Y path sees. gd sees the DAC later by
``gd_delay``: its own lag at 62.5 MHz beyond its lag at 4.1 MHz, plus the rest
of the delay from the DAC to the turn of the ramp at Y.

The DAC edge also moves a little with the abs(Y) that the comparator decides
on. The quantizer deck therefore runs two more clocks after the three
loop-delay edges, with the two paths on 2 mV and then 0.5 mV of opposite signs
(differential Y), and times each DAC edge from the clock pin as before. Each
edge is taken against the same path's 100 mV edges in the same direction,
because rising and falling edges differ by about 27 ps at tt. The mean over
the edges at each abs(Y) gives a table of extra delay against abs(Y) with zero
at 100 mV (``meas/loopfit.py``, ``decision_law``). The bench writes it to the
parameter files as ``decision_y_NN`` and ``decision_delay_NN`` and prints it
as ``decision_delay_2mv_ps`` and ``decision_delay_0p5mv_ps``. The model moves
each decision's DAC edge, for gd and for the DAC-to-Y path alike, by the
table's value at the abs(Y + offset) that it decided on. The table is
interpolated linearly in ln abs(Y) and is flat outside its points, and a
parameter file without it gives no extra delay. In a mismatch sample a path's
offset can decide a small abs(Y) the other way. Its edge is then read in the
direction in which the DAC moved, or left out where the DAC did not move, and
a sample in which no small abs(Y) edge moved gets no extra delay.

In the local run of the model bench at tt on commit 3669927 (signoff sim of
model, branch decision_delay, blocks on the schematic), the nominal sample
read -3.40 ps at 0.5 mV and -3.87 ps at 2 mV, so the small-abs(Y) edges come
early. Mismatch samples 1, 2 and 4 read -3.6 to -13.3 ps, and in samples 3 and
5 no small-abs(Y) edge moved. At most 13 ps is 0.0017 of a clock, which is too
little to move the model's figures beyond the spread of one record. Against
the same run on commit 24f1c77, before the change, the nominal sample's
sndr_db read 60.74 against 60.95 dB and its image_rejection_db 56.41 against
50.94 dB, and samples 3 and 5, with no extra delay, read the same figures as
before.

Calibration and model runs
--------------------------

Each stage's resonance is the imaginary part of the eigenvalue of its two
nodes in the model, and the centre is the mean of the two stages. The bench
writes the block figures at code 16 with the trim tables to
``calibration.params`` in the run folder, and runs the calibration logic
around the model on that file, as the logic bench does
(``build/logic/Vtb_logic``). The model scales every cell from code 16 by the
tables, and each node keeps its code-16 loss in calibration, because the
change of gc's lead with the code is not a table of the model. The code that
the logic leaves is the calibrated code. Its centre from the block-simulated
resonances against 4.092 MHz is ``fc_error_pct``, and the clocks from reset
release to ``cal_done`` give ``cal_time_us``. The bench then writes the
parameters at the calibrated code to ``model.params``.

The kick bench takes the same block simulations and ``calibration.params`` at
its own corner, runs the model's kicked rotation at every code
(``+mode=sweep``, 2048 clocks a code after the kick), and compares the
rotation at the transistor kick's code with the transistor rotation
(``freq_error_pct``).

The model then runs 1024 + 32768 clocks for each level of a tone on bin 1089
of 32768 (4.1542 MHz), at -40, -30, -20, -12, -6, -3, -2 and -1 dBFS, with
the sample's seed for its input noise. The figures are read over the last
32768 clocks.

==========================  =========================================================
figure                      definition
==========================  =========================================================
``sndr_db``                 largest in-band SNDR over the levels
``dr_db``                   mean of SNDR minus level at -40 and -30 dBFS
``image_rejection_db``      tone against its image bin at -6 dBFS
``fc_untrimmed_error_pct``  centre at code 16 against 4.092 MHz, signed, in percent
``input_noise_nv_rthz``     input noise of g1 and gd together, each path
``code``, ``fc_trim_mhz``   the calibrated code and its centre
``fc_error_pct``            that centre against 4.092 MHz, unsigned, in percent
``cal_time_us``             reset release to ``cal_done``
``cal_error``               the logic's ``cal_error`` at ``cal_done``
``nearest_code``            the code whose centre lies nearest 4.092 MHz
``clock_to_dac_ns``         mean delay from the 1.2 V clock pin to the DAC's midpoint
``preamp_delay_ns``         the preamplifier's delay
``decision_delay_*_ps``     the decision law's extra DAC delay at 2 mV and 0.5 mV
``bench_cpu_s``             CPU time of the bench and its simulations
==========================  =========================================================

Stand-ins
---------

The model does not take these from block simulations yet:

- The rest of gd's loop delay (gm1, the Y node and the turn of the stage),
  held at 3.11 ns at every corner and sample. That is 0.559 Ts, the delay to
  the turn at Y of the ``loop_delay`` bench at tt (schematic, run before
  landing), less the quantizer bench's 1.18 ns clock-to-DAC delay and gd's
  0.181 ns lag at tt.
- The change of gc's lead with the code during calibration (see above).
- The quantizer offset (``offset`` is 0) and the pole at Y (``y_pole`` is 0).
- The lags at 4.1 MHz of g1, gd, g1b, gm1 and gm2, and gb1's lead (``cb1`` is 0).
- The noise of the cells other than g1 and gd.
- The difference between rising and falling DAC edges (about 27 ps at tt in
  the quantizer deck). ``loop_delay`` takes the mean of two falling edges and
  one rising edge.
- The DAC-to-Y path's own lag (about 1.4 ns at 10 MHz in its segmented
  netlist), which settles well inside the clock and so does not change Y at
  the sampling edge.

Results
-------

The README's results tables give the bench's figures from the CI run that
they name. The image misses found in the first local runs (commit 85d737f,
before gm1 and gm2 moved to a quarter and gc_core was drawn) came from gd's
mismatch: in sample 2 at tt, g1/gd was 1.010 on I and 0.964 on Q, and this
4.7% gain difference between the paths puts the image 32.6 dB down, against
32.21 dB read. In the CI run of fcdaf75 each run of the bench took 50 to 58 CPU-s,
about 7 s of it the model and the logic, the rest ngspice on one thread.
