#!/usr/bin/env python3
"""CPU time of the conversion over its first 32 clocks at one corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import modulator  # noqa: E402
from circuit import PERIOD, option_text  # noqa: E402

CLOCKS = 32
CODE = 16


def main():
    corner = spice.corner()
    folder = corner["dir"]

    # time the operating point alone, then the transient with its own operating point
    nodeset = modulator.seed(corner, CODE, folder / "seed")
    deck, _ = modulator.conversion_deck(corner, CODE, folder / "op", clocks=CLOCKS, operating_point=True,
                                        nodeset=nodeset)
    before = spice.cpu_seconds()
    spice.run(deck, folder / "op", "op", timeout_s=3600)
    operating = spice.cpu_seconds() - before

    deck, _ = modulator.conversion_deck(corner, CODE, folder / "tran", clocks=CLOCKS, nodeset=nodeset)
    before = spice.cpu_seconds()
    log = spice.run(deck, folder / "tran", "conversion", timeout_s=4 * 3600)
    transient = spice.cpu_seconds() - before
    counts = spice.values(log, ["Transient timepoints", "Transient iterations"])
    points = counts["Transient timepoints"]

    # rate over every simulated clock period, the hold before the first edge included
    periods = modulator.stop_time(CLOCKS) / PERIOD
    per_clock = (transient - operating) / periods
    estimate = (operating + per_clock * modulator.stop_time() / PERIOD) / 60
    spice.figure("op_cpu_s", operating)
    spice.figure("cpu_per_clock_s", per_clock)
    spice.figure("points_per_clock", points / periods)
    spice.figure("iterations_per_clock", counts["Transient iterations"] / periods)
    spice.figure("conversion_estimate_min", estimate)

    options = {**modulator.SOLVER, **(modulator.KLU_OPTIONS if modulator.KLU else {})}
    solver = ", ".join(["KLU" if modulator.KLU else "SPARSE"] + [f"{name} {option_text(value)}"
                                                               for name, value in options.items()])
    row = (f"| {corner['name']} | {modulator.RELTOL:g}, {solver} | {operating:.0f} | {per_clock:.2f} | "
           f"{points / periods:.0f} | {estimate:.1f} |")
    (folder / "rate.txt").write_text(row + "\n")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "rate")
