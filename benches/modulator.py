#!/usr/bin/env python3
"""Modulator bench: trim search, then the whole circuit converting a tone."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from circuit import (CLOCK_TO_OUTPUT, EDGE, PERIOD, STATES, TOP_PORTS, VCM, ammeter_top,  # noqa: E402
                     check_ports, code_sources, header, hold_source, operating_point_control, pin,
                     state_nodes, supplies)
import centre  # noqa: E402

from meas import bits, power, read_named, spectrum  # noqa: E402

CLOCKS = 576
RECORD = 512
TONE_HZ = 4.150e6
AMPLITUDE = 0.45          # -6 dBFS on a 0.9 V differential full scale
FIRST_EDGE = 10e-9
SAMPLE_AFTER = 4e-9       # read the capture flip-flops this long after their edge
STEP = 0.5e-9             # largest step; the clock edges set the small ones

# Over 32 clocks reltol 1e-4 keeps the states within 1 mV of a reltol 1e-5 run at tt and ss_cold
# with no decision changed. At 3e-4, and with chgtol 3e-13, a decision at tt flips on a Y
# 12.8 mV from zero at the clock pin's edge (doc/results/accuracy_tt.txt and accuracy_ss_cold.txt).
RELTOL = 1e-4

# Nearly every device charge is below chgtol, so chgtol, not reltol, sets the truncation error
# that places the time points. chgtol 1e-13 with trap took 0.43 of gear's Newton iterations
# with the states within 10 mV of a reltol 1e-5 run.
# Every supply ammeter is a branch current that must converge to abstol, and between edges the
# Q DAC draws a few nA: at the default 1 pA the short steps after a clock edge never converged
# ("timestep too small" at clock 141), so abstol is 1 nA, far below any block's current.
SOLVER = {"method": "trap", "chgtol": 1e-13, "abstol": 1e-9}

# KLU factors each time point in about three quarters of SPARSE's CPU time. With its default
# pivot threshold its pivots vanish on nodes held only by leakage (a trim switch's source, an
# rppd contact in the bias replica), so it runs with pivrel 0.1. It still finds no operating
# point from zero at ss_cold, so the seeding run, with rshunt, stays on SPARSE, and the
# conversion starts from its .nodeset lines.
KLU = True
KLU_OPTIONS = {"pivrel": 0.1}

# Stop ngspice a minute before signoff's limit (minutes = 105 in signoff/durqan.toml). A
# conversion takes about 80 minutes beside the rest of CI on 8 cores, and CI must end within 120.
BUDGET_S = 104 * 60

# supply and reference sources: name, node, source
SOURCES = [("vdd", "vdd", "vdd"), ("vddd", "vddd", "vddd"), ("vcm", "vcms", "vcm"),
           ("vrefp", "vrefps", "vrefp"), ("vrefn", "vrefns", "vrefn"), ("vclk", "clks", "vclk")]
BLOCKS = {"xbias": "bias", "xfilt": "filter", "xqi": "quantizers", "xqq": "quantizers",
          "xdi": "dacs", "xdq": "dacs", "xloi": "shifters_out", "xloq": "shifters_out"}


def stop_time(clocks=CLOCKS):
    """End of the run: one clock after the last decision, so that its capture can be read."""
    return FIRST_EDGE + (clocks + 1) * PERIOD


def conversion_deck(corner, code, folder, clocks=CLOCKS, reltol=RELTOL, operating_point=False, solver=None,
                    nodeset=None, shunt=False, klu=None, phase_deg=0.0):
    """The whole circuit converting the tone; writes its ammeter copy of the top into folder.

    With operating_point, the deck stops after the operating point, writes it into op.raw and
    so can be timed. solver replaces SOLVER's options. nodeset names a file of .nodeset lines to
    start the operating point from, and shunt adds rshunt for a first, seeding operating point.
    klu replaces KLU, and phase_deg advances the tone's phase at the first edge.
    """
    check_ports("durqan_analog", TOP_PORTS)
    folder.mkdir(parents=True, exist_ok=True)
    top, ammeters = ammeter_top(folder)
    vddd = corner["vddd"]
    stop = stop_time(clocks)
    side = AMPLITUDE / 2
    release = FIRST_EDGE + CLOCK_TO_OUTPUT
    klu = KLU if klu is None else klu
    options = dict(SOLVER if solver is None else solver)
    if klu:
        options.update(KLU_OPTIONS)
    if shunt:
        options["rshunt"] = 1e12
    lines = [header(corner, "durqan conversion of a quadrature tone", levels=("filter", "quantizer"),
                    reltol=reltol, klu=klu, options=options)]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += ["* the top with an ammeter in each instance's vdd, written by the bench into its run folder",
              f".include {top}",
              supplies(corner), code_sources(code, vddd)]
    lines += [
        "* conversion mode, hold released one register delay after the first rising edge",
        pin("cal", 0), pin("kick", 0), hold_source(vddd, release),

        "* clock with real edges through 50 ohm, first rising edge at the tone's phase zero",
        f"Vclk clks 0 pulse(0 {vddd} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "Rclk clks clk 50",

        "* quadrature tone, I = cos and Q = sin from the first edge, 1 kohm per side",
        f"Vip ips 0 sin({VCM} {side} {TONE_HZ} {FIRST_EDGE} 0 {90 + phase_deg:g})", "Rip ips inip 1k",
        f"Vin ins 0 sin({VCM} {-side} {TONE_HZ} {FIRST_EDGE} 0 {90 + phase_deg:g})", "Rin ins inin 1k",
        f"Vqp qps 0 sin({VCM} {side} {TONE_HZ} {FIRST_EDGE} 0 {phase_deg:g})", "Rqp qps inqp 1k",
        f"Vqn qns 0 sin({VCM} {-side} {TONE_HZ} {FIRST_EDGE} 0 {phase_deg:g})", "Rqn qns inqn 1k",

        "* the IP",
        "Xdut vdd vddd 0 inip inin inqp inqn vcm vrefp vrefn ibias clk hold cal kick",
        "+ code4 code3 code2 code1 code0 qi qq durqan_analog",

        "* capture flip-flops on their own supply, reset while hold is asserted",
        f"Vff vff 0 {vddd}",
        pin("ffreset", f"pwl(0 0 {release} 0 {release + EDGE} {vddd})"),
        "Xffi qif qifb clk qi ffreset vff 0 sg13g2_dfrbp_1",
        "Xffq qqf qqfb clk qq ffreset vff 0 sg13g2_dfrbp_1",
        spice.stdcells(),
        "",
    ]

    # save only what the figures need
    nodes = state_nodes()
    saved = ["v(qif)", "v(qqf)"] + [f"v({node})" for node in nodes]
    saved += [f"v(xdut.y{path}{side})" for path in "iq" for side in "pn"]
    saved += [f"v({node}) i({source})" for _, node, source in SOURCES]
    saved += list(ammeters.values())
    if operating_point:
        return "\n".join(lines + operating_point_control()), list(ammeters)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += ["save " + " ".join(saved), f"tran {STEP} {stop}", "rusage all"]

    # name the vectors that the tables hold
    control += ["let qi = v(qif)", "let qq = v(qqf)"]
    for state in STATES:
        control.append(f"let {state} = v(xdut.xfilt.{state}p) - v(xdut.xfilt.{state}n)")
    for path in "iq":
        control.append(f"let y{path} = v(xdut.y{path}p) - v(xdut.y{path}n)")
    for name, node, source in SOURCES:
        control += [f"let v_{name} = v({node})", f"let i_{name} = i({source})"]
    for instance, vector in ammeters.items():
        control.append(f"let i_{instance} = {vector}")
    control += [
        "wrdata capture.txt qi qq",
        "wrdata states.txt " + " ".join(STATES),
        "wrdata levels.txt yi yq",
        "wrdata supplies.txt " + " ".join(f"v_{name} i_{name}" for name, _, _ in SOURCES)
        + " " + " ".join(f"i_{instance}" for instance in ammeters),
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines + control), list(ammeters)


def seed(corner, code, folder):
    """.nodeset lines for the conversion's operating point, from a SPARSE run with rshunt."""
    deck, _ = conversion_deck(corner, code, folder, operating_point=True, shunt=True, klu=False)
    return spice.seed(deck, folder)


def power_figures(folder, instances, clocks=CLOCKS, record=RECORD):
    """Every source's power and each block's, averaged over the record."""
    stop = FIRST_EDGE + clocks * PERIOD
    start = stop - record * PERIOD
    names = [f"{kind}_{name}" for name, _, _ in SOURCES for kind in "vi"]
    table = read_named(folder / "supplies.txt", ["time"] + names + [f"i_{x}" for x in instances])
    t = table["time"]
    sources = {name: power.delivered(t, table[f"v_{name}"], table[f"i_{name}"], start, stop)
               for name, _, _ in SOURCES}
    blocks = {}
    for instance in instances:
        group = BLOCKS.get(instance, "shifters_in")
        blocks[group] = blocks.get(group, 0.0) + power.drawn(t, table["v_vdd"], table[f"i_{instance}"],
                                                             start, stop)
    return sources, blocks


def conversion_bits(folder, vddd, clocks=CLOCKS):
    t, qi, qq = bits.read_capture(folder / "capture.txt")
    return bits.read_bits(t, qi, qq, FIRST_EDGE, PERIOD, clocks, SAMPLE_AFTER, vddd)


def state_peaks(folder, clocks=CLOCKS, record=RECORD):
    """Largest stage-1 and stage-2 state magnitude over the record, on the continuous waveform."""
    table = read_named(folder / "states.txt", ["time"] + STATES)
    inside = table["time"] >= FIRST_EDGE + (clocks - record) * PERIOD
    return (float(np.max(np.hypot(table["s1i"][inside], table["s1q"][inside]))),
            float(np.max(np.hypot(table["s2i"][inside], table["s2q"][inside]))))


def main():
    corner = spice.corner()
    folder = corner["dir"]
    start = time.time()

    # trim search from block simulations at this corner
    print("modulator: trim search", file=sys.stderr, flush=True)
    best, law = centre.search(corner, folder / "trim", extra=(16,))
    code = best["code"]
    spice.figure("code", code)
    spice.figure("fc_trim_mhz", best["freq_hz"] / 1e6, 6)
    spice.figure("fc_untrimmed_mhz", law[16] / 1e6, 6)

    # whole circuit at that code
    run = folder / "conversion"
    nodeset = seed(corner, code, folder / "seed")
    deck, instances = conversion_deck(corner, code, run, nodeset=nodeset)
    print(f"modulator: conversion at code {code}, reltol {RELTOL:g}", file=sys.stderr, flush=True)
    cpu_before = spice.cpu_seconds()
    try:
        spice.run(deck, run, "conversion", timeout_s=BUDGET_S - (time.time() - start), progress=True)
    except spice.Timeout as stopped:
        done = (stopped.progress - FIRST_EDGE) / PERIOD
        spice.figure("conversion_clocks_done", done)
        if done > 1:
            spice.figure("cpu_per_clock_s", stopped.cpu / done)
        raise
    cpu = spice.cpu_seconds() - cpu_before

    # spectrum of the captured bits
    i_bits, q_bits = conversion_bits(run, corner["vddd"])
    np.savetxt(folder / "bits.txt", np.column_stack([i_bits, q_bits]), fmt="%d")
    result = spectrum.measure(i_bits, q_bits, clocks=CLOCKS, record=RECORD)
    spice.figure("image_db", result["image_db"])
    spice.figure("tone_dbfs", result["tone_dbfs"])
    spice.figure("sndr_db", result["sndr_db"])

    # power of every source and each block over the record
    sources, blocks = power_figures(run, instances)
    spice.figure("power_mw", 1e3 * power.total(sources, [name for name, _, _ in SOURCES]))
    for name, value in sources.items():
        spice.figure(f"power_mw_{name}", 1e3 * value)
    for name, value in sorted(blocks.items()):
        spice.figure(f"block_mw_{name}", 1e3 * value)

    peak1, peak2 = state_peaks(run)
    spice.figure("v1_peak_v", peak1)
    spice.figure("v2_peak_v", peak2)
    spice.figure("conversion_cpu_s", cpu)
    spice.figure("cpu_per_clock_s", cpu / CLOCKS)
    spice.figure("bench_wall_s", time.time() - start)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "modulator")
