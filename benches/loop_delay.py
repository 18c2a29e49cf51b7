#!/usr/bin/env python3
"""Loop-delay bench: sampling edge to the turn of the ramp at Y and at the preamplifier output."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from circuit import (CLOCK_TO_OUTPUT, EDGE, PERIOD, VCM, bias_lines, check_ports, FILTER_PORTS,  # noqa: E402
                     header, hold_source, state_nodes, supplies)
from meas.ramp import (dac_midpoint, lag_at_half_rate, swing_ratio, synchronous_average, turn_time,  # noqa: E402
                       without_slow_part)

CODE = 16
CLOCKS = 24
FIRST_EDGE = 10e-9
DRIVE = 0.05              # differential Y forced at the deciding quantizer
MIN_GAIN = 2              # least ramp gain from Y to the preamplifier output (its small-signal gain is over 4)

# At -40 C the pivots of nodes held only by leakage fall below the default pivtol (1e-13), and
# factoring held the ss_cold transient past the bench's 30 minutes, as in the kick bench.
PIVTOL = 1e-18


def clock_edges():
    """Rising edges of the clock. The first period is half a clock, so that the first dac level
    after hold is released lasts about half a step and the stage-1 triangle is centred on zero."""
    return [FIRST_EDGE] + [FIRST_EDGE + PERIOD / 2 + k * PERIOD for k in range(CLOCKS)]


def clock_source(vddd, edges):
    points = ["0 0"]
    for rise in edges:
        start = rise - EDGE / 2
        fall = rise + min(PERIOD / 4, PERIOD / 2 - EDGE) if rise == edges[0] else rise + PERIOD / 2 - EDGE / 2
        points += [f"{start:.4e} 0", f"{start + EDGE:.4e} {vddd}", f"{fall:.4e} {vddd}", f"{fall + EDGE:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def forced_y(edges, high, low):
    """Forced Y: the latch's reset level at the first edge, then a flip at every later edge.
    Each value is set 1.5 ns after the edge before the one that samples it."""
    levels = [low] + [high if k % 2 == 1 else low for k in range(1, len(edges))]
    points = [f"0 {levels[0]}"]
    for k in range(1, len(edges)):
        change = edges[k - 1] + 1.5e-9
        points += [f"{change:.4e} {levels[k - 1]}", f"{change + 200e-12:.4e} {levels[k]}"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, edges):
    """Each path's quantizer decides a forced Y that flips every clock; its dac drives the filter,
    whose Y is watched at a second quantizer that is not clocked."""
    vdd, vddd = corner["vdd"], corner["vddd"]
    check_ports("filter", FILTER_PORTS)
    extra = " ".join(bias_lines())
    stop = edges[-1] + PERIOD
    lines = [header(corner, "durqan loop delay", options={"pivtol": PIVTOL}), supplies(corner)]

    # bias, filter in conversion with its inputs at vcm, code 16
    lines += [
        f"Xbias ibias nbias pbias {extra} vdd 0 bias",
        f"Xfilt ins ins ins ins dip din dqp dqn yip yin yqp yqn vcm {extra.split(' ', 3)[3]} "
        "cal calb holdh holdhb nbias pbias ncas pcas ntrk vdd 0 filter",
        f"Vin insrc 0 {VCM}", "Rin insrc ins 250",
        "Vcal cals 0 0", "Rcal cals cal 100", f"Vcalb calbs 0 {vdd}", "Rcalb calbs calb 100",
    ]
    for bit in range(5):
        high = (CODE >> bit) & 1
        lines.append(f"Vc{bit} c{bit}s 0 {vdd if high else 0}")
        lines.append(f"Rc{bit} c{bit}s c{bit} 100")
        lines.append(f"Vc{bit}b c{bit}bs 0 {0 if high else vdd}")
        lines.append(f"Rc{bit}b c{bit}bs c{bit}b 100")

    # clock and hold through their level shifters; hold is released on the first clock
    lines += [
        f"Vclk clks 0 {clock_source(vddd, edges)}", "Rclk clks clk 50",
        "Xls clk clkh clkhb vddd vdd 0 lsup",
        "Xwclk clkh 0 cparasitic C=40f", "Xwclkb clkhb 0 cparasitic C=20f",
        hold_source(vddd, edges[0] + CLOCK_TO_OUTPUT),
        "Xlh hold holdh holdhb vddd vdd 0 lsup",
    ]

    # forced Y and its quantizer, I and Q in phase from the latch's reset level; idle quantizers on the filter's Y
    # The idle quantizers' clock is held low, so that their comparators stay in reset as before a
    # sampling edge and no kickback hides the turn at the preamplifier output.
    half = DRIVE / 2
    for path in "iq":
        lines += [
            f"Vf{path}p f{path}p 0 {forced_y(edges, VCM + half, VCM - half)}",
            f"Vf{path}n f{path}n 0 {forced_y(edges, VCM - half, VCM + half)}",
            f"Rf{path}p f{path}p y{path}fp 5k", f"Rf{path}n f{path}n y{path}fn 5k",
            f"Xq{path} y{path}fp y{path}fn clkh clkhb holdh holdhb q{path} q{path}b nbias pbias vdd 0 quantizer",
            f"Xw{path} y{path}p y{path}n 0 vdd holdh holdhb w{path} w{path}b nbias pbias vdd 0 quantizer",
        ]
    # The dacs stay in zero mode while hold is asserted, so that stage 1 is released with no
    # differential charge and the gc resonator is not rung by the release. The dac-to-Y paths
    # load Y as in the top but take vcm, so that Y shows the main loop's delay alone.
    states = " ".join(f"v(xfilt.{node})" for node in state_nodes(""))
    lines += [
        "Xdi qi qib holdh holdhb 0 vdd vrefp vrefn vcm dip din vdd 0 dac",
        "Xdq qq qqb holdh holdhb 0 vdd vrefp vrefn vcm dqp dqn vdd 0 dac",
        "Xdyi vcm vcm yip yin c4b c3b c2b c1b c0b 0 dac_to_y",
        "Xdyq vcm vcm yqp yqn c4b c3b c2b c1b c0b 0 dac_to_y",
        ".control",
        "set num_threads=1",
        f"save v(clks) v(dip) v(din) v(yip) v(yin) v(xwi.ap) v(xwi.an) {states}",
        f"tran 10p {stop:.4e} 0 20p",
        "wrdata delay.txt v(clks) v(dip)-v(din) v(yip)-v(yin) v(xwi.ap)-v(xwi.an)",
        f"wrdata states.txt v(yip) v(yin) {states}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def report_states(path, vdd, edges):
    """Print each node pair's single-ended and differential range after hold is released, so that a
    filter that rails or slews shows where it does."""
    data = np.loadtxt(path)
    names = ["y_i", "s1i", "s1q", "s2i", "s2q"]
    if data.ndim != 2 or data.shape[1] != 2 * 2 * len(names):
        raise spice.BenchError(f"states.txt has shape {data.shape}")
    t = data[:, 0]
    after = t > edges[1]
    for k, name in enumerate(names):
        plus, minus = data[after, 4 * k + 1], data[after, 4 * k + 3]
        low, high = min(plus.min(), minus.min()), max(plus.max(), minus.max())
        common = (plus + minus) / 2
        difference = plus - minus
        railed = "  railed" if low < 0.3 or high > vdd - 0.3 else ""
        print(f"loop_delay: {name} nodes {low:.2f} to {high:.2f} V, common mode {common.min():.2f} to "
              f"{common.max():.2f} V, difference {difference.min():+.3f} to {difference.max():+.3f} V{railed}",
              file=sys.stderr, flush=True)


def main():
    corner = spice.corner()
    edges = clock_edges()
    folder = corner["dir"] / "delay"
    print("loop_delay: simulating", CLOCKS, "clocks", file=sys.stderr, flush=True)
    spice.run(deck(corner, edges), folder, "delay")
    data = np.loadtxt(folder / "delay.txt")
    if data.ndim != 2 or data.shape[1] != 8:
        raise spice.BenchError(f"delay.txt has shape {data.shape}")
    t, dac, y, pre = data[:, 0], data[:, 3], data[:, 5], data[:, 7]

    report_states(folder / "states.txt", corner["vdd"], edges)

    # dac midpoint after each edge of the second half
    edges_fitted = edges[CLOCKS // 2:-1]
    dacs = [dac_midpoint(t, dac, edge, PERIOD) for edge in edges_fitted]
    spice.figure("dac_ns", 1e9 * np.mean(dacs))

    # equivalent delay from the phase at half the clock rate, which needs no sharp turn
    periods = (len(edges_fitted) - 1) // 2
    start = edges_fitted[0]
    spice.figure("y_half_rate_ns", 1e9 * (np.mean(dacs) + lag_at_half_rate(t, dac, y, start, periods, PERIOD)))
    spice.figure("pre_half_rate_ns", 1e9 * (np.mean(dacs) + lag_at_half_rate(t, dac, pre, start, periods, PERIOD)))

    # turn of the ramp at Y and at the preamplifier
    # The response at half the clock rate is rounded and only tens of millivolts at Y, so each
    # waveform loses its slow part and is reduced to its median period first; the turn is then
    # the extreme of that ramp. Y is the negative integral of the DAC, so a rising DAC step
    # ends a rising ramp. A window of 2 Ts from half a clock before the edge holds one turn of
    # each sign.
    y_min, y_max = y[t > edges_fitted[0]].min(), y[t > edges_fitted[0]].max()
    ty, y = without_slow_part(t, y, PERIOD)
    tp, pre = without_slow_part(t, pre, PERIOD)
    at_y, pre_periods, gains = [], [], []
    for edge in edges_fitted[:2]:
        rising = np.interp(edge + 0.9 * PERIOD, t, dac) > np.interp(edge, t, dac)
        start = edge - PERIOD / 2
        _, y_period = synchronous_average(ty, y, start, periods, 2 * PERIOD)
        grid, pre_period = synchronous_average(tp, pre, start, periods, 2 * PERIOD)
        at_y.append(turn_time(grid, y_period, 0, 2 * PERIOD, peak=rising) - PERIOD / 2)
        gains.append(swing_ratio(pre_period, y_period))
        pre_periods.append((pre_period, rising))
    print(f"loop_delay: turns after a rising and a falling DAC step, each from the median of {periods} periods",
          file=sys.stderr, flush=True)
    spice.figure("y_ns", 1e9 * np.mean(at_y))
    spice.figure("y_ts", np.mean(at_y) / PERIOD)

    # The open-loop filter drifts, and a Y far from zero saturates the preamplifier, whose output
    # then carries no ramp to time, so the total is left out rather than read from noise.
    if min(gains) < MIN_GAIN:
        print(f"loop_delay: no total, the preamplifier passes the ramp at Y with a gain of {min(gains):.2f} "
              f"only (Y from {y_min:+.3f} to {y_max:+.3f} V), so it is saturated", file=sys.stderr, flush=True)
        return 0
    at_pre = [turn_time(grid, wave, 0, 2 * PERIOD, peak=rising) - PERIOD / 2 for wave, rising in pre_periods]
    spice.figure("ramp_gain", min(gains))
    spice.figure("total_ns", 1e9 * np.mean(at_pre))
    spice.figure("total_ts", np.mean(at_pre) / PERIOD)
    spice.figure("spread_ns", 1e9 * (max(at_pre) - min(at_pre)))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loop_delay")
