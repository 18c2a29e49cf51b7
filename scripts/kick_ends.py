#!/usr/bin/env python3
"""Kicked rotation at codes 0 and 31 against the conversion-mode resonances."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import kick  # noqa: E402

from meas.worst import worst  # noqa: E402

CODES = (0, 31)


def main():
    corner = spice.corner()
    folder = corner["dir"]

    against_stage1, against_centre, rows = {}, {}, []
    for code in CODES:
        stage1, middle = kick.resonances(corner, folder / "centre", code)
        result = kick.kick(corner, folder / f"kick_{code}", code, timeout_s=3 * 3600)
        name = f"code{code}"
        against_stage1[name], against_centre[name] = kick.figures(name, result, stage1, middle)
        rows.append(f"| {corner['name']} | {code} | {result['freq_hz'] / 1e6:.4f} | {stage1 / 1e6:.4f} | "
                    f"{middle / 1e6:.4f} | {against_stage1[name]:+.2f} | {against_centre[name]:+.2f} | "
                    f"{result['drift_pct']:+.3f} | {result['amp_start']:.3f} | {result['amp_end']:.3f} |")

    # worst of both ends
    name, value = worst(against_centre)
    spice.figure("kick_vs_centre_worst_pct", value)
    print(f"kick_ends: worst against the centre at {name}", file=sys.stderr)
    name, value = worst(against_stage1)
    spice.figure("kick_vs_stage1_worst_pct", value)
    (folder / "kick_ends.txt").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "kick_ends")
