#!/usr/bin/env python3
"""Loop delay study of the Durqan behavioural model."""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, spectrum  # noqa: E402
from meas.record import model_record  # noqa: E402

FS = 125e6
TONE = 4.150e6
TONE_ON_BIN = 17 * FS / 512
DELAYS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
LEVELS = [-20.0, -12.0, -6.0, -3.0, -2.0, -1.0]
BUDGET = 0.4
IMAGE_FLOOR = 33.0
SQNR_COST = 1.0
SETTLE = 1024
COMPENSATION = [k * 1e-6 for k in range(13)]

# The DAC-to-Y path skips gd, the stage-1 node and gm1, so it lags the sampling edge only by the
# quantizer's clock-to-DAC delay and the preamplifier, 1.18 + 0.84 ns at tt (loop_delay bench,
# schematic). The rest of a total delay is gd's. The split matters only once the total exceeds
# one clock, when the path still shows the newest decision at the next edge.
DIRECT_DELAY = 2.0e-9

# The path is sized for the worst image over this range of total delay, which holds the
# transistor loop's delays over the corners.
SIZING_DELAYS = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
LEVEL_DELAY = 0.8
STATE_LIMIT = 0.45
SQNR_NOISE = "10e-9"
STUDY_STEPS = 32


class Runner:
    def __init__(self, model, work, ideal):
        self.model = model
        self.work = work
        self.ideal = ideal.read_text().splitlines()
        self.count = 0
        work.mkdir(parents=True, exist_ok=True)

    def params(self, **changes):
        lines = []
        for line in self.ideal:
            key = line.split("=")[0].strip()
            if key in changes:
                line = f"{key} = {changes[key]}"
            lines.append(line)
        name = "_".join(f"{k}{v}" for k, v in sorted(changes.items())) or "ideal"
        path = self.work / f"{name}.params"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, param_file, seed, clocks, tone, level=-6.0):
        try:
            data = model_record(self.model, param_file, seed, clocks, tone, level, self.work / "run.txt")
        except MeasError as error:
            raise SystemExit(f"study: {error}") from None
        self.count += 1
        return data


def peaks(data, start=0):
    return np.max(np.abs(data[start:, 2:4])), np.max(np.abs(data[start:, 4:6]))


def image_statistics(images):
    images = np.asarray(images)
    return {
        "power_mean": spectrum.power_mean(images),
        "db_mean": images.mean(),
        "db_std": images.std(ddof=1),
        "min": images.min(),
        "under_30": np.mean(images < 30) * 100,
        "under_25": np.mean(images < 25) * 100,
    }


def bench_runs(runner, param_file, seeds):
    images, peak1, peak2 = [], 0.0, 0.0
    for seed in range(1, seeds + 1):
        data = runner.run(param_file, seed, 576, TONE)
        images.append(spectrum.measure_bits(data[:, 0], data[:, 1])["image_db"])
        p1, p2 = peaks(data)
        peak1, peak2 = max(peak1, p1), max(peak2, p2)
    return images, peak1, peak2


def long_runs(runner, param_file, seeds, record, level=-6.0):
    """Mean in-band noise over seeds, as a ratio to the tone, and state peaks after settling."""
    clocks = SETTLE + record
    ratios, peak1, peak2 = [], 0.0, 0.0
    for seed in range(1, seeds + 1):
        data = runner.run(param_file, seed, clocks, TONE_ON_BIN, level)
        result = spectrum.measure_bits(data[:, 0], data[:, 1], clocks=clocks, record=record,
                                       tone=TONE_ON_BIN)
        ratios.append(10 ** (-result["sndr_db"] / 10))
        p1, p2 = peaks(data, SETTLE)
        peak1, peak2 = max(peak1, p1), max(peak2, p2)
    return -10 * np.log10(np.mean(ratios)), peak1, peak2, -10 * np.log10(ratios)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


class Study:
    def __init__(self, runner, seeds, long_seeds, record):
        self.runner = runner
        self.seeds = seeds
        self.long_seeds = long_seeds
        self.record = record
        self.points = {}

    def params(self, delay, gdy, noise=None, steps=STUDY_STEPS):
        total = delay / FS
        direct = min(total, DIRECT_DELAY)
        changes = {"loop_delay": f"{direct:.6g}", "gd_delay": f"{total - direct:.6g}",
                   "gdy": f"{gdy:.6g}", "steps": steps}
        if noise is not None:
            changes["noise"] = noise
        return self.runner.params(**changes)

    def images(self, delay, gdy):
        """Bench records only: image statistics and state peaks."""
        key = (round(delay, 6), gdy)
        if key not in self.points:
            images, peak1, peak2 = bench_runs(self.runner, self.params(delay, gdy), self.seeds)
            row = {"delay": delay, "gdy": gdy, "peak1": peak1, "peak2": peak2}
            row.update(image_statistics(images))
            self.points[key] = row
            print(f"study: {delay:.1f} Ts, gdy {gdy * 1e6:.0f} uS: image {row['power_mean']:.1f} dB "
                  f"(dB mean {row['db_mean']:.1f}, sd {row['db_std']:.1f}, min {row['min']:.1f}), "
                  f"|V1| {peak1:.3f} V, |V2| {peak2:.3f} V", flush=True)
        return self.points[key]

    def point(self, delay, gdy):
        """Bench records and long records: image statistics, SQNR and state peaks."""
        row = self.images(delay, gdy)
        if "sqnr" not in row:
            sqnr, peak1, peak2, per_seed = long_runs(
                self.runner, self.params(delay, gdy, SQNR_NOISE), self.long_seeds, self.record)
            row.update({"sqnr": sqnr, "sqnr_seeds": per_seed,
                        "peak1": max(peak1, row["peak1"]), "peak2": max(peak2, row["peak2"])})
            print(f"study: {delay:.1f} Ts, gdy {gdy * 1e6:.0f} uS: SQNR {sqnr:.1f} dB, "
                  f"|V1| {row['peak1']:.3f} V, |V2| {row['peak2']:.3f} V", flush=True)
        return row


def passes(row, reference):
    return row["power_mean"] >= IMAGE_FLOOR and reference - row["sqnr"] < SQNR_COST


def passing_range(rows, reference, around):
    """Contiguous delays about `around` that meet both criteria, or None."""
    delays = [r["delay"] for r in rows]
    index = min(range(len(rows)), key=lambda k: abs(delays[k] - around))
    if not passes(rows[index], reference):
        return None
    low = high = index
    while low > 0 and passes(rows[low - 1], reference):
        low -= 1
    while high < len(rows) - 1 and passes(rows[high + 1], reference):
        high += 1
    return delays[low], delays[high]


def main():
    parser = argparse.ArgumentParser(description="Loop delay study of the behavioural model.")
    parser.add_argument("--model", type=Path, default=ROOT / "build/model/Vtb_model")
    parser.add_argument("--work", type=Path, default=ROOT / "build/model/study")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/study.rst")
    parser.add_argument("--ideal", type=Path, default=ROOT / "model/ideal.params")
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--long-seeds", type=int, default=4)
    parser.add_argument("--record", type=int, default=32768)
    args = parser.parse_args()
    if not args.model.exists():
        raise SystemExit(f"study: {args.model} is missing; run 'make model' first")
    runner = Runner(args.model, args.work, args.ideal)
    study = Study(runner, args.seeds, args.long_seeds, args.record)

    # compare the study's step count with the model's default
    coarse = runner.run(study.params(BUDGET, 0.0, "0"), 1, 4096, TONE)
    fine = runner.run(study.params(BUDGET, 0.0, "0", steps=64), 1, 4096, TONE)
    differ = np.nonzero(np.any(coarse[:, :2] != fine[:, :2], axis=1))[0]
    same = differ[0] if len(differ) else len(coarse)
    step_error = np.max(np.abs(coarse[:same, 2:] - fine[:same, 2:]))
    print(f"study: {STUDY_STEPS} and 64 steps agree in bits for {same} of 4096 clocks, "
          f"states within {step_error * 1e6:.2f} uV", flush=True)

    # sweep the loop delay without compensation
    plain = [study.point(delay, 0.0) for delay in DELAYS]
    reference = plain[0]["sqnr"]

    # size the DAC-to-Y path for the worst image over the delay range
    sizing = {gdy: [study.images(delay, gdy) for delay in SIZING_DELAYS] for gdy in COMPENSATION}
    in_range = [gdy for gdy, rows in sizing.items()
                if max(max(r["peak1"], r["peak2"]) for r in rows) <= STATE_LIMIT]
    chosen = max(in_range or COMPENSATION, key=lambda gdy: min(r["power_mean"] for r in sizing[gdy]))

    # sweep the loop delay with the chosen path
    compensated = [study.point(delay, chosen) for delay in DELAYS]

    # sweep the input level inside the range
    levels = []
    for level in LEVELS:
        sndr, peak1, peak2, _ = long_runs(runner, study.params(LEVEL_DELAY, chosen),
                                          args.long_seeds, args.record, level)
        levels.append({"level": level, "sndr": sndr, "peak1": peak1, "peak2": peak2})
        print(f"study: {level:.0f} dBFS at {LEVEL_DELAY} Ts, gdy {chosen * 1e6:.0f} uS: "
              f"SNDR {sndr:.1f} dB, |V1| {peak1:.3f} V, |V2| {peak2:.3f} V", flush=True)

    results = {
        "plain": plain, "sizing": sizing, "compensated": compensated, "levels": levels,
        "reference": reference, "chosen": chosen, "runs": runner.count,
        "steps_check": (same, step_error),
    }
    write_doc(args, results)
    print(f"study: {runner.count} model runs, wrote {args.doc}")


def delay_rows(rows, reference):
    return [[f"{r['delay']:.1f}", f"{r['delay'] / FS * 1e9:.1f}", f"{r['power_mean']:.1f}",
             f"{r['db_mean']:.1f}", f"{r['db_std']:.1f}", f"{r['min']:.1f}",
             f"{r['under_30']:.0f}", f"{r['under_25']:.0f}", f"{r['sqnr']:.1f}",
             f"{reference - r['sqnr']:+.1f}", f"{r['peak1']:.3f}", f"{r['peak2']:.3f}"]
            for r in rows]


DELAY_HEADER = ["delay (Ts)", "delay (ns)", "image, power mean", "image, dB mean", "sd",
                "min", "< 30 dB (%)", "< 25 dB (%)", "SQNR (dB)", "SQNR loss",
                "peak V1 (V)", "peak V2 (V)"]


def reflow(text, width=78):
    """Refill prose paragraphs, leaving headings and tables alone."""
    blocks = []
    for block in text.strip().split("\n\n"):
        lines = block.splitlines()
        heading = len(lines) == 2 and set(lines[1]) <= set("=-")
        if heading or lines[0].startswith("="):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(line.strip() for line in lines), width,
                                        break_on_hyphens=False))
    return "\n\n".join(blocks) + "\n"


def study_rows(results):
    return results["plain"] + results["compensated"]


def sizing_rows(sizing, chosen):
    rows = []
    for gdy, cells in sizing.items():
        worst = min(r["power_mean"] for r in cells)
        peak = max(max(r["peak1"], r["peak2"]) for r in cells)
        mark = " (chosen)" if gdy == chosen else ""
        rows.append([f"{gdy * 1e6:.0f}{mark}"] + [f"{r['power_mean']:.1f}" for r in cells]
                    + [f"{worst:.1f}", f"{peak:.3f}"])
    return rows


def describe_range(span):
    if span is None:
        return "no delay in the sweep meets both criteria"
    low, high = span
    if low == high:
        return f"only {low:.1f} Ts meets both criteria"
    return f"every delay from {low:.1f} to {high:.1f} Ts meets both criteria"


def write_doc(args, results):
    plain = results["plain"]
    reference = results["reference"]
    chosen = results["chosen"]
    compensated = results["compensated"]
    levels = results["levels"]
    same, step_error = results["steps_check"]
    at_budget = next(r for r in plain if abs(r["delay"] - BUDGET) < 1e-9)
    with_path = next(r for r in compensated if abs(r["delay"] - BUDGET) < 1e-9)

    plain_span = passing_range(plain, reference, DELAYS[0])
    largest = plain_span[1] if plain_span else None
    compensated_span = passing_range(compensated, reference, BUDGET)
    grid = [r for rows in results["sizing"].values() for r in rows]
    everything = plain + grid + compensated + levels
    chosen_worst = min(r["power_mean"] for r in results["sizing"][chosen])
    worst1 = max(r["peak1"] for r in everything)
    worst2 = max(r["peak2"] for r in everything)
    best = max(levels, key=lambda r: r["sndr"])
    tone_power = (0.9 * 10 ** (-6 / 20)) ** 2
    dither_db = 10 * np.log10(tone_power / (float(SQNR_NOISE) ** 2 * 2e6))
    spread = np.sqrt(np.mean([np.var(r["sqnr_seeds"], ddof=1) for r in study_rows(results)]))

    if largest is None:
        verdict = (f"Without compensation no delay in the sweep keeps the image-bin noise at "
                   f"{IMAGE_FLOOR:.0f} dB or more with less than {SQNR_COST:.0f} dB of SQNR lost.")
    else:
        verdict = (f"Without compensation the largest delay that keeps the image-bin noise at "
                   f"{IMAGE_FLOOR:.0f} dB or more below the tone and loses less than "
                   f"{SQNR_COST:.0f} dB of SQNR against 0.1 Ts is {largest:.1f} Ts "
                   f"({largest / FS * 1e9:.1f} ns).")
    budget_ok = passes(at_budget, reference)
    if budget_ok:
        need = (f"At the {BUDGET} Ts budget the image-bin noise averages "
                f"{at_budget['power_mean']:.1f} dB and the SQNR loss is "
                f"{reference - at_budget['sqnr']:.1f} dB, so the DAC-to-Y path is not needed "
                "while the transistor loop delay stays within the budget.")
    else:
        need = (f"At the {BUDGET} Ts budget the image-bin noise averages only "
                f"{at_budget['power_mean']:.1f} dB and the SQNR loss is "
                f"{reference - at_budget['sqnr']:.1f} dB, so the budget alone does not meet "
                "the criteria and the DAC-to-Y compensation path is needed.")
    path = (f"A path of {chosen * 1e6:.0f} uS keeps the image-bin noise at "
            f"{chosen_worst:.1f} dB or more below the tone over the whole range from "
            f"{SIZING_DELAYS[0]} to {SIZING_DELAYS[-1]} Ts. At {BUDGET} Ts it reaches "
            f"{with_path['power_mean']:.1f} dB of image-bin noise and "
            f"{with_path['sqnr']:.1f} dB of SQNR, and {describe_range(compensated_span)}.")


    text = f"""Loop delay study
================

The loop delay of Durqan sets how much quantization noise falls into the
image bin at -4.150 MHz and how much SQNR the loop keeps. This page records
what the behavioural model gives for both, and sizes the direct path from the
DAC into the quantizer input (Y) that compensates a long delay. Every figure
here is from the model (``model/durqan_model.sv``) with the architecture's
ideal parameters (``model/ideal.params``) and matched I and Q paths. The loop
delay is modelled as a pure delay of the DAC edge after the sampling edge,
with no pole at Y, split between the DAC-to-Y path and gd as the sizing
section describes. ``make study`` made every figure on this page in
{results['runs']} model runs and rewrites the page when it is run again.

Method
------

Each point runs the model in two ways.

The bench records repeat the transistor modulator bench. The model runs 576
clocks with a 4.150 MHz quadrature tone at -6 dBFS (I = cos, Q = sin from the
first clock), and ``meas.spectrum`` takes a Hann FFT of I + jQ over the last
512 clocks. The tone is read in bin +17 and the image in bin -17. Seeds 1 to
{args.seeds} differ only in the model's input-referred noise of 150 nV/rtHz per
path, which stands for the thermal noise of g1 and gd. The image-bin noise is
given as the tone-to-image ratio of the mean image power, which sets how often
a record falls below a limit, and as the mean, standard deviation and minimum
of the per-seed ratio in dB.

The long records run {SETTLE} + {args.record} clocks with the tone moved to
bin 17 of 512 exactly (4.150391 MHz), so that a Hann window over the whole
record holds the tone in three bins. The band is 3.092 to 5.092 MHz, and the
noise bins exclude the tone bin and one bin either side. SQNR is the ratio of
the tone to the mean in-band noise of seeds 1 to {args.long_seeds}, with an input
noise of {float(SQNR_NOISE) * 1e9:.0f} nV/rtHz ({dither_db:.0f} dB below the tone in the band) that only
decorrelates the seeds. Within a row the per-seed SQNR has a pooled standard deviation of
{spread:.1f} dB, so the mean of {args.long_seeds} seeds is uncertain by about
{spread / np.sqrt(args.long_seeds):.1f} dB. State peaks are the largest per-path differential values of V1
and V2 at the sampling edges over every run of a row, after settling.

The study integrates with {STUDY_STEPS} RK4 sub-steps per clock. Without input
noise at {BUDGET} Ts, {STUDY_STEPS} and 64 sub-steps gave the same bits for {same} of
4096 clocks, with states within {step_error * 1e6:.2f} uV over those clocks.

Loop delay without compensation
-------------------------------

Delay is in clock periods (Ts = 8 ns). Image columns are in dB below the
tone, fractions are of the {args.seeds} bench records, and the SQNR loss is
against the uncompensated loop at 0.1 Ts ({reference:.1f} dB).

{table(DELAY_HEADER, delay_rows(plain, reference))}

Sizing the compensation path
----------------------------

The path adds a current of -gdy Vdac to the feedforward currents at Y, so
that Y = Rsum (gm1 V1 + gm2 V2 - gdy Vdac) with Rsum = 10 kohm. Only its
ratio to gm1 (74 uS) matters to the one-bit quantizer. The path lags the
sampling edge by {DIRECT_DELAY * 1e9:.1f} ns (the quantizer's clock-to-DAC delay and
the preamplifier at tt), and gd takes the rest of the total delay. The best
value moves with the delay, so the path is sized for the worst image-bin
noise over total delays from {SIZING_DELAYS[0]} to {SIZING_DELAYS[-1]} Ts, which holds the
transistor loop over the corners. Each cell below is the tone-to-image ratio
of the mean image power in dB over the {args.seeds} bench records. The study keeps the
value with the highest worst case among those whose states stay within
{STATE_LIMIT} V.

{table(["gdy (uS)"] + [f"{d:.1f} Ts" for d in SIZING_DELAYS] + ["worst", "peak state (V)"],
       sizing_rows(results["sizing"], chosen))}

Loop delay with a {chosen * 1e6:.0f} uS path
{"-" * len(f"Loop delay with a {chosen * 1e6:.0f} uS path")}

{table(DELAY_HEADER, delay_rows(compensated, reference))}

Input level
-----------

These long records run at {LEVEL_DELAY} Ts with the {chosen * 1e6:.0f} uS path and
150 nV/rtHz of input noise, so the figure is SNDR.

{table(["level (dBFS)", "SNDR (dB)", "peak V1 (V)", "peak V2 (V)"],
       [[f"{r['level']:.0f}", f"{r['sndr']:.1f}", f"{r['peak1']:.3f}", f"{r['peak2']:.3f}"]
        for r in levels])}

Conclusion
----------

{verdict} {need}

{path} The peak SNDR in the level sweep is {best['sndr']:.1f} dB at {best['level']:.0f} dBFS.

Over every run of this study the states peak at {worst1:.3f} V (V1) and
{worst2:.3f} V (V2), against the limit of 0.45 V differential over which the gc
transconductors hold their linearity.

The model has ideal transconductors, so these figures bound what the
transistor loop can reach. The transistor delay is read at the turn of the
ramp at the preamplifier output (``loop_delay`` bench), and gd's share of it
is partly a slewing ramp rather than a pure delay. When block simulations give
the delays and poles at each corner, you can set them in the parameter file
(``loop_delay``, ``gd_delay``, ``y_pole`` and ``gdy``) and run the study again.
"""
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(reflow(text))


if __name__ == "__main__":
    main()
