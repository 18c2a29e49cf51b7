"""Spectrum of the I and Q bit streams."""

import argparse

import numpy as np

from meas import MeasError, read_columns, report, run_cli

FS = 125e6
TONE = 4.150e6
CENTER = 4.092e6
BAND = 2e6
CLOCKS = 576
RECORD = 512


def hann(length):
    """Periodic Hann window, so that a tone on a bin falls in exactly three bins."""
    n = np.arange(length)
    return 0.5 - 0.5 * np.cos(2 * np.pi * n / length)


def bipolar(values):
    """Map a bit stream written as 0/1 or -1/+1 to -1/+1."""
    values = np.asarray(values, dtype=float)
    levels = set(np.unique(values).tolist())
    if levels <= {0.0, 1.0}:
        return 2 * values - 1
    if levels <= {-1.0, 1.0}:
        return values
    shown = ", ".join(f"{v:g}" for v in sorted(levels)[:6])
    raise MeasError(f"bits must be 0/1 or -1/+1, found {shown}")


def band_bins(record, fs=FS, center=CENTER, band=BAND):
    """Signed bin indices whose frequency lies inside the band."""
    width = fs / record
    first = int(np.ceil((center - band / 2) / width - 1e-9))
    last = int(np.floor((center + band / 2) / width + 1e-9))
    return np.arange(first, last + 1)


def measure(i, q, clocks=CLOCKS, record=RECORD, fs=FS, tone=TONE,
            center=CENTER, band=BAND, lobe=1):
    """Measure tone, image and in-band SNDR of the complex stream I + jQ.

    i and q are samples on a full scale of +-1. The record is the last
    `record` of the first `clocks` samples. Levels are read in one bin each
    and scaled by the window's coherent gain, so that a complex tone of
    amplitude 1 reads 0 dBFS. The signal is the tone bin and `lobe` bins
    either side. The noise is every other bin in the band, scaled up by the
    ratio of band bins to noise bins to cover the bins under the tone. For the
    default 512-clock record the band holds bins 13 to 20, the signal bins 16
    to 18 and the noise bins 13 to 15, 19 and 20.
    """
    i = np.asarray(i, dtype=float)
    q = np.asarray(q, dtype=float)
    if i.ndim != 1 or i.shape != q.shape:
        raise MeasError("I and Q must be one-dimensional and of equal length")
    if clocks is None:
        clocks = len(i)
    if record < 16 or record > clocks:
        raise MeasError(f"record of {record} clocks does not fit in {clocks}")
    if len(i) < clocks:
        raise MeasError(f"only {len(i)} clocks, {clocks} needed")

    # window and transform the record
    window = hann(record)
    start = clocks - record
    signal = (i[start:clocks] + 1j * q[start:clocks]) * window
    spectrum = np.fft.fft(signal) / window.sum()
    power = np.abs(spectrum) ** 2

    # locate the tone, its image and the band
    tone_bin = int(round(tone * record / fs))
    if tone_bin <= 0 or tone_bin >= record // 2:
        raise MeasError(f"tone at {tone:g} Hz is not a positive bin below fs/2")
    bins = band_bins(record, fs, center, band)
    signal_bins = np.arange(tone_bin - lobe, tone_bin + lobe + 1)
    noise_bins = np.setdiff1d(bins, signal_bins)
    if len(noise_bins) == 0:
        raise MeasError("no band bins are left for noise")

    # read levels and ratios
    tone_dbfs = 10 * np.log10(power[tone_bin])
    image_dbfs = 10 * np.log10(power[-tone_bin])
    signal_power = power[signal_bins % record].sum()
    noise_power = power[noise_bins % record].sum() * len(bins) / len(noise_bins)

    return {
        "tone_hz": tone,
        "tone_bin": tone_bin,
        "tone_dbfs": tone_dbfs,
        "image_dbfs": image_dbfs,
        "image_db": tone_dbfs - image_dbfs,
        "sndr_db": 10 * np.log10(signal_power / noise_power),
        "band_first_bin": int(bins[0]),
        "band_last_bin": int(bins[-1]),
        "noise_bins": len(noise_bins),
    }


def measure_bits(i, q, **options):
    """Measure bit streams given as 0/1 or -1/+1."""
    return measure(bipolar(i), bipolar(q), **options)


def power_mean(images_db):
    """Tone-to-image ratio of the mean image power over records, in dB."""
    images = np.asarray(images_db, dtype=float)
    if images.ndim != 1 or len(images) == 0 or not np.all(np.isfinite(images)):
        raise MeasError("image figures must be a non-empty list of finite dB values")
    return float(-10 * np.log10(np.mean(10 ** (-images / 10))))


def read_bits(path, columns=2):
    """Read I and Q bits from the first two of `columns` columns."""
    if columns < 2:
        raise MeasError("at least two columns are needed")
    table = read_columns(path, columns)
    try:
        return bipolar(table[:, 0]), bipolar(table[:, 1])
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.spectrum",
        description="Tone, image and in-band SNDR of an I/Q bit stream (one line per clock).")
    parser.add_argument("file", help="text file with lines 'i q' (0/1 or -1/+1)")
    parser.add_argument("--columns", type=int, default=2,
                        help="columns per line, the bits being the first two (default 2)")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks in the run (default 576)")
    parser.add_argument("--record", type=int, default=RECORD,
                        help="clocks at the end of the run that are analysed (default 512)")
    parser.add_argument("--fs", type=float, default=FS, help="clock frequency in Hz")
    parser.add_argument("--tone", type=float, default=TONE, help="tone frequency in Hz")
    parser.add_argument("--center", type=float, default=CENTER, help="band centre in Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band width in Hz")
    parser.add_argument("--lobe", type=int, default=1,
                        help="bins either side of the tone counted as signal (default 1)")
    args = parser.parse_args(argv)

    i, q = read_bits(args.file, args.columns)
    results = {"clocks_read": len(i)}
    results.update(measure(i, q, clocks=args.clocks, record=args.record, fs=args.fs,
                           tone=args.tone, center=args.center, band=args.band,
                           lobe=args.lobe))
    report(results)


if __name__ == "__main__":
    run_cli(main)
