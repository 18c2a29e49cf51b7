Loop delay study
================

The loop delay of Durqan sets how much quantization noise falls into the image
bin at -4.150 MHz and how much SQNR the loop keeps. This page records what the
behavioural model gives for both, and sizes the direct path from the DAC into
the quantizer input (Y) that compensates a long delay. Every figure here is
from the model (``model/durqan_model.sv``) with the architecture's ideal
parameters (``model/ideal.params``) and matched I and Q paths. The loop delay
is modelled as a pure delay of the DAC edge after the sampling edge, with no
pole at Y, split between the DAC-to-Y path and gd as the sizing section
describes. ``make study`` made every figure on this page in 12422 model runs
and rewrites the page when it is run again.

Method
------

Each point runs the model in two ways.

The bench records repeat the transistor modulator bench. The model runs 576
clocks with a 4.150 MHz quadrature tone at -6 dBFS (I = cos, Q = sin from the
first clock), and ``meas.spectrum`` takes a Hann FFT of I + jQ over the last
512 clocks. The tone is read in bin +17 and the image in bin -17. Seeds 1 to
100 differ only in the model's input-referred noise of 150 nV/rtHz per path,
which stands for the thermal noise of g1 and gd. The image-bin noise is given
as the tone-to-image ratio of the mean image power, which sets how often a
record falls below a limit, and as the mean, standard deviation and minimum of
the per-seed ratio in dB.

The long records run 1024 + 32768 clocks with the tone moved to bin 17 of 512
exactly (4.150391 MHz), so that a Hann window over the whole record holds the
tone in three bins. The band is 3.092 to 5.092 MHz, and the noise bins exclude
the tone bin and one bin either side. SQNR is the ratio of the tone to the
mean in-band noise of seeds 1 to 4, with an input noise of 10 nV/rtHz (90 dB
below the tone in the band) that only decorrelates the seeds. Within a row the
per-seed SQNR has a pooled standard deviation of 0.4 dB, so the mean of 4
seeds is uncertain by about 0.2 dB. State peaks are the largest per-path
differential values of V1 and V2 at the sampling edges over every run of a
row, after settling.

The study integrates with 32 RK4 sub-steps per clock. Without input noise at
0.4 Ts, 32 and 64 sub-steps gave the same bits for 4096 of 4096 clocks, with
states within 17.66 uV over those clocks.

Loop delay without compensation
-------------------------------

Delay is in clock periods (Ts = 8 ns). Image columns are in dB below the tone,
fractions are of the 100 bench records, and the SQNR loss is against the
uncompensated loop at 0.1 Ts (57.7 dB).

==========  ==========  =================  ==============  ===  ====  ===========  ===========  =========  =========  ===========  ===========
delay (Ts)  delay (ns)  image, power mean  image, dB mean  sd   min   < 30 dB (%)  < 25 dB (%)  SQNR (dB)  SQNR loss  peak V1 (V)  peak V2 (V)
==========  ==========  =================  ==============  ===  ====  ===========  ===========  =========  =========  ===========  ===========
0.1         0.8         33.9               36.3            5.3  27.7  8            0            57.7       +0.0       0.180        0.130
0.2         1.6         33.9               36.4            5.5  27.3  11           0            58.0       -0.3       0.193        0.126
0.3         2.4         31.1               33.3            5.2  24.0  30           1            57.5       +0.2       0.199        0.140
0.4         3.2         30.0               32.1            5.2  23.9  41           3            55.6       +2.1       0.263        0.172
0.5         4.0         28.9               31.1            5.0  22.6  45           8            53.5       +4.2       0.286        0.220
0.6         4.8         28.8               31.4            5.8  21.7  45           10           53.2       +4.4       0.293        0.245
0.7         5.6         28.2               31.4            7.2  21.0  48           12           52.9       +4.8       0.318        0.270
0.8         6.4         27.9               31.2            6.5  20.8  50           16           51.9       +5.8       0.357        0.299
0.9         7.2         27.5               30.0            5.7  20.2  60           15           51.3       +6.4       0.441        0.311
1.0         8.0         26.7               29.7            6.3  18.7  57           23           51.0       +6.6       0.445        0.338
1.1         8.8         24.7               26.4            4.4  18.1  86           41           49.7       +8.0       0.448        0.393
1.2         9.6         23.7               25.9            5.1  17.2  79           49           49.3       +8.4       0.463        0.450
==========  ==========  =================  ==============  ===  ====  ===========  ===========  =========  =========  ===========  ===========

Sizing the compensation path
----------------------------

The path adds a current of -gdy Vdac to the feedforward currents at Y, so that
Y = Rsum (gm1 V1 + gm2 V2 - gdy Vdac) with Rsum = 10 kohm. Only its ratio to
gm1 (74 uS) matters to the one-bit quantizer. The path lags the sampling edge
by 2.0 ns (the quantizer's clock-to-DAC delay and the preamplifier at tt), and
gd takes the rest of the total delay. The best value moves with the delay, so
the path is sized for the worst image-bin noise over total delays from 0.4 to
1.2 Ts, which holds the transistor loop over the corners. Each cell below is
the tone-to-image ratio of the mean image power in dB over the 100 bench
records. The study keeps the value with the highest worst case among those
whose states stay within 0.45 V.

==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ==============
gdy (uS)    0.4 Ts  0.5 Ts  0.6 Ts  0.7 Ts  0.8 Ts  0.9 Ts  1.0 Ts  1.1 Ts  1.2 Ts  worst  peak state (V)
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ==============
0           30.0    28.9    28.8    28.2    27.9    27.5    26.7    24.7    23.7    23.7   0.463
1           31.5    29.5    29.2    28.2    28.5    26.9    27.4    25.8    24.5    24.5   0.454
2           33.3    31.1    29.4    28.6    28.2    27.3    27.8    27.5    25.8    25.8   0.422
3           33.6    33.6    31.2    29.2    28.8    28.8    28.9    27.2    26.0    26.0   0.409
4           32.6    32.6    32.9    32.2    29.9    28.2    28.1    28.4    26.9    26.9   0.364
5           31.7    32.8    33.8    32.3    32.3    29.1    28.1    28.8    27.8    27.8   0.349
6           31.9    32.3    33.3    33.6    33.4    30.9    28.9    30.3    30.2    28.9   0.331
7           31.6    32.4    32.4    32.3    33.8    34.1    30.8    33.4    32.3    30.8   0.306
8           31.1    31.9    31.3    32.6    32.7    33.7    32.9    34.0    34.0    31.1   0.282
9 (chosen)  31.7    31.5    31.8    31.7    32.5    33.2    34.4    33.0    32.3    31.5   0.281
10          31.5    31.7    31.9    32.1    32.3    32.1    32.4    32.5    30.3    30.3   0.299
11          30.2    30.5    32.7    34.0    31.9    32.8    32.5    31.9    30.6    30.2   0.321
12          30.8    30.6    30.8    31.9    32.8    33.0    32.3    30.4    29.1    29.1   0.342
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ==============

Loop delay with a 9 uS path
---------------------------

==========  ==========  =================  ==============  ===  ====  ===========  ===========  =========  =========  ===========  ===========
delay (Ts)  delay (ns)  image, power mean  image, dB mean  sd   min   < 30 dB (%)  < 25 dB (%)  SQNR (dB)  SQNR loss  peak V1 (V)  peak V2 (V)
==========  ==========  =================  ==============  ===  ====  ===========  ===========  =========  =========  ===========  ===========
0.1         0.8         30.6               33.5            5.7  23.1  33           7            53.8       +3.8       0.226        0.322
0.2         1.6         29.7               32.5            5.4  22.0  36           8            53.5       +4.2       0.194        0.311
0.3         2.4         30.1               32.7            5.6  22.7  37           6            54.0       +3.7       0.202        0.300
0.4         3.2         31.7               34.6            5.7  24.1  21           2            54.3       +3.4       0.214        0.281
0.5         4.0         31.5               34.2            5.6  23.4  24           2            54.5       +3.1       0.164        0.262
0.6         4.8         31.8               33.8            5.2  26.2  21           0            56.2       +1.5       0.173        0.252
0.7         5.6         31.7               33.8            4.9  26.3  27           0            57.2       +0.5       0.183        0.238
0.8         6.4         32.5               34.4            4.5  24.8  14           1            57.0       +0.7       0.189        0.221
0.9         7.2         33.2               35.9            6.3  26.0  16           0            57.9       -0.3       0.205        0.209
1.0         8.0         34.4               36.6            5.3  28.2  7            0            58.2       -0.5       0.222        0.194
1.1         8.8         33.0               35.3            5.1  27.8  16           0            58.2       -0.5       0.213        0.195
1.2         9.6         32.3               34.4            5.2  25.7  20           0            57.0       +0.7       0.233        0.216
==========  ==========  =================  ==============  ===  ====  ===========  ===========  =========  =========  ===========  ===========

Input level
-----------

These long records run at 0.8 Ts with the 9 uS path and 150 nV/rtHz of input
noise, so the figure is SNDR.

============  =========  ===========  ===========
level (dBFS)  SNDR (dB)  peak V1 (V)  peak V2 (V)
============  =========  ===========  ===========
-20           41.2       0.151        0.100
-12           50.5       0.163        0.149
-6            56.9       0.169        0.220
-3            59.7       0.190        0.295
-2            59.6       0.215        0.330
-1            59.3       0.234        0.390
============  =========  ===========  ===========

Conclusion
----------

Without compensation the largest delay that keeps the image-bin noise at 33 dB
or more below the tone and loses less than 1 dB of SQNR against 0.1 Ts is 0.2
Ts (1.6 ns). At the 0.4 Ts budget the image-bin noise averages only 30.0 dB
and the SQNR loss is 2.1 dB, so the budget alone does not meet the criteria
and the DAC-to-Y compensation path is needed.

A path of 9 uS keeps the image-bin noise at 31.5 dB or more below the tone
over the whole range from 0.4 to 1.2 Ts. At 0.4 Ts it reaches 31.7 dB of
image-bin noise and 54.3 dB of SQNR, and no delay in the sweep meets both
criteria. The peak SNDR in the level sweep is 59.7 dB at -3 dBFS.

Over every run of this study the states peak at 0.463 V (V1) and 0.450 V (V2),
against the limit of 0.45 V differential over which the gc transconductors
hold their linearity.

The model has ideal transconductors, so these figures bound what the
transistor loop can reach. The transistor delay is read at the turn of the
ramp at the preamplifier output (``loop_delay`` bench), and gd's share of it
is partly a slewing ramp rather than a pure delay. When block simulations give
the delays and poles at each corner, you can set them in the parameter file
(``loop_delay``, ``gd_delay``, ``y_pole`` and ``gdy``) and run the study
again.
