#!/usr/bin/env python3
"""The tt conversion with the tone's phase advanced, for the image record's spread."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import modulator  # noqa: E402
import centre  # noqa: E402

from meas import spectrum  # noqa: E402


def main():
    phase = float(sys.argv[1])
    corner = spice.corner()
    folder = corner["dir"]

    # trim search, then the conversion as the modulator bench runs it
    print(f"phase: trim search, tone phase {phase:g} deg", file=sys.stderr, flush=True)
    best, _ = centre.search(corner, folder / "trim")
    code = best["code"]
    run = folder / "conversion"
    nodeset = modulator.seed(corner, code, folder / "seed")
    deck, _ = modulator.conversion_deck(corner, code, run, nodeset=nodeset, phase_deg=phase)
    spice.run(deck, run, "conversion", timeout_s=4 * 3600, progress=True)

    # the record's figures
    i_bits, q_bits = modulator.conversion_bits(run, corner["vddd"])
    np.savetxt(folder / "bits.txt", np.column_stack([i_bits, q_bits]), fmt="%d")
    result = spectrum.measure(i_bits, q_bits, clocks=modulator.CLOCKS, record=modulator.RECORD)
    spice.figure("code", code)
    spice.figure("image_db", result["image_db"])
    spice.figure("sndr_db", result["sndr_db"])
    row = f"| {corner['name']} | {phase:g} | {code} | {result['image_db']:.2f} | {result['sndr_db']:.2f} |"
    (folder / "phase.txt").write_text(row + "\n")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "phase")
