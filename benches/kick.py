#!/usr/bin/env python3
"""Kick bench: the whole circuit in calibration mode, kicked and left to rotate."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from circuit import (EDGE, PERIOD, TOP_PORTS, VCM, check_ports, code_sources, header,  # noqa: E402
                     hold_source, operating_point_control, pin, supplies)
import centre  # noqa: E402
import model  # noqa: E402

from meas import read_named, rotation  # noqa: E402

RELEASE_CLOCKS = 1
SETTLE_CLOCKS = 16
KICK_CLOCKS = 2
WAIT_CLOCKS = 64
WINDOW_CLOCKS = 2048
STEP = 2e-9

# stop ngspice a minute before signoff's limit (minutes = 60 in signoff/durqan.toml)
BUDGET_S = 59 * 60

# At -40 C the pivots of nodes held only by leakage fall below the default pivtol (1e-13), and
# factoring took 2776 of the 3369 CPU-s of the ss_cold transient. With pivtol 1e-18 it takes 70
# of 407 CPU-s.
PIVTOL = 1e-18


def kick_deck(corner, code, operating_point=False, nodeset=None, shunt=False):
    """The IP with its clock stopped, in calibration mode, kicked by the I DAC for two clocks.

    As in the conversion deck, operating_point stops after the operating point (op.raw), nodeset
    names a file of .nodeset lines to start from, and shunt adds rshunt for a seeding run.
    """
    check_ports("durqan_analog", TOP_PORTS)
    vddd = corner["vddd"]
    release = RELEASE_CLOCKS * PERIOD
    kick_at = (RELEASE_CLOCKS + SETTLE_CLOCKS) * PERIOD
    stop = kick_at + (KICK_CLOCKS + WAIT_CLOCKS + WINDOW_CLOCKS) * PERIOD
    options = {"pivtol": PIVTOL}
    if shunt:
        options["rshunt"] = 1e12
    lines = [header(corner, "durqan kick test", options=options)]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += [supplies(corner), code_sources(code, vddd)]
    lines += [
        "* calibration mode, hold released after the operating point, kick of two clocks",
        pin("cal", vddd), hold_source(vddd, release),
        pin("kick", f"pulse(0 {vddd} {kick_at} {EDGE} {EDGE} {KICK_CLOCKS * PERIOD - EDGE} 1)"),

        "* clock stopped low, so only the filter moves",
        "Vclk clks 0 0", "Rclk clks clk 50",

        "* inputs at the common mode",
        f"Vin ins 0 {VCM}",
        "Rip ins inip 1k", "Rin ins inin 1k", "Rqp ins inqp 1k", "Rqn ins inqn 1k",

        "Xdut vdd vddd 0 inip inin inqp inqn vcm vrefp vrefn ibias clk hold cal kick",
        "+ code4 code3 code2 code1 code0 qi qq durqan_analog",
        "",
    ]
    if operating_point:
        return "\n".join(lines + operating_point_control())
    lines += [
        ".control",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(xdut.xfilt.s1ip) v(xdut.xfilt.s1in) v(xdut.xfilt.s1qp) v(xdut.xfilt.s1qn)",
        f"tran {STEP} {stop} 0 {STEP}",
        "rusage all",
        "let vi = v(xdut.xfilt.s1ip) - v(xdut.xfilt.s1in)",
        "let vq = v(xdut.xfilt.s1qp) - v(xdut.xfilt.s1qn)",
        "wrdata kick.txt vi vq",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def window_start():
    return (RELEASE_CLOCKS + SETTLE_CLOCKS + KICK_CLOCKS + WAIT_CLOCKS) * PERIOD


def kick(corner, folder, code, timeout_s=3600):
    """Rotation of the stage-1 nodes over the 2048-clock window after the kick."""
    started = time.time()
    nodeset = spice.seed(kick_deck(corner, code, operating_point=True, shunt=True), Path(folder) / "seed")
    timeout_s -= time.time() - started
    spice.run(kick_deck(corner, code, nodeset=nodeset), folder, "kick", timeout_s=timeout_s, progress=True)
    table = read_named(Path(folder) / "kick.txt", ["time", "vi", "vq"])
    return rotation.measure(table["time"], table["vi"], table["vq"], start=window_start())


def resonances(corner, folder, code):
    """Conversion-mode resonance of stage 1 and the centre (mean of both stages), in Hz."""
    run = Path(folder) / f"code_{code}"
    if not (run / f"y_{code}_1i.txt").exists():
        centre.centre(corner, folder, code)
    stages = centre.stage_resonances(run, code)
    return stages[1], (stages[1] + stages[2]) / 2


def figures(suffix, result, stage1, middle):
    spice.figure(f"freq_{suffix}_mhz", result["freq_hz"] / 1e6, 6)
    spice.figure(f"freq_first_{suffix}_mhz", result["freq_first_hz"] / 1e6, 6)
    spice.figure(f"freq_last_{suffix}_mhz", result["freq_last_hz"] / 1e6, 6)
    spice.figure(f"drift_{suffix}_pct", result["drift_pct"])
    spice.figure(f"amp_start_{suffix}_v", result["amp_start"])
    spice.figure(f"amp_end_{suffix}_v", result["amp_end"])
    spice.figure(f"stage1_{suffix}_mhz", stage1 / 1e6, 6)
    spice.figure(f"centre_{suffix}_mhz", middle / 1e6, 6)
    against_stage1 = 100 * (result["freq_hz"] / stage1 - 1)
    against_centre = 100 * (result["freq_hz"] / middle - 1)
    spice.figure(f"kick_vs_stage1_{suffix}_pct", against_stage1)
    spice.figure(f"kick_vs_centre_{suffix}_pct", against_centre)
    return against_stage1, against_centre


def main():
    corner = spice.corner()
    folder = corner["dir"]
    start = time.time()

    # trim code from the conversion-mode centre
    print("kick: trim search", file=sys.stderr, flush=True)
    best, law = centre.search(corner, folder / "centre")
    code = best["code"]
    spice.figure("code", code)
    stage1, middle = resonances(corner, folder / "centre", code)

    # the model's kicked rotation at that code, from block simulations at this corner
    print(f"kick: the model's kick test at code {code}", file=sys.stderr, flush=True)
    run = folder / "model"
    blocks = model.block_figures(corner, run)
    model.build("logic-bench", model.LOGIC)
    modelled = model.kicked_rotation(model.calibration_file(blocks, run / "calibration.params"), run)[code]
    spice.figure("model_freq_trim_mhz", modelled / 1e6, 6)

    # kicked rotation over the whole window at that code
    print(f"kick: kicked rotation at code {code}", file=sys.stderr, flush=True)
    result = kick(corner, folder / f"kick_{code}", code, timeout_s=BUDGET_S - (time.time() - start))
    _, against_centre = figures("trim", result, stage1, middle)
    spice.figure("kick_vs_centre_pct", abs(against_centre))
    spice.figure("freq_error_pct", 100 * abs(modelled / result["freq_hz"] - 1))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "kick")
