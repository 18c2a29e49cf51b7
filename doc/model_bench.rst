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
quantizer        both quantizer paths and DACs on one clock           ``loop_delay``
                 shifter, three DAC edges after decisions on
                 +-100 mV, and the preamplifier's phase at 10 MHz
                 as a delay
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

Trim code and model runs
------------------------

Each stage's resonance is the imaginary part of the eigenvalue of its two
nodes in the model, and the centre is the mean of the two stages. The bench
takes the code whose centre lies nearest 4.092 MHz. This stands in for the
calibration, which the model does not run yet. It writes the parameters at
that code to ``model.params`` in the run folder, and the trim tables to
``trim.params`` beside it, because the model refuses keys that it does not
know. When the model reads the trim keys, both go into one file, with the
values at code 16.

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
``code``, ``fc_trim_mhz``   the code taken and its centre
``clock_to_dac_ns``         mean delay from the 1.2 V clock pin to the DAC's midpoint
``preamp_delay_ns``         the preamplifier's delay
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
- The calibration. The code comes from the block-simulated resonances, as
  above, not from the kick-and-count logic.
- The quantizer offset (``offset`` is 0) and the pole at Y (``y_pole`` is 0).
- The lags at 4.1 MHz of g1, gd, g1b, gm1 and gm2, and gb1's lead (``cb1`` is 0).
- The noise of the cells other than g1 and gd.

Results
-------

These figures are from ``signoff sim signoff/durqan.toml model --corner
CORNER`` at each corner in turn, on the schematic, with the nominal run and
five mismatch samples. The first figure of each cell is the nominal run, and
the range in parentheses is that of the five samples.

=======  ====  =============  ======================  ======================  ======================
corner   code  fc at code 16  peak SNDR (dB)          image at -6 dBFS (dB)   DR (dB)
=======  ====  =============  ======================  ======================  ======================
tt       16    -0.65%         58.84 (57.70 to 61.04)  43.72 (32.21 to 46.84)  55.01 (54.38 to 57.87)
ss_hot   6     -19.17%        63.27 (60.68 to 63.15)  55.21 (31.36 to 47.07)  64.47 (62.05 to 65.94)
ss_cold  7     -16.39%        62.02 (60.17 to 62.49)  44.69 (30.39 to 45.58)  62.68 (59.23 to 62.68)
ff_hot   27    +20.27%        57.22 (55.64 to 57.72)  51.76 (35.49 to 48.90)  53.53 (52.07 to 54.00)
=======  ====  =============  ======================  ======================  ======================

The peak SNDR meets 46 dB in every run. The image misses 35 dB in sample 2 at
tt, ss_hot and ss_cold and in sample 1 at tt. In sample 2 at tt g1/gd is 1.010
on I and 0.964 on Q, and this 4.7% gain difference between the paths puts the
image 32.6 dB down. The input noise of g1 and gd is 150.1, 171.1, 147.2 and
147.6 nV/rtHz at tt, ss_hot, ss_cold and ff_hot, against the 150 nV/rtHz of
the plan.

The codes agree with the modulator bench's trim search on the whole filter
(codes 16, 6, 7 and 27, CI run of 86fb9b5), and the centres at code 16 lie
within 0.3% of its 4.066, 3.299, 3.414 and 4.935 MHz.

The bench's CPU time (``bench_cpu_s``) was 41.7, 44.4, 46.0 and 43.2 s in the
nominal runs at tt, ss_hot, ss_cold and ff_hot, and at most 47.6, 50.5, 54.8
and 46.9 s in the samples, which signoff runs side by side. About 6.5 s of
each is the model, the rest is ngspice (one thread).
