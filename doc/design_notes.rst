Design notes
============

Each entry is a design failure met while building Durqan, with its cause and
the fix that the design carries. Figures are from schematic simulations named
by their bench, except where a note on the drawn core says extracted. The first circuit's notes are kept below the second circuit's,
because several of their fixes were replaced when the filter and the quantizer
chain were rebuilt.

Drawn gc_core
-------------

Wire loads inside the transconductor
   LVS refused the core's schematic, because gm carries its estimated wire
   loads as cparasitic elements, which are ideal and cannot be drawn. The
   drawn core now uses gm_drawn, which is gm without those loads and with its
   matched pairs in halves, and its own loads on the degeneration nodes are
   gone. Extraction replaces both. The undrawn cells keep gm and its loads,
   and tests/test_gm_drawn.py keeps the two subcircuits equal.

Well tap outside the well
   The first DRC run found the vdd tap strip running the whole width of the
   rail, past the end of the P row's NWell (NW.d, NW.e and LU.b), and 68
   Metal2 rail stubs that ended at the centre of their Via1 (M2.c1). The tap
   strip now stays inside the well, and each stub runs 0.25 um past its via.

Trim switch stubs coupled the segment nodes
   In the first cut every finger of a trim switch had its own 35 um Metal4
   stub up to the channel, because the channel sits above the 41 um rppd
   segments. The extraction held 2965 fF of wiring, with 106 fF between
   adjacent segment nodes (xrqi_t1 and xrqi_t2), and the gc local-loop
   margin at ss_hot fell to 60.05 deg at a 37 MHz crossover, against
   66.32 deg at 70 MHz on the schematic (gc_loop). The strips of each
   multi-finger net are now strapped above the gate bar, so one stub leaves
   the device, and the capacitor row sits over the P row instead of beside
   the rows. The wiring is 1809 fF, the segment nodes are 38 fF apart, and
   the margin is 62.77 deg (gc_loop, extracted).

I and Q tracks side by side
   The first cut placed the eight capacitor-node tracks next to one another
   over about 500 um, which put 50.8 fF between in and qp and 48.4 fF
   between amp and qn in the extraction. One bias track between each pair of
   node tracks cut every I-to-Q coupling below 4.9 fF, but the Q pair then
   carried 6.7 fF more than the I pair (2084.5 against 2077.8 fF, 0.32%). Each
   node pair now lies between two quiet tracks, and the pairs read 2082.1
   and 2083.8 fF, against 2010.1 fF on the schematic (scratch AC deck of the
   extracted core alone at tt, code 16, the other pair held at vcm).

Layout script failures read as a built layout
   klayout -zz exits 0 when a script raises SystemExit, so make would have
   taken a failed layout for a built one. The script raises RuntimeError,
   which exits 1, and writes the GDS under another name first, so a failed
   run leaves no new file behind.

Third circuit
-------------

Power over 7 mW at tt
   The second circuit drew 7.154 mW at tt (modulator bench, CI run of
   86fb9b5), because gm1, gm2 and the DAC-to-Y path ran at half the
   specification's values into a 5.32 kohm Rsum, and gd's faster followers
   had taken the rest of the margin. gm1 and gm2 now run at a quarter (rn0
   44.0 and 72.6 kohm, if0 10.1 and 6.25 uA) into a 10.64 kohm Rsum, and the
   DAC-to-Y resistors are twice as long, so the ratios that set Y's sign are
   unchanged. Over 32 clocks at code 16 and tt (``make power-split``) the
   total fell from 7.165 to 6.383 mW, all of it in the filter (5.896 to
   5.119 mW), and the whole conversion drew 6.581 mW at tt over its 512-clock
   record (CI run of fcdaf75). The loop delay to the preamplifier's turn moved from 0.661 to
   0.663 Ts at tt (loop_delay bench), and gm1's and gm2's local loops kept
   65 deg or more at tt and ss_hot (loops bench).

Image record under 25 dB at tt
   The first tt record after gm1 and gm2 moved to a quarter and gc_core was
   drawn read 24.84 dB (modulator bench, local run of ae13072), against the
   30.07 dB of the record before. Both changes draw a new record, because
   the loop is chaotic and any change of the circuit moves every later
   decision. The image bin lies 5.8 dB above the mean of the bins 0.3 to 2.9
   MHz below zero, so the record is a poor draw from a mean near 30.6 dB,
   while the behavioural model puts the mean at 31.7 dB at 0.7 Ts with no
   record of 100 under 25 dB. The tt conversion at tone phases 0, 90, 180
   and 270 deg reads 24.84, 31.12, 34.50 and 26.78 dB (``make phases``), a
   power mean of 27.9 dB, so the transistor loop's mean may lie below the
   model's. The record is not drawn again. The rows stay listed until a
   change that raises the model's mean is made.

DAC-to-Y path off its ratio at the corners
   The DAC-to-Y path was one plain rppd a side at 0.112 gm1 at code 16, so
   its ratio to gm1 moved with the trim code (about 0.09 at ss_hot's code 5
   and 0.13 at ff_hot's code 25), and it sat above the plan's 0.081 gm1.
   On the model bench's tt parameters at the measured delays (local run of
   24f1c77, 400 bench records a point), 0.081 gm1 puts the image-bin noise
   mean at 33.3 dB against 32.45 dB for 0.108 gm1, and 33.06 against 32.63
   dB at 0.75 Ts. The path is now an rppd trim array on the shared code
   (R_lo from the DAC, binary segments next to Y), 3.07 uS at code 16 and
   tt, which follows the trim law within 1.1% at ss_hot and code 5. Note
   that the kit's rppd model puts a resistor's capacitance at its
   terminals, so the plain resistor showed no lag of its own, while the
   segmented path lags 1.4 ns at 10 MHz. In the model, 1.1 ns more delay
   of the path alone left the 400 records' image figures unchanged, because
   Y is read at the sampling edge, when the path shows the newest DAC level
   either way. These model runs were scratch runs, not kept.

Kicked ring sustained through gd at ss_hot
   The kick deck cut to 300 clocks of window at ss_hot and code 5 (scratch
   runs on this tree, schematic with the extracted gc_core) shows the ring
   growing from the kick to about 1.0 V within 240 clocks with the
   sustaining cells enabled, and to 1.05 V with both cells disabled (en
   low, calibration mode otherwise unchanged). The cell is therefore not
   what holds the ring up. A forced rotation of stepped amplitude at
   4.04 MHz across both stage-1 pairs of the filter alone in calibration
   mode, with the DAC inputs tied to vcm through 1 kohm and the cells
   disabled, reads a net node conductance of +1.3 uS up to 0.2 V, +0.7 uS
   at 0.5 V, and -1.8, -1.4 and -0.7 uS at 0.8, 1.0 and 1.2 V, with the
   rotation falling from 4.044 to 3.07 MHz at 1.0 V (schematic). The node
   alone is thus lossy at the plan's amplitude but sustains a ring near
   1 V by itself, where gc compresses. In the whole circuit the ring grows
   from 0.3 V already, at about -1.6 uS, because the I DAC in zero mode
   holds its outputs at vcm only through its 1u/0.45u switches, and gd's
   40 um followers couple the ring back onto them: dip - din carries 4.7
   to 5.9% of the stage-1 swing in antiphase, which gd (about 40 uS) turns
   into about -2.4 uS on the node. Doubling the area of gc_core's lead
   capacitors changed neither the growth nor the final 1.0 V, so gc's lag
   is not the lever. With the DAC's zero-mode switches (Xn21, Xn23) ten
   times wider, 10u/0.45u, the same short deck with the cells enabled holds
   the ring at 0.371 V from clock 144 on, with the coupling down to 0.69%,
   and it rotates at 4.0249 MHz against the model's 4.0361 MHz
   (kick bench, CI run of fcdaf75), 0.28% apart.
   The zero-mode switches are now 10u/0.45u in two fingers. The kick bench
   (local runs with the circuit of 1f881b2) then reads the model against the transistors
   within 0.093, 0.287, 0.149 and 0.138% at tt, ss_hot, ss_cold and
   ff_hot, and the kicked amplitude holds 0.245 to 0.376 V from the first
   eighth of the window to the last. The wider switches load the DAC
   outputs, and the quantizer bench's ss_hot DAC edge rose from 287.8 to
   297.2 ps (300 ps allowed) and its clock-to-DAC delay from 1.778 to 1.782
   ns. The amplitude still sits above 0.18 to 0.22 V at every corner,
   because the cell's soft clamp does not regulate it.

Image record under 30 dB after the path moved
   The first tt record with the trimmed 0.081 gm1 DAC-to-Y path and the
   wider DAC zero-mode switches reads 28.97 dB (modulator bench, local run
   of 9ed27ba), while ss_hot, ss_cold and ff_hot read 31.93, 34.46 and
   37.12 dB, so the 25 dB row is met at every corner. The model on the same
   corner's block parameters puts the tt mean at 33.48 dB with 10.5% of
   records under 30 dB (``make image-odds``), so this record is a one in
   ten draw. It is not drawn again, and image_typical stays listed with
   these figures. Each conversion took 4458 to 4798 CPU-s, against 2749 to
   2878 in the CI run of fcdaf75; ``make rate`` on this machine gives the
   same time points and Newton iterations a clock with the plain path and
   with the trim array, so the machine sets the longer time.

Hold sweep lost at 2.56 V at ss_cold
   With gm1 and gm2 at a quarter, the filter_op bench's release of hold in
   20 mV steps lost its solution at 2.56 V at ss_cold ("trouble with node
   ib"). The sweep now takes 10 mV steps, which found the free filter at
   every corner with the tt, ss_hot and ff_hot figures unchanged to the
   last printed digit.

Model bench refused the drawn core's cells
   The model bench reads each transconductor's instance line from the
   netlists, and took only gm instances, so once gc_core moved to gm_drawn
   it stopped on the first gc cell. It now takes gm and gm_drawn, and wires
   each cell as the netlist names it.

Small-Y quantizer edges lost to the offset
   The model bench's quantizer deck first timed each 2 mV and 0.5 mV edge in
   the direction that Y asked for. In mismatch samples 1 and 2 at tt a
   path's offset decided those inputs the other way, the DAC did not move,
   and the measure failed, so the bench stopped. The deck now reads the DAC
   level after each small-Y edge and times the edge only where the DAC
   moved, in the direction in which it moved.

Sustaining cell that did not regulate
   The first regulated cell compared the follower difference fp - fn with a
   reference pair in a comparator and pulled its control node through a diode
   at each peak. On a first scratch sustain deck at tt (schematic) the
   rectifier node had to swing about 1 V before the diode conducted, so the
   loop only acted 0.1 V above the reference and held 0.31 V at 1 to 4 uS of
   loss. The cell now compares the mean rise of a square-law source-coupled
   pair above a follower of the same common mode with the same detector on
   vcm +- 62.5 mV from vrefp and vrefn, in an amplifier that integrates on
   ctl. With 2 um long mirror devices the 0.3 V between the mirror's two
   drains left the amplifier about 9 mV off balance, and the amplitude
   climbed from 0.21 to 0.32 V as the loss fell. 8 um mirrors and weak-
   inversion input pairs hold 0.198 to 0.207 V at every corner (sustain
   bench, schematic, CI run of 0705227). Switching the neutral pair's gate
   from vdd to ctl at enable dumped its charge onto ctl and stopped the
   kicked orbit, and a follower output used to preset ctl was pulled up by
   the amplifier. The cross side is now switched between nbias and vss, the
   neutral side between ctl and nbias, ctl carries 37 fF of its own, and it
   is preset from nbias. The cell meets its window only without mismatch. In
   30 mismatch samples at tt (schematic, local run on the circuit of 0705227)
   26 settle outside 0.18 to 0.22 V at some loss, because the detector's
   signal of order 10 mV is no larger than the offsets of its small devices,
   and a scratch copy (schematic, local run) with every detector and
   amplifier device at four times the area still left 16 of 30 outside. Not
   repaired yet.

Calibration logic
-----------------

No cal_error on a decayed ring
   With the sustaining cells off, the noiseless behavioural model let the
   kicked ring decay but kept a sign at each quantizer forever, so the
   logic bench's no-oscillation case could not reach the net-count test.
   The case (tests/cases/logic_no_ring.params) now sets a 5 mV quantizer
   offset, as a real comparator has, and the decayed ring leaves both bits
   at rest. The logic itself was not changed.

Pin access on the platform's tracks
   A trial of the flow on the ihp-sg13g2 platform's own routing tracks
   needed over 1000 pin-access patterns in detailed routing, against 79 on
   tracks laid on the standard cells' 0.48 by 0.42 um grid, and was stopped
   before it ended. The flow now takes its tracks from logic/make_tracks.tcl
   (the flow's MAKE_TRACKS hook) and runs at 20% utilisation, where it
   routes in about 390 CPU-s with no violation.

Swapped CMFB sense stalls the loops bench
   A planted fault that swapped both sense pairs of the CMFB with their
   reference chains turned the common-mode loops of the loops bench's three
   node pairs positive. The bench then ran for over 15 minutes at tt
   against 2.5 minutes without the fault (local run of 5bf296d), which only
   its time-out would catch. In a cut deck of the three node pairs at tt,
   gmin and source stepping both failed on its operating point before a
   transient operating point settled. A positive loop latches its node pair
   and has no unity-gain crossing, so even a solved run would have been
   voided by its failed margin measures.

   The fault now swaps the NMOS half only (tests/faults/cmfb_swap.patch),
   which carries most of the sense gain. Gmin stepping converges with the
   node pairs latched at 2.94 to 3.00 V (schematic, the same cut deck at
   tt, branch cmfb_fault). The loops bench lists its three common-mode
   margin measures in may_fail, so a latched loop prints -999 and misses
   cmfb_stability. A swap of the PMOS half alone leaves the loop negative,
   with 96 deg at code 0 in a cut deck of node pair na alone at tt, and is
   not caught.

   A positive loop that settled at its balance point instead of latching
   would still cross unity gain, and the bench, which reads the margin as
   180 deg plus the phase at the crossing, would then read 180 to 360 deg.
   Every loop of the bench now counts as having no margin when its return
   ratio's phase at 100 kHz lies beyond +-150 deg. The healthy loops read
   -94 to 118 deg there at tt (loops bench, local run of 9ed27ba), and
   their margins did not change.

Second circuit: loop filter
---------------------------

CM loop integrated against the reset switches
   While hold was asserted, the CM amplifier's high-gain control node kept
   integrating the small error across the 2 kohm reset switches with a time
   constant of about 3 us, so the operating point with hold asserted took
   over 6 minutes. Parking the control node at vss while hold was asserted
   made that operating point converge, but it threw the common mode to 2.9 V
   at release, so the park was removed again once the references were
   matched (see below). The filter with hold asserted now converges at once.

Sink ratio cancelled fsink
   The output-sink ratio was written as wdq = wsn wq / wf, which cancelled
   fsink, so every cell sank 0.9 to 1.8 uA more than its sources and the
   3 uA CM source could not cover it. At ff_hot the common mode fell to
   0.80 V and the CM loop measured nothing. The ratio is now
   wdq = wsn wq / (wf fsink), and cmfb_stability at ff_hot reads 78.9 deg
   (loops bench).

CM loop margin at code 31
   A quarter-size sense copy put the CM loop's crossover too high (36.1 deg
   at tt). An eighth-size copy gives 83.9 deg at tt (loops bench).

Loop injections met through a shared bias block
   Every injection of the loops bench reached the other loops through one
   bias block, which read margins of about 248 deg. Each probed loop now has
   its own bias block.

Phase read on the wrong branch
   The continuous phase of the stage-2 and code-31 loops started on another
   branch and read about 400 deg. The bench now reads the principal phase.

Sustaining cell moved the node capacitance
   The disabled cell's gates moved the stage-1 capacitance by 11.1 fF between
   modes. A 2.5u/0.5u cross pair and a 1u/0.5u damping pair on a 9 uA tail
   give 1.41 fF between modes and -14.6 uS when enabled (node_cap bench).

Common-mode loop closed through the transconductors
   The free filter never settled: its common modes burst between 0.8 and
   2.9 V at about 12 MHz, and with every differential state held at zero the
   common mode grew from nanovolts to the rails within 0.5 us. The trim
   switches put about 1 pF of common-mode capacitance on each array, the
   feedback devices charge it whenever the input common mode moves, and the
   L = 2 um sink copy lagged, so each cell passed that current to its output.
   The gc, g1b, gb1 and g2 cells then closed a common-mode loop between node
   pairs that a bench probing one loop at a time cannot see. Switches ten
   times smaller removed the growth, which confirmed the cause. The sink copy
   is now L = 1 um with fsink 1, and the free filter settles within about
   2.5 us of hold release with the DAC at full scale (scratch transients).
   The loop_delay bench's Y relaxation every 80 ns had the same cause.

Common-mode set point off vcm
   The CMFB held its nodes 42 to 48 mV above vcm at tt, because its long
   references were scaled by length against the sense devices and its 2 um
   diodes fed 4 um copies. Each reference is now four devices in series, and
   the diodes share their copies' length. The set point is within -15 to
   +11 mV of vcm at every corner (CMFB alone, scratch runs).

Free filter operating point
   Gmin stepping, source stepping and the transient start all fail on the
   free filter, while the filter with hold asserted converges at once. The
   filter_op bench therefore follows the solution with a DC sweep of the hold
   level from vdd to 0 as the reset switches open (22 s at tt).

I/Q resonance split at code 16
   Stage 1 read 0.77% higher on I than on Q at code 16 (stage 2 0.95%), with
   no split at codes 0 and 31. The 16-LSB segment sat next to one end of the
   array, so at code 16 every closed switch hung to one side of the array's
   electrical centre. The segments are now in the order 8, 2, 16, 1, 4, and I
   and Q agree within 0.01% at code 16 (centre deck, scratch run).

Trim centre
   With its parasitics, tt trimmed to code 13.6. Every array and the replica
   are scaled by 0.96, and tt now lands near code 15.7, ss_hot near 5.9 and
   ff_hot near 26.9 (centre deck at codes 0, 16 and 31, scratch runs).

Feedback-current margin
   The replica voltage is a gate-source voltage that falls 7% from tt to
   ff_hot, so a cell sized at tt would carry too little if0 there. Each if0
   is set for 1.2 times the peak resistor current at ff_hot and code 31 (gm_dc
   reads 1.209 there and 1.286 at tt), which costs about 7% of the
   transconductor current at tt. This is part of why the filter draws
   1.874 mA against 1.64 mA (open).

Y common mode set by the cells' sink error
   The Y pair has no CM loop, so the feedforward cells' net CM current sets
   it through Rsum, and after the supply ramp cm_yi ended at 1.709 V at tt
   (11.8 uA into each Y node). Each cell's sinks copied a plain diode at
   0.93 V onto sinks at 0.38 V, and one-finger copies of wider devices carry
   more current a micron, so the sinks read about 15% short. The sink diode
   is now cascoded at the sinks' drain voltage and every ratio is set by the
   finger count at one finger width, which leaves 0.23 uA at tt and 0.59 uA
   at ss_cold, and the startup row is met at every corner (``startup``).

Integrator cells with equal source and sink
   With the sinks exact, each integrator pair's CMFB had to cover the cells'
   random sink mismatch in both directions from a control that only had
   range on one side. The integrator cells now sink 0.95 of their sources
   (fsink), so every CMFB works near the middle of its range. The feedforward
   cells keep fsink = 1, because Rsum has no CM loop.

Start-up ramp stopped at ibias
   At ss_hot the supply ramp stopped near 1.9 V with "timestep too small" at
   ibias under the startup bench's 20 ns step limit. A 2 ns limit runs
   through at every corner.

Hold sweep lost its solution
   The filter_op bench's sweep of the railed node pair with hold asserted
   lost its solution near 2.6 V in 50 mV steps once the sinks were exact.
   It now takes 20 mV steps.

Faster gd followers cost linearity
   Running gd's input followers at 3 uA cut its lag at 62.5 MHz from
   0.805 to 0.494 ns at tt, but put gd's gm error over +-0.9 V at 2.02% at
   ss_hot and 1.63% at ss_cold, against 1.5%. The change was undone, and gd's
   delay stays open.

A 1/16 CM copy oscillated
   A common-mode copy at 1/16 of the feedback device, which would save
   93 uA, made all four node pairs and pcas oscillate by up to 0.4 V at 180
   to 300 kHz during the start-up transient. The cause is not found, so the
   copy stays at 1/4.

Image set by the g1/gd ratio of each path
   The model bench, on block-simulated parameters, reads an image of only
   32.1 to 32.4 dB at -6 dBFS in mismatch sample 2 at tt, ss_hot and ss_cold,
   against 35 dB. In that sample at tt the in-band signal gain g1/gd is
   1.010 on I and 0.964 on Q, because gd_q draws 3.2% above gd_i, and a
   4.7% gain difference between the paths puts the image about 32.6 dB down.
   The matching of g1 and gd, not of C or gc, sets the image. No resizing
   has been tried yet (see own:gm_matching).

Second circuit: quantizer, DAC and level shifters
-------------------------------------------------

Latch loaded the regenerative nodes
   PMOS writes gated by the comparator's own latch nodes loaded them
   differently after each bit, so every 0.25 mV decision came out opposite
   to the one before (7 of 13 correct). The latch now takes only the
   comparator's output inverters, with pull-down writes and follower
   pull-ups, and all 13 decisions are correct (quantizer bench).

One latch side slow
   With pull-down writes only, the side not written rose through the core
   PMOS 250 ps after the written side fell. NMOS follower pull-ups sharing
   the enable cut this to about 160 ps.

DAC output PMOS too weak
   A 3 um PMOS to vrefp took about 700 ps to settle 70 fF (DAC edge 684 ps at
   tt). A 6 um two-finger PMOS and a 3 um NMOS give 300 ps.

Preamplifier gain with resistor loads
   At a 25 uA tail, 15 kohm loads gave a gain of 3.77. 18 kohm loads give 4.49
   at 511 MHz, with no load-device offset.

Offset ramp clipped
   A +-8 mV ramp about the preamplifier's offset left 3 of 30 samples with no
   trip point, because the comparator's own share reached 7.5 mV at Y. The
   ramp is now +-16 mV and every sample trips with at least 4 mV to spare
   (quantizer_offset bench).

DAC-to-Y resistor too slow
   A single 333 kohm rppd carries about 60 fF along its length, several ns of
   distributed delay. The DAC step is now divided by 11 first (60, 12 and
   60 kohm) and fed into Y through 25 kohm: 0.49 ns to 63% with 100 fF at Y.

Preamplifier offset from length mismatch
   A 32u x 0.5u pair gave 3.4 mV sigma of offset at Y against 2.4 mV expected
   from its threshold mismatch, because the kit's length mismatch is not
   scaled by area and matters at L = 0.5 um. A 28u x 1u pair with cascodes
   on vdd gives 1.97 mV sigma (quantizer_offset bench, tt). Without the
   cascodes the gain would multiply the gate-drain capacitance at Y.

Comparator offset from the regenerative NMOS
   The comparator's own offset was 19.4 mV sigma at its input, 8 mV of it
   from the 1.5u x 0.45u regenerative NMOS, so the quantizer read 19.35 mV
   at 3 sigma at Y. A 6u x 1u input pair with 3u x 0.6u regenerative NMOS
   and a preamplifier gain of 6.4 give 9.21 mV at tt (quantizer_offset bench,
   30 samples). At ff_hot the gain is 5.4 and the offset 12.5 mV, which is
   still open.

Decision later than the latch enable
   With an 8u x 1u comparator pair the 0.25 mV decision came 71 ps after the
   latch enable and the DAC edge moved 91 ps with abs(Y). A faster level
   shifter and enable PMOS of L = 0.5 um leave 97 to 178 ps of margin over
   the corners, and the edge moves 1.5 to 5.6 ps (quantizer bench).

Level shifter at ss_hot
   lsup took 548 ps at ss_hot. A 12 um four-finger pull-down, a 1 um output
   NMOS and a 6 um output PMOS give 350 ps at ss_hot and 198 ps at tt
   (ls_shifters bench).

Loop-delay bench reads no turn at Y
   At half the clock rate the stage-1 signal is 0.35 of the ideal integrator
   and lags it by 87 degrees, and Y lags stage 1 by a further 63 degrees, so
   Y is a rounded wave with no corner to fit. From the phase at half the
   clock rate the equivalent delay is 0.98 Ts at Y (loop_delay bench, tt),
   against the 0.4 Ts budget. gd alone does not explain it: an AC run of
   the same cell (g1) at tt lags 19.7 deg more at 62.5 MHz than at 4.1 MHz,
   about 0.88 ns, with its gain 30% higher there (scratch run of the gm_ac
   deck's g1 section swept to 1 GHz). The cause is not found yet.

DAC switch wells on vdd
   The PMOS switches' wells on vdd put 0.9 to 1.2 V of reverse body bias on
   them, which slowed the rising output to 425 ps at ss_hot. The wells now
   sit on vrefp and the switches are 10u and 6u wide, so the 10 to 90% edge
   reads 271 ps at ss_hot and about 204 ps elsewhere (``quantizer``).

Loop-delay ramp hidden by kickback
   The loop_delay bench found no turn of the ramp, because the idle watcher
   quantizers' comparators kicked about 100 mV onto the preamplifier output,
   one-off bursts at Y survived a mean over periods, and at ss_hot Y drifted
   open loop far enough to saturate the preamplifier. The watchers are no
   longer clocked, the turn is taken on the median period, and the total is
   printed only while the ramp gain from Y to the preamplifier is 2 or more.
   The bench now reads 1.06 Ts at tt against the 0.4 Ts budget.

Latch enable ramp slowed the writes
   The weak series NOR that sets the latch enable's delay drove the write
   foot and the follower head directly, so the enable ramped over about
   500 ps at tt and 700 ps at ss_hot, and the latch output rose 300 to
   440 ps after it. The NOR now drives a light node and two inverters
   square the edge (90 to 135 ps). Clock pin to DAC midpoint fell from
   1.258 to 1.185 ns at tt and from 1.900 to 1.778 ns at ss_hot
   (``quantizer``), still over 1.5 ns there, for 5.8 uA more at tt.
   PMOS writes through a shared head shorted q to qb while both
   comparator outputs sat low in reset. Separate PMOS stacks gained 40 to
   65 ps for 15 uA, and their gating by the losing comparator output moved
   the DAC edge 24.7 ps with abs(Y) at ff_hot. Wider followers, wider DAC
   switches (48.6 ps of overlap at ss_hot) and a wider latch core gained
   17 ps or less, and a smaller comparator output PMOS cut the enable
   margin to 52 ps. None of these was kept.

Comparator kickback above vdd
   At every clock edge at tt the comparator kicks its preamplifier's
   outputs to between about 1.9 and 4.3 V, above vdd, and they recover
   through the 32 kohm loads, with the downward kick inside the decision
   (``quantizer``, scratch waveforms). The loop_delay bench does not see it,
   because its watcher quantizers are not clocked. It is not repaired yet.

Second circuit: whole circuit
-----------------------------

Conversion cost blamed on the common-mode repair
   The conversion read 6.2 CPU-s a clock before the common-mode repair and
   12.1 after it, but the Newton iterations a clock (987) were the same in a
   run at 18.1 CPU-s a clock on a busier machine. Back-to-back 8-clock runs
   gave 8606 iterations on the old circuit and 9109 on the new one, so the
   repair added about 6% of iterations and the rest was load. The rate
   table now lists the iterations a clock, which load does not move.

Timestep too small at clock 141
   The tt conversion stopped at 1.13405 us, at the end of a falling clock
   edge, on the Q DAC's supply ammeter. Between edges the DAC draws a few nA,
   and a 0 V ammeter makes that current an unknown of its own that must
   converge to abstol (1 pA), which the short steps after the edge never
   reached. Two DAC nodes (between Xp1 and Xp2, and between Xp10 and Xp11)
   were held only by leakage, because a PMOS passed a low level. The
   conversion deck now runs with abstol 1 nA, and the DAC's mode devices sit
   at the rail, so no inner node of its drivers floats.

chgtol set the time step
   Nearly every device charge is below 1e-14 C, so the charge tolerance, not
   reltol, set the truncation error that places the time points. With
   chgtol 1e-13 and trapezoidal integration the conversion takes 406 Newton
   iterations a clock against 987, and its states stay within 3.46 mV of a
   reltol 1e-5 run over 32 clocks (``make accuracy``). The old setting
   (gear, default chgtol) had drifted to 178 mV on the repaired circuit,
   because one decision at clock 30 fell the other way.

Slow operating points at ss_cold
   Each code of the trim search took 950 to 1050 CPU-s at ss_cold against
   about 20 elsewhere, because every AC run found its operating point from
   zero by dynamic gmin stepping, and at -40 C many nodes are held only by
   leakage. The search now finds a first operating point with
   rshunt = 1e12, and every deck after it starts from ``.nodeset`` lines of
   the last one, with no shunt in any measured run. One code costs about
   16 CPU-s at ss_cold (code 7 38 CPU-s with its seed).

KLU finds no operating point for the whole circuit
   With hold asserted and KLU, ngspice reported singular matrices on
   flip-flop and filter nodes, then gmin stepping, source stepping and the
   transient start all failed. KLU's default pivot threshold let pivots
   vanish on nodes held only by leakage, and it refused the ``.nodeset``
   lines of lsdn's supply ammeters, whose nodes hold no device because lsdn
   never uses vdd. The conversion now runs KLU with pivrel 0.1, lsdn gets no
   ammeter, and the operating point starts from the ``.nodeset`` lines of a
   SPARSE run with rshunt, because KLU still finds none from zero at
   ss_cold. Over 32 clocks at tt and ss_cold the states lie 0.86 and
   0.97 mV from a reltol 1e-5 run, as SPARSE's do, with the same 465 and
   474 Newton iterations a clock, and a clock costs 0.79 to 0.82 of
   SPARSE's CPU time beside it at tt (``make accuracy``, ``make rate``).

Reltol 3e-4 too loose
   Over 32 clocks the integrator states at reltol 3e-4 were 15.0 mV from a
   reltol 1e-5 run (30.0 mV at 1e-3), against the 10 mV the conversion
   allows, so the conversion runs at reltol 1e-4 (5.8 mV, ``make accuracy``).
   A trtol of 30 cut the time points by a third but flipped a bit within 32
   clocks (states 187 mV apart), so trtol stays at its default. The accuracy
   study now judges the states only up to the first decision that differs,
   because the loop is chaotic. With KLU, reltol 3e-4 takes 0.77 to 0.82 of
   the Newton iterations and stays within 2.6 mV at tt, but at ss_cold it
   flips the decision at clock 7, on a Y that is 8.5 mV from zero at the
   clock pin's edge and crossed zero 0.65 ns before it. That is more than
   the 2 mV within which a flip is allowed, so reltol stays at 1e-4.

Start-up judged against its own end
   The first start-up bench compared each node with its own final value, so
   a stuck node passed. Nodes are now judged against vcm +- 20 mV and bias
   lines against +-1% of an operating point at full supply, and a case with
   a node stuck at 0.3 V must fail (tests/test_startup.py).

Loop delay of 1.06 Ts
   The loop_delay bench reads 1.063 Ts at tt from the sampling edge to the
   turn of the ramp at the preamplifier output, against the 0.4 Ts budget.
   The same measurement on the ideal complex filter of the model's
   parameters, driven open loop by a DAC delayed by 1.28 or 3.2 ns, returns
   that delay within 40 ps (tests/test_ramp.py), so the reading is not an
   artefact of stage 2 or of the DAC-to-Y path. The DAC midpoint comes
   1.26 ns after the edge, so about 6.4 ns lie between the DAC output and Y.
   gd accounts for about 0.8 ns of it at 62.5 MHz (gm_ac), but its
   small-signal lag is not the cause (see the next note).

gd slews after each DAC step
   gd alone at tt, driven by a 0.9 V differential square wave through
   300 ohm with its outputs held at vcm (scratch run), first kicks about
   19 uA the wrong way and then ramps at about 5 uA/ns, so its output
   crosses zero 2.3 ns after the input and is still 20% short 6 ns after
   it. Each follower's drain is pulled up only by the 1.5 uA follower
   current against about 115 fF of feedback, output and CM copy gates,
   and the input step reaches that node through the follower's
   gate-drain capacitance the wrong way. The small-signal lag of gm_ac
   does not show either effect. gd's followers now run at 6 uA and are
   40 um wide, its copies are 0.45 um long, and an off NMOS on each drain,
   gated by the opposite input, cancels the follower's gate-drain charge.
   gd then settles to 90% in 1.4 ns at tt, 1.7 at ss_hot and 1.1 at
   ss_cold with no wrong-way kick (scratch step deck), its delay at
   62.5 MHz falls from 0.805 to 0.181 ns (``gm_ac``), and the total loop
   delay from 1.063 to 0.661 Ts at tt (``loop_delay``). At 10 uA with the
   old 10 um follower, rp fell to 0.33 V at ss_cold, onto the edge of the
   sinks' saturation, and gd's gm error reached 4.9% (``gm_dc``), so the
   follower was widened. The wide follower alone kicked 22 to 27 uA the
   wrong way, which the neutralizers remove. A larger i1 with isrc kept
   at i1 + if0 took if0 away at code 31, because the sink follows the code
   and i1 does not, so isrc is now (1.21 iR31 + i1) / 0.88. A neutralizer
   with m=0 makes the matrix singular, so every other cell carries a
   0.3 um pair. gm1, gm2 and the DAC-to-Y path now run at 0.94 of their
   values into an Rsum of 5.32 kohm, which keeps Y and pays for gd's
   extra current (``filter_op`` 1.835 to 1.832 mA at tt).

DAC-to-Y path at half its value
   The path was sized as a 0.091 divider into 30.3 kohm, 3 uS, but each
   side of Y sees only half of the differential DAC step, so it gave
   1.51 uS in the convention of the gm cells (a DC run with Y held at
   vcm). It is now one rppd from each DAC output to the opposite Y node,
   with no divider: 55.5 kohm for 9.0 uS by the same run, and 59 kohm
   (8.5 uS) since gm1, gm2 and the path run at 0.94 of their values.

DAC-to-Y path sized one decision late
   The model delayed the DAC-to-Y path by the whole loop delay, so past
   one clock it showed the decision before the newest one, while on
   transistors the path lags only by the quantizer and the preamplifier
   (about 2 ns at tt). At 1.1 Ts the model therefore gained only 1 to
   3 dB from 6 to 10 uS. The model now carries gd's share of the delay
   apart (gd_delay), and the study sizes the path for the worst image
   over 0.4 to 1.2 Ts of total delay. It chose 9 uS, which keeps the
   image-bin noise 31.5 dB or more below the tone over that range on
   average, against 26.0 dB for 3 uS (doc/study.rst, ``make study``).

Whole-circuit operating point lost after the cell repairs
   After the gm cells' sinks were made exact and the DAC restacked, the
   conversion deck's operating point with hold asserted failed dynamic and
   true gmin stepping, source stepping and the transient start at tt, and
   the node voltages went to NaN. With rshunt 1e12 it converges by gmin
   stepping, and from that run's ``.nodeset`` lines the true operating point
   (no shunt) takes 34 iterations. The modulator, rate and accuracy decks now
   seed their operating point this way, as the trim search does.

Image rejection of the first full records
   The first 576-clock records on transistors (CI run of 4cf12a0) read 25.59 dB
   of image rejection at tt, 23.19 at ss_hot, 22.88 at ss_cold and 24.21 at
   ff_hot, against 30 dB at tt. This matches the model at the measured
   1.06 to 1.1 Ts of loop delay (24.7 dB on average without the DAC-to-Y
   path), and at ss_hot the states peak at 0.50 and 0.59 V, past the
   filter's linear range, as the model's do at that delay. The cause is the
   loop delay, not the spectrum or the record.

Tone read 1 dB high
   The same tt record reads the -6 dBFS tone at -4.97 dBFS. The ideal
   model reads -6.04 dBFS, and -4.94 with gd at 0.874 of its value, so the
   measurement is right. In that record gd's slewing left it 31.1 uA of
   in-band current per DAC step against 35.4 uA settled (0.879, stage-1
   current balance on the record's states and bits), and the loop raised
   the tone in the bit stream by the same 1.1 dB. The DAC's own full scale
   (0.893 V) and gd against g1 at 4.1 MHz (39.66 against 39.46 uS, gm_ac)
   account for less than 0.1 dB. gd's faster followers are the fix.

Kick deck's operating point at tt
   In the same run the kick deck's operating point at tt failed every
   stepping method, as the conversion deck's had, because hold holds some
   nodes only by leakage. The kick deck now starts from the ``.nodeset``
   lines of a run with rshunt 1e12, through the same seeding code as the
   conversion and the trim search, and its tt operating point takes about
   40 iterations (``kick``).

Kicked oscillation runs away at ss_hot
   Once gd delivered its full current, the two-clock kick reached the
   0.27 V that the plan asks for, and at ss_hot the kicked oscillation
   then grew to about 0.97 V, where gc and every cell on the node
   compress, so it rotated at 3.254 MHz against a centre of 4.071 MHz
   (``kick``, code 6). The same circuit with the kick bench's earlier,
   unseeded start reads the same, so the bench is not the cause. At tt and
   ff_hot the amplitude holds at 0.26 V. Before gd's repair the ss_hot
   amplitude was already 0.348 V, so the sustaining cell's soft clamp was
   near its limit there. It is not repaired yet. A cell that regulates its
   own amplitude (peak and trough comparators against a threshold string
   centred on the node's common mode, driving the cross pair's tail through
   an integrator) held 0.186 to 0.209 V on a 2 pF test node at every corner
   and loss, but inside the filter at ss_hot the kicked ring still reached
   1.2 V and held 1.06 V with the cell's tail at its least (rotation 23.5%
   slow). A damping pair that took the whole tail still left 0.95 V, so at
   that amplitude the stage-1 node sustains the ring by itself, and the cell
   must stop the first overshoot, not only regulate the settled ring. At tt
   the same cell let the ring overshoot to 0.79 V before it settled at
   0.20 V, because its integrator rests far above its working level, and at
   ss_cold the ring held about 0.9 V and rotated 15.5% slow, where the
   second circuit's cell reads 0.67%. That cell was not kept.

Conversion stopped at the bench's own deadline
   The conversions made before landing stopped at 94% of the record,
   because benches/modulator.py stops ngspice at its own budget (74
   minutes) and only signoff's minutes had been raised to 95. Both were
   then set to 95 and 94 minutes, and the CI run of 38165a4 finished every
   corner in 4710 to 4864 CPU-s.

Conversion past its deadline under CI's load
   On the machine that lands changes, CI of 9c3ab4b failed after 5685 s
   with the spec group failed. The part of its log on record names no row,
   but the local CI run of the same tree finished its conversions in 5042
   to 5268 s of the modulator bench's 5640 s, so a busier machine most
   likely stopped one and lost its image row. KLU (see above) cuts the CPU
   time a clock by about a fifth at the same accuracy, but under the full
   load of a local CI run the conversions still ran at 6.7 to 7.2 clocks a
   minute, 80 to 90 minutes for 576 clocks. The deadline is therefore 105
   minutes in signoff and 104 in the bench, which leaves about a fifth of
   margin and keeps CI inside its 120 minutes. The cause, the full-swing
   stages of the quantizer chain, is not cut yet. It struck again in CI
   of 1a0309d, which did not finish within its 7200 s: the tt conversion
   stopped at its deadline after 5796 s with 4.30 of its 4.63 us
   simulated, where the CI run of 5ebafcf, the same circuit, took 4330
   CPU-s. The solver levers are spent: over 32 clocks chgtol 3e-13 and
   reltol 3e-4 each cut the Newton iterations to about 0.78, but each
   changes a decision at tt on a Y 12.8 mV from zero (``make accuracy``,
   local runs).

Time points set by separate full-swing edges
   The quantizer chain, not the filter, places the conversion's time points.
   Scratch schematic decks at tt, made from the rate study's deck and run
   over 16 clocks (clocks 4 to 16 counted), gave 86 accepted points and 482
   Newton iterations a clock for the whole circuit, and 89 and 501 with the
   filter replaced by sine sources and RC loads at Y and the DAC outputs.
   Taking blocks out of that stub left 78 points and 422 iterations without
   the DACs, 70 and 353 without the latches, 62 and 275 without the
   comparators too, and 64 and 276 with the clock lsup alone driving fixed
   loads. The lsup in a deck of its own takes the same 64 points. There,
   sharper outputs (output NMOS 4 to 6 um) raised it to 71 to 77 points and a
   stronger cross- coupled pair left it unchanged. In the whole circuit the
   same resizes and wider comparator reset devices stayed within 3% of the
   count, and an ideal smooth 40 ps clock at the quantizers raised it to 104
   points. On the lsup deck gear took 32% more points and xmu 0.3 and 0.4
   moved them by under 2%, and in the whole circuit a 1 ns step limit moved
   them by under 1%. Each full-swing edge that falls apart from the others
   costs 10 to 15 points, whatever its slope, so the cut needs fewer separate
   full-swing events after each clock edge, for example an lsup whose two
   sides switch together, and not sharper or slower edges. That redesign of
   the chain is not made yet.

Slow factoring at ss_cold
   node_cap ran past its 10 minutes at ss_cold, and the kick transient
   took 3273 CPU-s there, 2776 of them in matrix factoring. Each of
   node_cap's four AC analyses solves its operating point afresh, at
   165 CPU-s each, 134 of them factoring. At -40 C the pivots of nodes
   held only by leakage most likely fall under ngspice's default pivot
   threshold (1e-13), so the factoring is redone. With pivtol 1e-18
   node_cap takes 76 CPU-s at ss_cold and the kick transient 410, with
   figures unchanged to the last printed digit on the same netlist at tt.
   filter_op ran past its 20 minutes at ss_cold for the same reason, and
   with pivtol 1e-18 it finishes in under 4 minutes with its tt figures
   unchanged. In the conversion deck pivtol changes neither the time points
   nor the CPU time a clock (5.98 and 6.10 s at ss_cold, ``make rate``).
   The loop_delay bench ran past its 30 minutes at ss_cold in the CI run
   of fcdaf75 for the same reason; with pivtol 1e-18 it finishes there in
   about 22 CPU-minutes (local run), and its tt figures are unchanged.

First circuit: quantizer, DAC and level shifters
------------------------------------------------

Level-shifter delay
   ``lsup`` with three output inverters took 380 ps at tt and 730 ps at
   ss_cold (ls_shifters bench). Each hv inverter costs about 85 ps, and a
   6 um pull-down driven from a 1.2 V gate was weak. The pull-down is now
   14 um with 0.8 um cross-coupled PMOS and one 4u/8u inverter from the fast
   node: 262 ps at tt, 447 ps at ss_cold.

Preamplifier gain
   With 4u/0.5u diode loads the gain was 3.2, under the 4 required, because
   the load-to-input gm ratio was too high. The loads are now W/L = 4 (4u/1u)
   and the gain is 5.26 at tt (quantizer bench).

Preamplifier bandwidth read through the Y network
   The first quantizer bench read 135 MHz because it measured from the
   source, so the Rsum pole was counted, and both paths shared one Y network.
   The gain is now read at the preamplifier pins and each path has its own
   Y network.

Latch select lines overlapped
   The latch outputs crossed about 120 ps apart because the side not being
   written rose through the weak keeper PMOS, so the DAC's plus and minus
   gates were on together. PMOS pull-up writes on the opposite side, gated by
   the data complement and the delayed clock, now switch both sides within
   about 5 ps.

DAC edge followed the comparator's decision time
   With the latch clock only 556 ps after the clock pin, a 0.5 mV decision
   finished at 565 to 574 ps and the DAC edge moved 40 to 50 ps with abs(Y).
   The latch-clock chain now uses L = 0.6 um inverters, which puts the latch
   clock near 740 ps, and the edge moves 1.9 ps at tt (quantizer bench). At
   ss_hot the margin was then only 44 ps (30 ps of edge shift); a 10 um
   comparator tail and 4 um regenerative NMOS raised it to about 100 ps and
   the shift is 14 ps.

Comparator offset
   A 20u x 0.5u preamplifier pair gave a 3-sigma offset of 13.4 mV at Y
   (quantizer_offset bench, 10 samples), because an hv NMOS mismatches by
   about 7 mV um. A 32u x 0.5u pair with 4u x 1u loads gives 11.75 mV. This
   is still above the 10 mV budget and stays open: every further step costs
   loop delay through input capacitance or a later latch clock.

First circuit: loop filter
--------------------------

Operating point latched low
   The first filter settled with every integrator node at 0.17 V, because
   each transconductor's output sinks were fixed from nbias, so a cell whose
   input was out of range still pulled its node down. Each cell's output
   sinks now mirror a common-mode copy of its own feedback current, so a cell
   that carries no current sinks none.

gc nonlinearity from the feedback device
   gc's incremental gm moved 2.2 to 3.5% over +-0.45 V because the feedback
   device's drain followed the source node while the output copies sat still.
   The feedback device is now cascoded like the copies, and gc_lin reads
   0.24% at code 16 and 1.01% at the worst code at tt.

Common-mode offsets
   The integrator common modes sat up to 0.2 V off vcm, and moved 0.3 V on
   entering calibration, because the CMFB carried 15 to 25% of the output
   current and the sustaining cell drew 12 uA from each node. The cells now
   sink 95% of their own current, and the sustaining cell has matched PMOS
   sources steered with its pairs.

Common-mode loop margin
   The stage-1 CM loop had 3.5 to 33 degrees of margin, because the large
   CMFB share gave it too much loop gain. A small sink share (0.55 um) gives
   87 degrees at tt (loops bench).

Loop margins read wrong by up to 360 degrees
   Breaking probes placed at the same time coupled through shared bias lines
   and the 50 ohm vcm source. Each probed loop in the loops bench now has its
   own bias block and an ideal vcm.

Sustaining-cell mode capacitance
   The steering gate sat at 3.18 V, so its cascode switched the inner node
   onto the output and the stage-1 capacitance moved 15.3 fF between modes.
   Two diodes in place of three put the gate at 2.05 V (4.4 fF). Raising the
   cross-pair tail to 7 uA, which was needed for 13 uS of negative
   conductance, brought it back to 5.8 fF, which is still above the 4 fF
   rule and stays open (node_cap bench).

Stage-2 dummy overcompensated
   Stage 2 carried 16.7 fF more than stage 1 with a gd-like output dummy. The
   dummy was removed and 10 fF added on stage 1; the stages now differ by
   0.2 fF in conversion (node_cap bench).

Filter power
   The filter draws about 2.0 mA at tt (operating point), against 1.42 mA
   budgeted for transconductors, CMFB and bias, because each cell costs about
   2 i1 + 6.5 if0 with its ratio-2 output copies, two source sinks and the
   common-mode copy, and gc's feedback current is sized for code 0, where its
   resistor current is 1.43 times the nominal. With the quantizer chain
   (about 0.47 mA) the core draws 8.2 mW at 3.3 V over clocks 6 to 12 of a
   conversion cut to 12 clocks at code 16, over the 7 mW row. This is not
   fixed yet.

gm1 and gm2 clip at code 4
   Both feedforward cells clip over +-0.45 V at code 4, where ss_hot is
   expected to land, because their feedback currents are sized for code 16
   (gm_dc bench, 77% error at code 4). About 25 and 16 uA would be needed.
   Not fixed yet.

Start-up not shown
   From a supply ramp the integrator common modes were still at 0.26 to
   0.48 V after 3 us, and the 12 us start-up run did not finish in 34
   minutes. The cause is not found yet.

First circuit: whole circuit
----------------------------

No operating point for the free loop filter
   ngspice finds no operating point for the loop filter with its integrators
   free: gmin stepping and source stepping both fail at tt, and the whole
   circuit then falls back to a transient operating point that stops with
   "timestep too small". The integrators are lossy only through g2 (3.5 uS),
   so Newton's iterations wander among saturated states. Every
   whole-circuit bench now holds the eight integrator nodes at vcm for the
   operating point: the transient benches with ``.ic`` (released at t = 0),
   and the centre-frequency bench with a differential source on each node
   pair, which it also uses to read the stage admittances.

Conversion too slow for the sign-off
   The whole circuit holds about 1300 PSP devices, 200 of them the code
   inverters of the twenty degeneration arrays. At tt the transient needs
   about 260 accepted time points and 1300 Newton iterations a clock, about
   34 CPU-seconds a clock (12 clocks in 412 s), so the 576-clock conversion
   would take about 5.5 hours against the bench's 20 minutes. The step
   limit is not the cause, because 50 ps and 0.5 ns gave the same rate. Not
   fixed yet: the clock edges and the comparators' regeneration set the
   steps, and the device evaluations take three quarters of the time, so
   the next steps are fewer devices (one set of code complements for all
   the arrays) and a leaner quantizer chain.

Kick test too slow
   The kick bench's 2048-clock calibration-mode transient of the whole
   circuit, with the clock stopped and a 2 ns step limit, did not finish
   inside its 60 minutes at tt, so the kicked rotation has not been measured
   yet. The trim search before it (node admittances at six to eight codes)
   takes about two minutes a code. Not fixed yet.

Loop-delay bench reads no ramp
   The loop_delay bench forces each quantizer's Y, lets its DAC drive the
   filter, and fits lines to the filter's Y at a second, idle quantizer's
   preamplifier. At tt that output sat near zero for several clocks and then
   jumped by more than 1 V, not the expected triangle, so the fits stopped
   ("the ramp does not turn") and the total loop delay is not measured yet.
   The forced DAC itself switched 1.0 to 1.5 ns after the clock pin, in line
   with the quantizer bench's 1.18 ns. The cause (the idle preamplifier's
   load or the filter's own response) is not found yet.
