#!/usr/bin/env python3
"""Power of every source and block over a short window of the conversion."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import modulator  # noqa: E402
from circuit import PERIOD  # noqa: E402

from meas import power  # noqa: E402

CLOCKS = 64
RECORD = 32
CODE = 16


def main():
    corner = spice.corner()
    folder = corner["dir"]

    # run the first clocks at code 16, from the conversion's own seeded operating point
    nodeset = modulator.seed(corner, CODE, folder / "seed")
    run = folder / "conversion"
    deck, instances = modulator.conversion_deck(corner, CODE, run, clocks=CLOCKS, nodeset=nodeset)
    before = spice.cpu_seconds()
    spice.run(deck, run, "conversion", timeout_s=4 * 3600)
    cpu = spice.cpu_seconds() - before

    # average over the last clocks of the window
    sources, blocks = modulator.power_figures(run, instances, clocks=CLOCKS, record=RECORD)
    total = power.total(sources, [name for name, _, _ in modulator.SOURCES])
    spice.figure("power_mw", 1e3 * total)
    rows = ["| corner | part | power (mW) |", "|---|---|---|", f"| {corner['name']} | total | {1e3 * total:.3f} |"]
    for name, value in sources.items():
        spice.figure(f"power_mw_{name}", 1e3 * value)
        rows.append(f"| {corner['name']} | source {name} | {1e3 * value:.3f} |")
    for name, value in sorted(blocks.items()):
        spice.figure(f"block_mw_{name}", 1e3 * value)
        rows.append(f"| {corner['name']} | block {name} | {1e3 * value:.3f} |")
    spice.figure("cpu_per_clock_s", cpu / (modulator.stop_time(CLOCKS) / PERIOD))
    (folder / "power_split.txt").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "power_split")
