#!/usr/bin/env python3
"""Datasheet curves of the behavioural model."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, spectrum  # noqa: E402
from meas.calibration import read_figures, read_sweep  # noqa: E402
from meas.record import model_record  # noqa: E402

MODEL = ROOT / "build" / "model" / "Vtb_model"
LOGIC = ROOT / "build" / "logic" / "Vtb_logic"
FS = 125e6
RECORD = 32768
SETTLE = 1024
TONE_HZ = 1089 * FS / RECORD
TARGET_HZ = 4.092e6
LEVELS = [-60.0, -50.0, -40.0, -30.0, -20.0, -12.0, -6.0, -3.0, -2.0, -1.0]
SPECTRUM_LEVEL = -6.0
SEED = 1


class CurveError(Exception):
    pass


def run(command, folder):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise CurveError(f"{' '.join(map(str, command))} failed\n{result.stdout}{result.stderr}")
    return result.stdout


def model_bits(params, level, folder):
    """I and Q bits of one model record at a tone level, as the model bench runs it."""
    data = model_record(MODEL, params, SEED, SETTLE + RECORD, TONE_HZ, level, Path(folder) / f"bits_{level:+.0f}.txt")
    return data[:, 0], data[:, 1]


def spectrum_dbfs(i, q, record=RECORD):
    """Hann power spectrum of I + jQ (each +-1 at full scale) over the last record clocks, in dBFS,
    against frequency in Hz."""
    i, q = np.asarray(i, dtype=float), np.asarray(q, dtype=float)
    if i.ndim != 1 or i.shape != q.shape or len(i) < record:
        raise CurveError(f"I and Q must be two equal records of {record} clocks or more")
    i, q = i[-record:], q[-record:]
    window = spectrum.hann(record)
    level = np.fft.fftshift(np.abs(np.fft.fft((i + 1j * q) * window) / window.sum()) ** 2)
    frequency = np.fft.fftshift(np.fft.fftfreq(record, 1 / FS))
    return frequency, 10 * np.log10(np.maximum(level, 1e-15))


def finish(figure, axes, png, plt, legend="lower right"):
    axes.grid(alpha=0.3)
    axes.legend(loc=legend, fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def draw_sndr(levels, sndr, label, png, plt):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axes.plot(levels, sndr, "o-", lw=1)
    axes.axhline(46, color="tab:red", lw=0.8, ls="--", label="46 dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 2 MHz (dB)")
    axes.set_title(f"SNDR against level, model, {label}", fontsize=9)
    finish(figure, axes, png, plt)


def draw_spectrum(frequency, level, result, label, png, plt):
    figure, axes = plt.subplots(figsize=(6.5, 3.4), dpi=90)
    axes.plot(frequency / 1e6, level, lw=0.5)
    band = (spectrum.CENTER - spectrum.BAND / 2) / 1e6, (spectrum.CENTER + spectrum.BAND / 2) / 1e6
    axes.axvspan(*band, color="tab:green", alpha=0.15, label="signal band")
    axes.axvspan(-band[1], -band[0], color="tab:red", alpha=0.10, label="image band")
    axes.set_xlim(-20, 20)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"dBFS (Hann, {RECORD} clocks)")
    axes.set_title(f"{SPECTRUM_LEVEL:.0f} dBFS tone, SNDR {result['sndr_db']:.1f} dB, image "
                   f"{result['image_db']:.1f} dB below, model, {label}", fontsize=9)
    finish(figure, axes, png, plt)


def draw_rotation(frequencies, code, label, png, plt):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axes.plot(range(len(frequencies)), np.array(frequencies) / 1e6, "o-", ms=3, lw=1)
    axes.axhline(TARGET_HZ / 1e6, color="tab:red", lw=0.8, ls="--", label="4.092 MHz")
    axes.axvline(code, color="tab:gray", lw=0.8, ls=":", label=f"calibrated code {code}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("kicked rotation (MHz)")
    axes.set_title(f"stage-1 rotation against code, model, {label}", fontsize=9)
    finish(figure, axes, png, plt, legend="upper right")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's model curves from a model bench run")
    parser.add_argument("run", help="a model bench folder of one corner, holding model.params and calibration.params")
    parser.add_argument("label", help='the run that made it, for example "tt, local run of 1234567"')
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder of the pictures")
    args = parser.parse_args(argv)

    run_folder = Path(args.run).resolve()
    params, calibration = run_folder / "model.params", run_folder / "calibration.params"
    for path in (params, calibration, MODEL, LOGIC):
        if not path.is_file():
            sys.exit(f"datasheet_curves: {path} is missing (run the model bench and make model logic-bench)")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out).resolve()
    try:
        with tempfile.TemporaryDirectory() as folder:
            # level sweep and the spectrum at -6 dBFS
            sndr = []
            for level in LEVELS:
                i, q = model_bits(params, level, folder)
                result = spectrum.measure_bits(i, q, clocks=SETTLE + RECORD, record=RECORD, tone=TONE_HZ)
                sndr.append(result["sndr_db"])
                print(f"datasheet_curves: {level:+.0f} dBFS, SNDR {result['sndr_db']:.2f} dB", flush=True)
                if level == SPECTRUM_LEVEL:
                    frequency, power = spectrum_dbfs(spectrum.bipolar(i), spectrum.bipolar(q))
                    draw_spectrum(frequency, power, result, args.label, out / "model_spectrum.png", plt)
            draw_sndr(LEVELS, sndr, args.label, out / "model_sndr.png", plt)

            # kicked rotation at every code, and the code the logic found
            sweep = Path(folder) / "kick_sweep.txt"
            run([LOGIC, f"+params={calibration}", "+mode=sweep", f"+out={sweep}"], folder)
            frequencies = read_sweep(sweep, FS)
            figures = run([LOGIC, f"+params={calibration}", "+mode=calibrate"], folder)
    except (CurveError, MeasError) as error:
        sys.exit(f"datasheet_curves: {error}")
    try:
        code = int(read_figures(figures, ("code",))["code"])
    except MeasError as error:
        sys.exit(f"datasheet_curves: {error}")
    draw_rotation(frequencies, code, args.label, out / "model_rotation.png", plt)
    print(f"datasheet_curves: wrote model_sndr.png, model_spectrum.png and model_rotation.png in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
