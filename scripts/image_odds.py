#!/usr/bin/env python3
"""Pass odds of the transistor image rows, from the behavioural model."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, spectrum  # noqa: E402
from meas.record import model_record  # noqa: E402

MODEL = ROOT / "build" / "model" / "Vtb_model"
LIMITS = (30.0, 25.0)


class OddsError(Exception):
    pass


def pass_probability(mean_db, limit_db):
    """Chance that one record reads at least limit_db, when the image-bin noise power is
    exponentially distributed about the power mean mean_db."""
    if not (math.isfinite(mean_db) and math.isfinite(limit_db)):
        raise OddsError(f"mean {mean_db} and limit {limit_db} must be finite")
    return 1 - math.exp(-10 ** ((mean_db - limit_db) / 10))


def record_image(params, seed, folder):
    """Image figure of one bench record: 576 clocks, -6 dBFS tone at 4.150 MHz, last 512 clocks."""
    data = model_record(MODEL, params, seed, spectrum.CLOCKS, spectrum.TONE, -6.0, Path(folder) / "record.txt")
    return spectrum.measure_bits(data[:, 0], data[:, 1])["image_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="image-row pass odds of the model on a model bench run's parameters")
    parser.add_argument("params", nargs="+", help="CORNER=PATH of a model bench run's model.params")
    parser.add_argument("--records", type=int, default=400)
    args = parser.parse_args(argv)

    lines = ["# Written by scripts/image_odds.py (make image-odds): behavioural model, bench records of a -6 dBFS",
             "# tone at 4.150 MHz, image read over the last 512 of 576 clocks, on the model bench's parameters.",
             "corner  records  power mean (dB)  under 30 dB  under 25 dB  P(30 dB)  P(25 dB)"]
    for item in args.params:
        corner, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            sys.exit(f"image_odds: {item!r} is not CORNER=PATH of a parameter file")
        try:
            with tempfile.TemporaryDirectory() as folder:
                images = [record_image(Path(path).resolve(), seed, folder) for seed in range(1, args.records + 1)]
            mean = spectrum.power_mean(images)
            odds = [pass_probability(mean, limit) for limit in LIMITS]
        except (OddsError, MeasError) as error:
            sys.exit(f"image_odds: {corner}: {error}")
        under = [100 * np.mean(np.array(images) < limit) for limit in LIMITS]
        lines.append(f"{corner:7s} {args.records:8d}  {mean:15.2f}  {under[0]:10.1f}%  {under[1]:10.1f}%"
                     f"  {100 * odds[0]:7.1f}%  {100 * odds[1]:7.1f}%")
        print(f"image_odds: {lines[-1]}", file=sys.stderr, flush=True)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
