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

## Calibration logic

The calibration logic (`logic/durqan_logic.sv`) runs on the 125 MHz clock of
the modulator and sets the shared trim code after every reset. It holds the
filter at rest while `rst_n` is low, then puts the modulator in calibration
mode, kicks the stage-1 resonator with the I DAC and times its rotation at a
series of trial codes. It finally leaves calibration with the code whose
rotation is nearest 4.092 MHz and passes the quantizer bits through to
`dout_i` and `dout_q`.

| port | direction | function |
|---|---|---|
| `clk` | in | 125 MHz clock, the quantizer's |
| `rst_n` | in | asynchronous reset, active low; its release is synchronised in two stages |
| `cal_bypass` | in | high at reset release: skip calibration, `code` follows `trim_in` |
| `trim_in[4:0]` | in | trim code used with `cal_bypass` |
| `qi`, `qq` | in | quantizer bits from the level shifters |
| `dout_i`, `dout_q` | out | quantizer bits, registered |
| `hold` | out | filter states reset to vcm; high in reset, low from the third clock after release |
| `cal` | out | calibration mode: DAC, g1, gb1 and g1b's output off, sustaining cells on |
| `kick` | out | I DAC at plus full scale into stage 1, with `cal` |
| `cal_done` | out | calibration over, conversion running |
| `cal_error` | out | no valid rotation, or the target lies beyond code 0 or 31 |
| `code[4:0]` | out | trim code of every degeneration array, 16 in reset |

Every output is a register. The sequence runs from the clock edge that
releases `hold`:

| step | clocks | outputs |
|---|---|---|
| settle in calibration mode | 1266 | `cal` |
| kick, then wait | 2 + 64 | `cal`, `kick` for 2 clocks |
| six windows, 32 settling clocks before each | 6 x (32 + 2048) | `cal`, trial `code` |
| flush with the sustaining cells off | 512 | final `code` |
| total, to `cal_done` | 14324 (114.6 us) | |

In each window the logic tracks the quadrant of (sign I, sign Q), counts
quadrant steps (+1 counter-clockwise, -1 back) and times the first and the
last rising I crossing, so that the rotation rate is whole rotations over the
clocks they span. A crossing counts only when the net count reaches a new high,
which rejects comparator chatter. The comparison with the target (30.547 clocks
a rotation, `TARGET_CLOCKS` = 7820 in 1/256 clock) uses running sums that add a
constant at each clock or crossing, so the logic holds no multiplier or
divider.

The search is a successive approximation, MSB first from code 16. It keeps a
trial bit when the rotation is at or above the target, because a higher code
adds resistance and slows the rotation. The final code and its upper neighbour
are then compared, and the nearer one is kept. When the last window did not
time that pair, a sixth window times the neighbour, or code 0 when no bit was
kept. A window whose net quadrant count is below 67 (no oscillation or the
wrong sense) ends the calibration with code 16 and `cal_error`. When the
rotation at code 0 is below the target, or at code 31 above it, the logic keeps
that end code and asserts `cal_error`. A reset during calibration starts it
again.

| register | bits | content |
|---|---|---|
| `state`, `pass`, `count` | 3, 2, 11 | step of the sequence, search or sixth-window kind, clocks left in the step |
| `kept`, `trial_bit` | 5, 5 | bits kept so far, bit on trial |
| `quadrant`, `net`, `high_mark` | 2, 13, 13 | last quadrant, net quadrant count, its highest value |
| `span`, `span_t` | 11, 25 | clocks between the first and last crossing, and that times the target |
| `rate` | 26 | rotations x target - span x 256, at or above the target when not negative |
| `pair` | 38 | against the reference window, positive when the slower code of the pair is nearer |
| `reference_slope`, `reference_span_t` | 27, 25 | the last kept code's window, for `pair` |

The behavioural model (`model/durqan_model.sv`) has the same `code`, `hold`,
`cal` and `kick` inputs as the transistor circuit. In calibration it opens the
DAC feedback (gd and the DAC-to-Y path see zero), mutes g1 and gb1, ties g1b's
output off and adds a sustaining cell on each stage-1 node pair. The cell's
conductance falls from `sustain_g` to zero over the top 5% of `sustain_amp`,
measured on the stage-1 radius, so the amplitude is regulated rather than
clamped by a cubic. `kick` with `cal` puts the I DAC at plus full scale into
stage 1. The trim code scales every transconductor against the parameter
file's values, which hold at code 16.

| key | default | meaning |
|---|---|---|
| `trim_rppd_c00` to `trim_rppd_c31` | 1.0104 / (0.70 + 0.0194 k) | gm scale of g1, gd, g1b, gc, gm1, gm2 and gdy at code k |
| `trim_rhigh_c00` to `trim_rhigh_c31` | the same law | gm scale of g2 and gb1 at code k |
| `sustain_g` | 12 uS | small-signal negative conductance of each sustaining cell |
| `sustain_amp` | 0.2 V | differential stage-1 amplitude that the cells regulate to |

The logic bench (`make logic`) runs the logic around the behavioural model,
with ideal parameters, in Verilator. The model times each case's own rotation at every code first, so
the bench knows the code nearest 4.092 MHz, then calibrates. The cases scale gc
to move the rotation, switch the sustaining cells off, reverse gc, reset the
logic 5000 clocks into a calibration and bypass it. `make logic-reset` runs
the reset test in Icarus, and `make flow` places and routes the logic with the
stock OpenROAD flow (20% utilisation) and times it at the slow and fast
corners with a 5% derate.

| figure | value | limit | source and run |
|---|---|---|---|
| failed checks of the logic bench | 0 of 67 | 0 | model and RTL, local run of 687a77c |
| calibrated code, gc at 0.8, 1.0 and 1.2 | 5, 16 and 26, each the nearest (4.116, 4.059 and 4.086 MHz) | within one code | model and RTL, local run of 7daca35 |
| hold release to cal_done | 14324 clocks (114.6 us) | 120 us | model and RTL, local run of 7daca35 |
| sustained stage-1 amplitude over the codes | 0.196 to 0.198 V | about 0.2 V | model, local run of 7daca35 |
| stage-1 radius after the kick, code 16 | 0.259 to 0.262 V over the gc cases | about 0.26 V | model, local run of 687a77c |
| unknown outputs after reset | 0 | 0 | RTL in Icarus, local run of 7daca35 |
| routing and antenna violations | 0 | 0 | stock flow, local run of 7daca35 |
| worst setup slack, slow and fast corners | 0.879 ns | 0 or more | stock flow with RCX parasitics, local run of 7daca35 |
| worst hold slack, slow and fast corners | 0.087 ns | 0 or more | stock flow with RCX parasitics, local run of 7daca35 |
| CPU time of the three benches | 39, 1.2 and 357 CPU-s (the first with its Verilator build) | | local run of 7daca35, beside other simulations |

## Results

Every figure below comes from the schematic, from the schematic with the
extracted gc_core, or from the behavioural model, as each table says. The run
that made each figure is named: a bench is repeated by `make BENCH CORNER=tt`
(which runs `signoff sim signoff/durqan.toml BENCH --corner tt`), and a study
by its own make target. The input noise is a .noise estimate.

The third circuit runs gm1, gm2 and the DAC-to-Y path at a quarter of the
specification's values into an Rsum twice as large, so the ratios that set
Y's sign are unchanged, and the whole circuit draws 6.549 mW at tt (modulator
bench, CI run of 5ebafcf). Every bench that includes gc_core simulates its
extracted layout, whose wiring adds about 3.3% to each integrator node pair,
so the trim codes sit about two below the plan's. The DAC-to-Y path is an
rppd trim array on the shared code, so it holds 0.081 gm1 at every code. The
model bench feeds the behavioural model from block simulations at each corner
and sample, and the calibration logic trims it: the calibrated centre lies
within 1.05% of 4.092 MHz at every corner, in 114.6 us at most (CI run of
5ebafcf).

The tt record reads its image 28.97 dB below the tone, under the 30 dB row,
and the other corners read 31.93 to 37.12 dB, so the 25 dB row is met at
every corner (CI run of 5ebafcf). Each record is one draw of the image-bin
noise. On the model bench's parameters the behavioural model puts its mean
at 33.48 dB at tt, with 10.5% of records under 30 dB and none of 400 under 25
dB (`make image-odds`, `doc/results/image_odds.txt`), and the datasheet
states the pass odds of both rows. The record is not drawn again. The kick
test, the technique that sets Durqan apart, agrees with the model within
0.29% at every corner (kick bench, CI run of 5ebafcf), since the DAC's
zero-mode switches were widened so that gd no longer feeds the calibration
ring back into stage 1. The kicked amplitude still sits at 0.25 to 0.38 V,
above the plan's 0.18 to 0.22 V, because the filter still holds the soft
clamp. The regulated sustaining cell (`analog/sustain_reg.spice`) is built
and meets its rows on its own resonant node pair: it holds 0.198 to 0.207 V
for 1 to 6.7 uS of loss at every corner (`sustain` bench, schematic, CI run
of 0705227), but only without mismatch: over signoff's 30 mismatch samples
at tt it settles anywhere from 0.071 to 0.323 V (`sustain` bench, schematic,
local run on the circuit of 0705227, `own:sustain_mismatch`). Moving
it into the filter is not built yet (`sustain_regulation` in
`signoff/pending`).

The power at tt over 32 clocks of the conversion at code 16 splits into the
filter 5.144 mW, the quantizers 0.676 mW, the input level shifters 0.214 mW,
the bias 0.143 mW and the DACs' drivers 0.088 mW, of 6.298 mW from vdd in
all, with 0.024 mW net from vrefp and vrefn, 0.003 mW from the clock and 0.005
mW from vddd, 6.392 mW in total (`make power-split`,
`doc/results/power_split_tt.txt`). The logic's power is not in the total.

The `loop_delay` bench drives the filter from a forced square-wave DAC and
times the turn of the ramp after each DAC edge. From the sampling edge to the
turn at the preamplifier output it reads 0.695, 0.680 and 0.804 Ts at tt,
ss_cold and ff_hot (CI run of 5ebafcf, with the extracted gc_core), against
the 0.4 Ts budget and inside the plan's 0.6 to 0.85 Ts window for the
DAC-to-Y path. At ss_hot Y drifts far enough open loop to saturate the
preamplifier, so only the Y figure (0.664 Ts) is printed, and the rows' values
are left out of that run's values.csv, so these figures come from the bench's
logs. The trimmed DAC-to-Y path added about 0.05 Ts at Y against the CI run
of fcdaf75 (0.595 against 0.549 Ts at tt), which the model's rest of gd's
delay, held at its older tt value, does not take yet.

<!-- Generated by scripts/readme_tables.py from the spec/values.csv of the CI run of 0705227. Do not edit by hand, run make readme instead. -->

The tables below hold the figures of the CI run of 0705227, as signoff wrote them
to its `spec/values.csv`. A blank cell is a corner at which that run printed
no figure. A limit marked stretch gates nothing, and the netlist column says
whether a figure is from the schematic or the extracted layout. Every row that
these tables leave out is in the run's `spec/table.md`.

### Whole circuit

| figure | tt | ss_hot | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|---|
| image rejection of a -6 dBFS tone at 4.150 MHz, one 512-clock record, calibrated code | 28.97 dB |  |  |  | min 30 dB at tt | schematic |
| the same at every corner | 28.97 dB | 31.93 dB | 34.46 dB | 37.12 dB | min 25 dB | schematic |
| SNDR of the same record | 57.50 dB | 43.89 dB | 53.14 dB | 41.12 dB | reported | schematic |
| tone level read in the record | -6.132 dBFS | -6.131 dBFS | -6.131 dBFS | -5.974 dBFS | reported | schematic |
| total power in conversion, every supply and reference | 6.549 mW |  |  |  | max 7 mW at tt | schematic |
| largest stage-1 state over the record | 0.2094 V | 0.2658 V | 0.2201 V | 0.2372 V | reported | schematic |
| largest stage-2 state over the record | 0.1822 V | 0.2256 V | 0.1701 V | 0.1849 V | reported | schematic |
| CPU time of the 576-clock transistor conversion | 2276 s | 2259 s | 2441 s | 2291 s | reported | schematic |
| trim code found by the search | 14 | 5 | 6 | 25 | reported | schematic |
| centre at the trim code | 4.091 MHz | 4.045 MHz | 4.091 MHz | 4.070 MHz | reported | schematic |
| untrimmed centre (code 16) | 3.949 MHz | 3.211 MHz | 3.324 MHz | 4.775 MHz | reported | schematic |
| kicked rotation at the trim code, whole 2048-clock window | 4.073 MHz | 4.025 MHz | 4.071 MHz | 4.056 MHz | reported | schematic |
| kicked rotation against the centre at the trim code, magnitude | 0.4340% | 0.5077% | 0.4908% | 0.3380% | max 2% (stretch) | schematic |
| kicked rotation, last eighth of the window against the first | -0.002238% | 0.004097% | 0.0007975% | 0.0008200% | reported | schematic |
| kicked amplitude, first eighth of the window | 0.2777 V | 0.3727 V | 0.2533 V | 0.2454 V | reported | schematic |
| kicked amplitude, last eighth of the window | 0.2774 V | 0.3764 V | 0.2530 V | 0.2455 V | reported | schematic |
| start-up settling after the supply ramp, within 20 mV | 1.734 us | 2.181 us | 1.727 us | 1.779 us | max 10 us | schematic |
| total loop delay, sampling edge to the ramp's turn at the preamplifier, code 16 |  |  |  |  | max 0.4 Ts (stretch) |  |
| loop delay to the ramp's turn at Y, code 16 | 0.5948 Ts | 0.6636 Ts | 0.5662 Ts | 0.7074 Ts | reported | schematic |

### Loop filter

| figure | tt | ss_hot | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|---|
| gc incremental gm error over +-0.45 V, codes 0, 16 and 31 | 0.5695% | 0.5504% | 0.3125% | 1.096% | max 2% | schematic |
| gc local-loop phase margin |  | 62.84 deg |  |  | min 55 deg at ss_hot | schematic |
| least local-loop phase margin, every variant at codes 0 and 31 | 64.21 deg | 65.14 deg | 62.63 deg | 65.18 deg | min 45 deg | schematic |
| least CM-loop phase margin of the integrator nodes | 77.19 deg | 82.20 deg | 81.03 deg | 73.34 deg | min 45 deg | schematic |
| worst gd gm error over +-0.9 V, codes 0, 4, 16 and 31 | 0.7817% | 1.936% | 1.668% | 0.5699% | max 2% (stretch) | schematic |
| worst gm1 and gm2 gm error over +-0.45 V, codes 4, 16 and 28 | 0.7086% | 0.7311% | 0.3687% | 1.472% | max 2% (stretch) | schematic |
| worst g2 gm error over +-0.45 V, codes 0, 16 and 31 | 0.1216% | 0.1792% | 0.4097% | 1.612% | max 2% (stretch) | schematic |
| worst gb1 gm error over +-0.45 V, codes 0, 16 and 31 | 0.4438% | 0.5198% | 1.318% | 0.7417% | max 2% (stretch) | schematic |
| least if0 over the peak resistor current, codes 0, 16 and 31 | 1.241 | 1.262 | 1.336 | 1.164 | min 1.2 (stretch) | schematic |
| gc lag at 4.1 MHz, code 16 (negative is lead) | -0.2870 deg | -0.08586 deg | -0.9970 deg | 0.4961 deg | max 1.5 deg (stretch) | schematic |
| net stage-1 damping, code 16 | 4.469 uS | 3.859 uS | 3.984 uS | 5.580 uS | min 1 uS (stretch) | schematic |
| net stage-2 damping, code 16 | 4.335 uS | 3.741 uS | 3.831 uS | 5.454 uS | min 1 uS (stretch) | schematic |
| gd lag at 62.5 MHz beyond its lag at 4.1 MHz, as a time, code 16 | 0.1813 ns | 0.3112 ns | 0.08791 ns | 0.2749 ns | reported | schematic |
| filter and bias supply current, hold asserted, code 16 | 1.601 mA | 1.476 mA | 1.566 mA | 1.652 mA | max 1.64 mA (stretch) | schematic |
| worst CM error of the free filter, DACs at full scale, clock stopped, code 16 | 98.81 mV | 124.4 mV | 162.5 mV | 5.925 mV | max 50 mV (stretch) | schematic |
| stage-1 node capacitance, conversion against calibration | 1.405 fF | 1.336 fF | 1.395 fF | 1.439 fF | max 4 fF (stretch) | schematic |
| stage-2 against stage-1 node-pair capacitance in conversion | 0.1723 fF | 1.680 fF | 1.080 fF | 0.7844 fF | max 4 fF (stretch) | schematic |
| largest rppd trim switch on resistance as a share of one LSB | 1.844% | 2.588% | 1.619% | 2.073% | max 3% (stretch) | schematic |
| largest rhigh trim switch on resistance as a share of one LSB | 1.533% | 2.184% | 1.014% | 2.390% | max 3% (stretch) | schematic |
| smallest rppd trim step against the resistance | 1.513% | 1.466% | 1.511% | 1.519% | min 1% (stretch) | schematic |
| rppd array monotonic over the codes (1 when it is) | 1 | 1 | 1 | 1 | min 1 (stretch) | schematic |
| rhigh array monotonic over the codes (1 when it is) | 1 | 1 | 1 | 1 | min 1 (stretch) | schematic |
| one-sigma gm mismatch of g1 and gd over the mean, code 16 | 0.008569 (sigma/mean of 30 samples) |  |  |  | max 0.005 at tt (stretch) | schematic |
| one-sigma gm mismatch of gc over the mean, code 16 | 0.008442 (sigma/mean of 30 samples) |  |  |  | max 0.005 at tt (stretch) | schematic |
| one-sigma gm mismatch of gm1 over the mean, code 16 | 0.008502 (sigma/mean of 30 samples) |  |  |  | max 0.01 at tt (stretch) | schematic |

### Regulated sustaining cell

| figure | tt | ss_hot | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|---|
| settled orbit amplitude, node loss 1 to 6.7 uS, least | 0.1990 V | 0.2020 V | 0.1976 V | 0.2027 V | min 0.18 V | schematic |
| the same, largest | 0.2021 V | 0.2067 V | 0.1997 V | 0.2061 V | max 0.22 V | schematic |
| swing of the orbit radius over the last 2 us of a loss step | 0.001657 V | 0.001439 V | 0.001811 V | 0.004846 V | reported | schematic |
| small-signal negative conductance across the pair, enabled | 14.48 uS | 12.05 uS | 16.29 uS | 13.12 uS | min 10 uS | schematic |
| capacitance across the pair, enabled against disabled | 1.328 fF | 1.185 fF | 1.394 fF | 1.291 fF | max 4 fF | schematic |
| supply current of one disabled cell | 5.001 uA | 4.787 uA | 4.963 uA | 5.075 uA | max 10 uA | schematic |

### Behavioural model and calibration logic

| figure | tt | ss_hot | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|---|
| model: peak in-band SNDR, calibrated code, each mismatch sample | 60.27 to 62.65 dB (5 samples) | 60.28 to 62.93 dB (5 samples) | 60.83 to 63.04 dB (5 samples) | 58.12 to 59.77 dB (5 samples) | min 46 dB | schematic |
| model: image rejection at -6 dBFS, calibrated code, each mismatch sample | 31.26 to 51.36 dB (5 samples) | 30.53 to 52.14 dB (5 samples) | 31.06 to 51.46 dB (5 samples) | 29.99 to 57.08 dB (5 samples) | min 35 dB | schematic |
| model: calibrated centre frequency against 4.092 MHz, magnitude | 0.5503% | 1.044% | 0.3450% | 0.9817% | max 2% | schematic |
| model: reset release to cal_done | 114.6 us | 97.98 us | 114.6 us | 97.98 us | max 120 us | schematic |
| kicked rotation, model against transistors, at the kick's code | 0.09281% | 0.2866% | 0.1492% | 0.1375% | max 2% | schematic |
| model: peak in-band SNDR, nominal run | 62.77 dB | 62.83 dB | 62.79 dB | 58.98 dB | min 50 dB (stretch) | schematic |
| model: dynamic range, nominal run | 63.76 dB | 64.50 dB | 65.24 dB | 59.41 dB | min 56 dB (stretch) | schematic |
| model: centre frequency at code 16 against 4.092 MHz | -3.797% | -21.51% | -18.80% | 16.04% | reported | schematic |
| model input: input-referred noise of g1 and gd, .noise estimate | 150.1 nV/rtHz | 171.1 nV/rtHz | 147.2 nV/rtHz | 147.6 nV/rtHz | reported | schematic |
| logic: failed checks of the self-checking bench | 0 |  |  |  | max 0 at tt | configured |
| logic: outputs unknown after reset | 0 |  |  |  | max 0 at tt | configured |
| logic: routing and DRC violations after the stock OpenROAD flow | 0 |  |  |  | max 0 at tt | configured |
| logic: worst setup slack at the slow and fast corners with 5% derate | 0.8793 ns |  |  |  | min 0 ns at tt | configured |
| logic: worst hold slack at the slow and fast corners with 5% derate | 0.08730 ns |  |  |  | min 0 ns at tt | configured |

### Quantizer chain

| figure | tt | ss_hot | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|---|
| DAC select overlap, summed over every edge and mode change | 0 ps | 0 ps | 0 ps | 0 ps | max 0 ps (stretch) | schematic |
| clock pin to DAC midpoint, \|Y\| = 100 mV | 1.188 ns | 1.782 ns | 1.378 ns | 1.077 ns | max 1.5 ns (stretch) | schematic |
| as above with \|Y\| = 0.5 mV | 1.184 ns | 1.783 ns | 1.373 ns | 1.082 ns | max 1.5 ns (stretch) | schematic |
| DAC edge shift between \|Y\| of 100 mV and 0.5 mV | 4.350 ps | 1.550 ps | 4.570 ps | 8.110 ps | max 20 ps (stretch) | schematic |
| dac differential output, 10 to 90 percent | 184.0 ps | 297.2 ps | 224.5 ps | 175.8 ps | max 300 ps (stretch) | schematic |
| latch enable after the comparator output, slowest 0.25 mV decisions | 107.8 ps | 125.6 ps | 146.6 ps | 96.44 ps | min 0 ps (stretch) | schematic |
| preamplifier gain at 1 MHz | 6.442 V/V | 6.182 V/V | 7.615 V/V | 5.426 V/V | min 4 V/V (stretch) | schematic |
| comparator offset at Y, bias block, 30 mismatch samples | -7.890, 9.233 mV (3sigma of 30 samples) |  |  |  | max 10 mV at tt (stretch) | schematic |
| correct decisions of 11 loop-mode ones plus the zero and kick modes | 13 | 13 | 13 | 13 | min 13 (stretch) | schematic |
| bits captured by sg13g2_dfrbp_1 through lsdn | 11 | 11 | 11 | 11 | min 11 (stretch) | schematic |
| DAC reset level under hold and the first decision after release | 2 | 2 | 2 | 2 | min 2 (stretch) | schematic |
| vdd current of both quantizer chains and the shifters at 125 MHz | 305.4 uA | 272.4 uA | 264.8 uA | 354.2 uA | max 235 uA (stretch) | schematic |
| lsup rising edge into the clock pins of two quantizer paths | 197.8 ps | 349.6 ps | 277.9 ps | 157.6 ps | max 500 ps (stretch) | schematic |
| lsup output high level | 3.300 V | 3.000 V | 3.000 V | 3.600 V | min 2.9 V (stretch) | schematic |
| lsdn output high level | 1.200 V | 1.080 V | 1.080 V | 1.320 V | min 1 V (stretch) | schematic |
| bits through lsdn captured by sg13g2_dfrbp_1 | 4 | 4 | 4 | 4 | min 4 (stretch) | schematic |

<!-- End of the tables generated by scripts/readme_tables.py -->

### Figures outside the sign-off

The figures below are not rows of the sign-off, so they are copied by hand,
each with the run that made it.

| figure | tt | ss_hot | ss_cold | ff_hot | limit | source and run |
|---|---|---|---|---|---|---|
| CPU time of the other long benches | kick transient 327 CPU-s, loop_delay 798 CPU-s, startup ramp 115 CPU-s | kick 667, loop_delay 644, startup ramp 101 CPU-s | kick 363, startup ramp 152 CPU-s, loop_delay over its 30 minutes | kick 351, loop_delay 739, startup ramp 123 CPU-s | | schematic with the extracted gc_core, `kick`, `loop_delay` and `startup`, CI run of fcdaf75 |
| gd settling to 90% after a full-scale DAC step | 1.4 ns | 1.7 ns | 1.1 ns | | | schematic, scratch step deck of gd alone (about 9 ns before its repair) |

| figure | value | limit | source and run |
|---|---|---|---|
| conversion CPU time, 32 clocks at code 16, reltol 1e-4, trap, chgtol 1e-13, KLU with pivrel 0.1 | 6.85, 6.16, 7.16 and 6.84 CPU-s a clock at tt, ss_hot, ss_cold and ff_hot (66.2, 59.5, 70.3 and 66.1 CPU-minutes for 576 clocks), 102 to 107 time points and 459 to 474 Newton iterations a clock, beside three to nine other runs | 24 CPU-minutes a corner on a quiet machine (plan) | schematic, `make rate` before 86fb9b5 (doc/results/conversion_rate.txt) |
| integrator states against a reltol 1e-5 run, 32 clocks at code 16, up to the first differing decision | 0.65 mV at tt and 0.52 mV at ss_cold with KLU (pivrel 0.1), trap, chgtol 1e-13 and abstol 1 nA at reltol 1e-4, 470 and 467 Newton iterations a clock; chgtol 3e-13 (369 and 377) and reltol 3e-4 (364 and 375) each change the decision at clock 16 at tt on a Y 12.8 mV from zero, and chgtol 3e-13 also at clock 19 at ss_cold on 3.9 mV | 10 mV, and a differing decision only on a Y within 2 mV of zero | schematic, `make accuracy` at tt and ss_cold, local run on the circuit of 1a0309d (doc/results/accuracy_tt.txt and accuracy_ss_cold.txt) |
| largest trim step, rppd and rhigh arrays | 2.77% | 3% | schematic, `trim_law` at tt, local run of 9c3ab4b |

### Behavioural model

| figure | value | source and run |
|---|---|---|
| SQNR at -6 dBFS, ideal loop, 0.1 and 0.4 Ts of delay | 57.7 and 55.6 dB | model, `make study` |
| image-bin noise below a -6 dBFS tone, 512-clock record, 0.4 Ts | 30.0 dB mean (41% of records under 30 dB) | model, `make study` |
| the same with the 9 uS DAC-to-Y path, worst over 0.4 to 1.2 Ts of total delay | 31.5 dB mean (32.5 dB at 0.8 Ts, 14% of records under 30 dB) | model, `make study` |
| image-bin noise below a -6 dBFS tone, 512-clock record, on the model bench's parameters with the trimmed 0.081 gm1 DAC-to-Y path, 400 records a corner | power mean 33.48, 33.04, 33.35 and 32.83 dB at tt, ss_hot, ss_cold and ff_hot (10.5 to 15% of records under 30 dB, at most 0.2% under 25 dB) | model on block simulations, `make image-odds`, local run of 9ed27ba (doc/results/image_odds.txt) |

## Layout

Only gc_core is drawn: both gc transconductors of one stage with their trim
arrays and the stage's two 2 pF integrating capacitances. `make layout` builds
`build/gds/gc_core.gds` from `layout/gc_core.py`, which places the kit's PCells
(library SG13_dev) and routes them. The GDS is never committed. The cell is
300.0 um by 122.1 um (36,644 um2).

![gc_core layout](doc/img/gc_core_layout.png)

The picture is written by `make layout-picture` (`layout/picture.py`). From the
bottom up, the cell holds the vss rail with its substrate tap, the N row, a
routing channel of one Metal3 track per net, the P row in one NWell, the vdd
rail with its well tap, and the capacitor row. Every terminal reaches its
track on a vertical stub (Metal4 from the N row, Metal2 from the P row), and
the capacitor plates come down on Metal5. The ports are labelled on their
Metal3 tracks at the left edge, and vdd and vss on their Metal2 rails.

| part | placement |
|---|---|
| trim arrays | the 14 rppd segments of both arrays interleave one by one, each array's sequence mirrored about the common centre, between two dummies tied to vss |
| integrating capacitances | each 2 pF pair is four 0.5 pF cap_cmim units (18.2 um square), two each way round, in the order I Q Q I I Q Q I, with a dummy at each end tied to vdd |
| input followers, feedback devices and output copies | each matched pair is split into halves placed A B B A |
| channel | the I, Q and degeneration node tracks lie on top, each pair between two quiet tracks (pcas, ncas, pbias, ntrk and c4b) |

The schematic keeps its devices and sizes, and where the layout splits a
device into units, the schematic has the same units. The capacitances are
four units in `analog/gc_core.spice`, and the transconductors use `gm_drawn`
in `analog/gm.spice`, which is `gm` with its matched pairs in halves and
without its estimated wire loads (`tests/test_gm_drawn.py` keeps the two
equal). The undrawn cells keep `gm` and its loads. The models configuration
simulates the extracted core in every bench that includes gc_core, and
`signoff/gc_core.toml` signs the core off on its own.

| check | result | run |
|---|---|---|
| DRC, the kit's KLayout deck | no violation | `signoff run signoff/gc_core.toml --only lock,drc,lvs,pex,faults`, local run of b619df8 |
| LVS, Magic and netgen | 96 devices and 19 ports match | same run |
| extraction, Magic, capacitance only | 1820 fF of wiring | same run |
| planted fault `fault_layout_cap` (one I unit on the Q pair) | caught by LVS | same run |
| CPU time of that run | 19 CPU-s | same run |

| figure | tt | ss_hot | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|---|
| gc incremental gm error over +-0.45 V, codes 0, 16 and 31 | 0.5695% | 0.5504% | 0.3125% | 1.096% | max 2% | extracted, `gc_lin`, local runs of b619df8 |
| gc local-loop phase margin | 62.22 deg | 62.84 deg | | | min 55 deg at ss_hot | extracted, `gc_loop`, local runs of b619df8 (66.40 deg at ss_hot on the schematic) |
| stage-1 node-pair capacitance in conversion, code 16 | 2248.6 fF | | | | | extracted, `node_cap`, local run of b619df8 (2176.2 fF on the schematic) |
| stage-2 against stage-1 node-pair capacitance | 0.163 fF | | | | max 4 fF (stretch) | extracted, `node_cap`, same run |

The wiring adds 72 fF (3.3%) to each integrator node pair, so the untrimmed
centre frequency falls by about 3%, which the trim takes up in about two
codes. The I and Q pairs carry alike wiring (2082.1 and 2083.8 fF in a scratch
AC deck of the extracted core alone at tt). Each gc_lin run takes 9 to 13
CPU-s, each gc_loop run 12 to 14 CPU-s and node_cap 67 CPU-s at tt.

## Using it

Two commands cover normal use. The first runs the whole modulator on
transistors at the typical corner (trim search from block simulations, then
576 clocks of a 4.150 MHz tone at -6 dBFS) and plots its spectrum into
`doc/img/spectrum_tt.png`. The second runs the project's tests.

```
make conversion
make test
```

`make test` builds the behavioural model with Verilator and the gc_core
layout with KLayout, and runs the tests of the measurement code (`meas/`) and
the model. `make BENCH` runs one bench of the sign-off at one corner
(`make loop-delay CORNER=ss_cold`), and `make model-bench` runs the
behavioural model on block-simulated parameters at one corner with its
mismatch samples (`doc/model_bench.rst`). `make study`
reruns the loop study of `doc/study.rst`; `make accuracy` (at `CORNER`),
`make rate` and `make kick-ends` rerun the studies recorded in `doc/results/`. After a
sign-off, `make readme RUN_LABEL="CI run of 9c3ab4b"` rewrites the results
tables of this README from `build/signoff/durqan/spec/values.csv`. The label
names the run that made that file, and `VALUES=` points to another run's file.
You must set `PDK_ROOT` to the folder that holds `ihp-sg13g2`.

`make logic`, `make logic-reset` and `make flow` run the logic's three benches
through the sign-off: the calibration testbench around the model, the reset
test in Icarus and the stock flow. The flow needs `FLOW_HOME`, the `flow`
folder of the OpenROAD flow scripts, and writes its work to `build/flow` when
you call `logic/flow.sh` alone.

## Tools

| tool | used for |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI PSP and r3_cmc) | every circuit simulation |
| `signoff` | the project's sign-off (`signoff run signoff/durqan.toml`) |
| Verilator 5 | the behavioural model and the calibration testbench around it |
| Icarus Verilog (`iverilog -g2012`) | the logic's reset test |
| OpenROAD flow scripts under `$FLOW_HOME` (Yosys, OpenROAD) | the logic's place and route |
| KLayout with the kit's PCells, Magic and netgen | the gc_core layout; signoff runs its DRC, LVS and extraction |
| Python 3 with numpy, pytest and matplotlib | measurements, tests and plots |

`signoff run signoff/durqan.toml` judges every row of the specification at
every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, each row with its reason. CI (`.ci/run`) installs what it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the pending list. The four transistor conversions set
its length. In a fresh clone of 0705227 with an empty HOME on this project's
8-core machine, CI took 3067 s of wall time, and ended `SIGNOFF OPEN` for
`signoff/durqan.toml` and `SIGNOFF PASS` for `signoff/gc_core.toml`. Each
conversion took 2259 to 2441 CPU-s on KLU, and the same CI on 32440db, which
changed only documents, took 2951 s. The same run on the circuit of
5ebafcf, on a busier machine, took 6005 s, with 4163 to 4618 CPU-s a
conversion. The CI run of 1a0309d, the same
circuit, did not finish within CI's 7200 s on the machine that lands changes:
the tt conversion stopped at its 104-minute deadline after 5796 s with 4.30 of
its 4.63 us simulated. The landing CI of 5f34e58, the same circuit again,
passed in 6870 s. CI fits its time only narrowly until the conversion is cut
(`own:conversion_cpu` in `signoff/pending`). On a 2-core machine the same run
would need far more than the 120 minutes CI allows.

## Documents

- `doc/datasheet.md`: the datasheet, with the worst figure of every main row,
  the image row's pass probability, the calibration's yield limit and the
  model's curves. `make readme` writes its summary table from the same run as
  the README's tables, and `make datasheet-curves` draws its model curves.
- `doc/study.rst`: the behavioural loop study (loop delay, image-bin noise,
  SQNR, compensation path).
- `doc/model_bench.rst`: the model bench, which runs the behavioural model on
  parameters from block simulations at each corner and mismatch sample, and
  what it does not take from them yet.
- `doc/design_review.rst`: the cases found in the plan and how each is
  covered.
- `doc/design_notes.rst`: design failures met so far, each with its cause and
  fix.
- `layout/`: the gc_core layout script and the script that draws its picture.
- `doc/results/`: the recorded studies of the conversion (solver accuracy and
  CPU time a clock at every corner), each written by its make target.
