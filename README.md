# Durqan

Durqan is a continuous-time quadrature bandpass sigma-delta modulator for the
low-IF GPS L1 path of a navigation radio on IHP SG13G2. It converts a 2 MHz
band centred at +4.092 MHz, sampled at 125 MHz, into one bit per path (I and
Q). The loop filter is a second-order complex Gm-C filter in CIFF form whose
transconductors are all the same resistor-degenerated OTA with a local loop,
so that each one's gm is 2/R. One shared 5-bit code trims every degeneration
resistor over about +-30%, and an on-chip kick-and-count calibration sets that
code after reset: the stage-1 resonator is held in oscillation, kicked by the
I DAC, and its rotation rate is timed against the clock.

```
            +---------------------- filter -----------------------+
 inI/inQ -->| g1 -->(x1)-- g1b -->(x2)      gm1 x1 + gm2 x2 --> Y |--> quantizer --> qi/qq
            |  ^     |  <-gc-> Q path  |  <-gc-> Q path          |      |  (preamp, comparator,
            |  |    g2, sustain       g2, dummies                |      |   latch on a delayed clock)
            |  +-- gd <-------------------------------------------+<--- dac (loop, zero, kick)
            +------------------------------------------------------+
```

## Pins

Every circuit figure in this README was simulated at the levels below, which
are the ones the benches apply. Drive the references from sources of about 10
ohm. They set the full scale, because the DAC switches each side between vrefp
and vrefn, so 1.8 V peak-to-peak differential at a path's input is 0 dBFS.
ibias sets every mirror of the bias block.

| pin | level | as driven in the whole-circuit benches |
|---|---|---|
| vdd | 3.0 to 3.6 V (3.3 V at tt, 3.0 V at ss_hot and ss_cold, 3.6 V at ff_hot) | ideal source |
| vddd | 1.08 to 1.32 V (1.2, 1.08 and 1.32 V at the same corners) | ideal source |
| vss | 0 V | |
| vcm | 1.65 V | 10 ohm |
| vrefp | 2.1 V (vcm + 0.45 V) | 10 ohm |
| vrefn | 1.2 V (vcm - 0.45 V) | 10 ohm |
| ibias | 10 uA into the pin | ideal current source from vdd |
| inip, inin, inqp, inqn | centred on vcm | 1 kohm a pin |
| clk | 125 MHz, vddd levels | 50 ohm, 100 ps edges |
| hold | vddd levels, high holds the latches at 0 and the integrator nodes at vcm | 100 ohm |
| cal | vddd levels, high for calibration | 100 ohm |
| kick | vddd levels, high kicks the I DAC in calibration | 100 ohm |
| code[4:0] | vddd levels, the shared trim code (16 untrimmed) | 100 ohm |
| qi, qq | vddd levels | one kit flip-flop (sg13g2_dfrbp_1) each in the conversion, open in the kick bench |

The analog core runs from vdd on sg13_hv MOS and the logic from vddd. Every
block is a hand-written SPICE subcircuit in `analog/`, one block a file. The
levels above the leaves are `filter`, `quantizer` and the transistor top
`durqan_analog`.

## Results

Every figure below is from a simulation of the schematic (no block is drawn
yet) or from the behavioural model, as the table says. The run that made each
figure is named: a bench is repeated by `make BENCH CORNER=tt` (which runs
`signoff sim signoff/durqan.toml BENCH --corner tt`), and a study by its own
make target. Noise has not been estimated yet.

The second circuit repairs the first one's common mode, bias and quantizer
chain, and starts up at every corner. gd no longer slews after a DAC step, and
the DAC-to-Y path is sized in the model for the whole range of loop delay, so
the total loop delay fell from 1.06 to 0.66 Ts at tt. The model puts the
image-bin noise of one record about 32 dB below the tone on average at that
delay. In the CI runs of 38165a4 and 5554d67 the records meet image rejection
at every corner (30.07 dB at tt), but the whole circuit draws 7.154 mW at tt,
over the 7 mW row. The kick test, the technique that sets Durqan apart, works
on transistors at tt, ss_cold and ff_hot; at ss_hot the kicked oscillation
runs away to about 1 V and rotates 20% slow, so a calibration there would miss
the 2% centre-frequency row.

### Whole circuit

| figure | tt | ss_hot | ss_cold | ff_hot | limit | source and run |
|---|---|---|---|---|---|---|
| image rejection, -6 dBFS tone at 4.150 MHz, one 512-clock record | 30.07 dB | 33.15 dB | 47.21 dB | 27.79 dB | 30 dB at tt, 25 dB at every corner | schematic, `modulator`, CI run of 38165a4 |
| SNDR of the same record (reported) | 51.9 dB | 53.4 dB | 52.8 dB | 43.3 dB |  | schematic, `modulator`, CI run of 38165a4 |
| tone level read in the record | -6.04 dBFS | -6.08 dBFS | -6.11 dBFS | -6.08 dBFS | -6 dBFS applied | schematic, `modulator`, CI run of 38165a4 |
| total power in conversion, every supply and reference | 7.154 mW | 7.188 mW | 7.327 mW | 7.007 mW | 7 mW at tt | schematic, `modulator`, CI run of 38165a4 |
| largest state, stage 1 and stage 2, over the record | 0.217, 0.229 V | 0.197, 0.181 V | 0.177, 0.199 V | 0.232, 0.260 V | 0.45 V linear range | schematic, `modulator`, CI run of 38165a4 |
| trim code found, and the centre there | 16 (4.0657 MHz) | 6 (4.0711 MHz) | 7 (4.1148 MHz) | 27 (4.0704 MHz) | 4.092 MHz | schematic, `modulator` trim search, runs before landing |
| untrimmed centre (code 16) | 4.0657 MHz | 3.2994 MHz | 3.4141 MHz | 4.9349 MHz | reported | schematic, `modulator` trim search, runs before landing |
| conversion CPU time, 576 clocks | 4807 s | 4710 s | 4864 s | 4816 s | 45 CPU-minutes | schematic, `modulator`, CI run of 38165a4 |
| kicked rotation at the trim code, whole 2048-clock window | 4.0500 MHz | 3.2540 MHz | 4.0882 MHz | 4.0551 MHz | | schematic, `kick`, runs before landing (ss_cold on the filter before its last bias trims) |
| kicked rotation against the centre at the trim code | -0.39% | -20.07% | -0.67% | -0.38% | 2% (against the model, pending) | schematic, `kick`, runs before landing |
| kicked amplitude, start and end of the window | 0.266, 0.266 V | 0.913, 0.972 V | 0.350, 0.367 V | 0.262, 0.263 V | about 0.2 V | schematic, `kick`, runs before landing |
| start-up settling after the supply ramp | 1.738 us | 2.182 us | 1.727 us | 1.780 us | 10 us | schematic, `startup`, runs before landing |
| total loop delay, sampling edge to the ramp's turn at the preamplifier | 0.661 Ts | not printed (preamplifier saturated; 0.672 Ts at Y) | not rerun | not rerun | 0.4 Ts | schematic, `loop_delay`, runs before landing |
| CPU time of the other long benches | kick transient 341 CPU-s; loop_delay 902 CPU-s and startup ramp 125 CPU-s (CI run of 4cf12a0) | kick 731, startup ramp 115 CPU-s | kick 410 CPU-s; loop_delay over its 30 minutes (CI run of 4cf12a0) | kick 430 CPU-s | | schematic, `kick`, `loop_delay` and `startup`, runs before landing unless named |

The power at tt, in the CI run of 4cf12a0, split into the filter 5.89 mW, the
quantizers 0.549 mW, the input level shifters 0.219 mW, the bias 0.143 mW and
the DACs' drivers 0.042 mW from vdd, with 0.039 mW from vrefp and 0.004 mW
from vddd (the modulator bench's ammeters). Since then the filter draws 2.7 uA
less at rest (`filter_op`), the quantizer chains 5.8 uA more, and the
DAC-to-Y path no longer burns a divider between the references. The logic is
not landed yet, so its power is not in the total.

| figure | value | limit | source and run |
|---|---|---|---|
| conversion CPU time, 32 clocks at code 16, reltol 1e-4, trap, chgtol 1e-13 | 6.04, 4.99, 6.84 and 6.94 CPU-s a clock at tt, ss_hot, ss_cold and ff_hot (58.3, 48.2, 66.1 and 67.0 CPU-minutes for 576 clocks), about 95 time points a clock, on a machine loaded by a CI run | 45 CPU-minutes for 576 clocks | schematic, `make rate` (doc/results/conversion_rate.txt) |
| integrator states against a reltol 1e-5 run, 32 clocks | 3.46 mV with trap, chgtol 1e-13 and abstol 1 nA at reltol 1e-4; 178 mV with gear at the default chgtol, where one decision at clock 30 differs | 10 mV | schematic of the circuit before its latest filter and quantizer changes, `make accuracy` (doc/results/accuracy.txt) |

### Loop filter

| figure | tt | ss_hot | ss_cold | ff_hot | limit | source and run |
|---|---|---|---|---|---|---|
| gc incremental gm error over +-0.45 V, codes 0, 16, 31 | 0.57% | 0.55% | 0.31% | 1.09% | 2% | schematic of gc_core, `gc_lin`, runs before landing |
| gc local-loop phase margin | 66.3 deg | 66.5 deg | 66.6 deg | 65.5 deg | 55 deg at ss_hot | schematic of gc_core, `gc_loop`, runs before landing |
| least local-loop phase margin, every variant at codes 0 and 31 | 64.1 deg | 65.1 deg | 62.6 deg | 65.2 deg | 45 deg | schematic, `loops`, runs before landing |
| least CM-loop phase margin | 77.5 deg | 82.3 deg | 81.3 deg | 73.5 deg | 45 deg | schematic, `loops`; tt and ss_cold from the run before gd's repair |
| worst gm error: gd over +-0.9 V at codes 0, 4, 16, 31 | 0.78% | 1.94% | 1.67% | 0.57% | 2% | schematic, `gm_dc`, runs before landing |
| worst gm error: gm1 and gm2 over +-0.45 V | 0.62% | 0.57% | 0.39% | 1.13% | 2% | schematic, `gm_dc`; tt from the run before landing, the other corners from the run before gd's repair |
| least if0 over the peak resistor current | 1.278 | 1.331 | 1.370 | 1.204 | 1.2 | schematic, `gm_dc`; ss_hot and ss_cold from the run before gd's repair |
| gc lag at 4.1 MHz (negative is lead) | -0.30 deg | -0.11 deg | -1.01 deg | 0.48 deg | 1.5 deg | schematic, `gm_ac` |
| net stage damping, stage 1 and 2 | 4.49, 4.35 uS | 3.88, 3.76 uS | 4.00, 3.84 uS | 5.60, 5.48 uS | 1 uS | schematic, `gm_ac` |
| gd lag at 62.5 MHz beyond its lag at 4.1 MHz, as a time | 0.181 ns | | 0.084 ns | | | schematic, `gm_ac`, runs before landing (0.805 and 0.561 ns before gd's repair) |
| gd settling to 90% after a full-scale DAC step | 1.4 ns | 1.7 ns | 1.1 ns | | | schematic, scratch step deck of gd alone (about 9 ns before its repair) |

| figure | value at tt | limit | source and run |
|---|---|---|---|
| filter and bias supply current, hold asserted, code 16 | 1.832 mA (1.892 mA at ff_hot) | 1.64 mA (plan) | schematic, `filter_op`, runs before landing |
| worst CM error of the free filter, DAC at full scale, clock stopped | 98.8 mV (162.6 mV at ss_cold) | 50 mV | schematic, `filter_op`, runs before landing |
| stage-1 node capacitance, conversion against calibration | 1.41 fF apart (1.35 to 1.43 fF at every corner) | 4 fF | schematic, `node_cap`, runs before landing |
| node capacitance, stage 2 against stage 1 | 0.039 fF (up to 1.55 fF at ss_hot) | 4 fF | schematic, `node_cap`, runs before landing |
| trim switch resistance, rppd and rhigh arrays | 1.84% and 1.53% of an LSB | 3% | schematic, `trim_law` |
| trim steps, both array types | 1.51 to 2.77%, monotonic | 1 to 3% | schematic, `trim_law` |
| one-sigma gm mismatch, 30 samples: g1, gc, gm1 | 0.857%, 0.844%, 0.701% | 0.5%, 0.5%, 1% | schematic, `gm_match`, run before landing |

### Quantizer chain

| figure | tt | ss_hot | ss_cold | ff_hot | limit | source and run |
|---|---|---|---|---|---|---|
| DAC select overlap | 0 ps | 0 ps | 0 ps | 0 ps | 0 | schematic, `quantizer` |
| clock pin to DAC midpoint | 1.185 ns | 1.778 ns | 1.374 ns | 1.074 ns | 1.5 ns | schematic, `quantizer`, runs before landing |
| DAC edge shift between abs(Y) of 100 mV and 0.5 mV | 4.35 ps | 1.51 ps | 4.61 ps | 8.05 ps | 20 ps | schematic, `quantizer`, runs before landing |
| DAC 10 to 90% | 177.3 ps | 287.8 ps | 217.4 ps | 169.6 ps | 300 ps | schematic, `quantizer`, runs before landing |
| preamplifier gain | 6.44 | 6.18 | 7.61 | 5.43 | 4 | schematic, `quantizer` |
| quantizer chains' vdd current at 125 MHz, both paths | 305.4 uA | 272.4 uA | 264.8 uA | 354.2 uA | 235 uA (plan) | schematic, `quantizer`, runs before landing |
| lsup rising edge | 197.8 ps | 349.6 ps | 277.9 ps | 157.6 ps | 500 ps | schematic, `ls_shifters` |
| comparator offset at Y, mean plus 3 sigma of 30 samples | 9.23 mV | 8.07 mV | 7.42 mV | 12.64 mV | 10 mV | schematic, `quantizer_offset` with signoff's 30 samples at tt and ff_hot (runs before landing); ss_hot and ss_cold from a scratch runner with seeds 1 to 30 on the earlier latch |

The `loop_delay` bench drives the filter from a forced square-wave DAC and
times the turn of the ramp after each DAC edge. From the sampling edge to the
turn at the preamplifier output it reads 0.661 Ts at tt (run before landing),
against the 0.4 Ts budget, down from 1.063 Ts once gd's followers stopped
slewing after each DAC step. At ss_hot Y drifts far enough open loop to
saturate the preamplifier, so only the Y figure (0.672 Ts) is printed, and
ss_cold and ff_hot have not been rerun. The DAC-to-Y path is sized in the
model for the worst image over 0.4 to 1.2 Ts of total delay, which covers the
corners, and is built at 8.5 uS beside gm1 and gm2 at 0.94 of their values.

### Behavioural model

| figure | value | source and run |
|---|---|---|
| SQNR at -6 dBFS, ideal loop, 0.1 and 0.4 Ts of delay | 57.7 and 55.6 dB | model, `make study` |
| image-bin noise below a -6 dBFS tone, 512-clock record, 0.4 Ts | 30.0 dB mean (41% of records under 30 dB) | model, `make study` |
| the same with the 9 uS DAC-to-Y path, worst over 0.4 to 1.2 Ts of total delay | 31.5 dB mean (32.5 dB at 0.8 Ts, 14% of records under 30 dB) | model, `make study` |

## Using it

Two commands cover normal use. The first runs the whole modulator on
transistors at the typical corner (trim search from block simulations, then
576 clocks of a 4.150 MHz tone at -6 dBFS) and plots its spectrum into
`doc/img/spectrum_tt.png`. The second runs the project's tests.

```
make conversion
make test
```

`make test` builds the behavioural model with Verilator and runs the tests of
the measurement code (`meas/`) and the model. `make BENCH` runs one bench of
the sign-off at one corner (`make loop-delay CORNER=ss_cold`). `make study`
reruns the loop study of `doc/study.rst`; `make accuracy`, `make rate` and
`make kick-ends` rerun the studies recorded in `doc/results/`. You must set
`PDK_ROOT` to the folder that holds `ihp-sg13g2`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI PSP and r3_cmc) | every circuit simulation |
| `signoff` | the project's sign-off (`signoff run signoff/durqan.toml`) |
| Verilator 5, Icarus Verilog | the behavioural model and, later, the logic |
| Python 3 with numpy, pytest and matplotlib | measurements, tests and plots |

`signoff run signoff/durqan.toml` judges every row of the specification at
every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, each row with its reason. CI (`.ci/run`) installs what it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the pending list. Its full run on this project's own
machine, in a fresh clone of commit 4cf12a0 with an empty HOME on 8 cores,
took 4263 s of wall time and ended `SIGNOFF FAIL` for one reason only: the
power row was met at tt while it still stood on the pending list, and signoff
refuses a pending row under which nothing fails. That row was then removed.
The CI run of 38165a4 (fresh clone, empty HOME, 8 cores) took 5141 s of wall
time, with conversions of 4710 to 4864 CPU-s, and ended `SIGNOFF FAIL` on the
power row alone (7.154 mW at tt), which now stands on the pending list. The CI
run of 5554d67 (fresh clone, empty HOME, 8 cores) took 5417 s, with
conversions of 4803 to 5084 CPU-s, read the same image rejection at every
corner and 7.154 mW at tt, and ended `SIGNOFF OPEN`, so CI passed. On a 2-core
machine the same run would need far more than the 120 minutes CI allows, so
the conversion must get faster before CI can run there.

## Documents

- `doc/study.rst`: the behavioural loop study (loop delay, image-bin noise,
  SQNR, compensation path).
- `doc/design_review.rst`: the cases found in the plan and how each is
  covered.
- `doc/design_notes.rst`: design failures met so far, each with its cause and
  fix.
- `doc/results/`: the recorded studies of the conversion (solver accuracy and
  CPU time a clock at every corner), each written by its make target.
