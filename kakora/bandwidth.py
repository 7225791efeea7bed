"""Midband gain, -3 dB bandwidth and peaking of a transfer magnitude."""

import argparse
import sys

import numpy as np

from . import table


class ResponseError(Exception):
    """The sweep can't give the figure."""


def measure(frequency, magnitude, midband=500e6):
    """Gain at the midband frequency, the first frequency above it where the gain is 3 dB below that, and the peaking."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if len(frequency) != len(magnitude) or len(frequency) < 4:
        raise ResponseError("too few points")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ResponseError("the magnitude must be positive and finite")
    if not frequency[0] <= midband <= frequency[-1]:
        raise ResponseError(f"the sweep does not reach the midband frequency {midband:g} Hz")
    decibels = 20 * np.log10(magnitude)
    log_frequency = np.log10(frequency)
    reference = np.interp(np.log10(midband), log_frequency, decibels)
    above = frequency >= midband
    below = np.flatnonzero(above & (decibels < reference - 3))
    if not len(below):
        raise ResponseError("the gain never falls 3 dB below the midband within the sweep")
    index = below[0]
    # Interpolate the crossing on a log frequency axis
    span = decibels[index - 1] - decibels[index]
    fraction = (decibels[index - 1] - (reference - 3)) / span
    crossing = 10 ** (log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1]))
    peak = max(0.0, decibels[above][: np.searchsorted(frequency[above], crossing) + 1].max() - reference)
    return {"midband_db": reference, "bandwidth": crossing, "peaking_db": peak}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata output: frequency and magnitude columns")
    parser.add_argument("--column", default="zmag")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    parser.add_argument("--midband", type=float, default=500e6)
    args = parser.parse_args(argv)
    try:
        result = measure(*table.pair(args.file, args.column), args.midband)
    except (table.WaveformError, ResponseError) as error:
        print(f"bandwidth: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}midband_db = {result['midband_db']:.4f}")
    print(f"{args.prefix}bw_ghz = {result['bandwidth'] / 1e9:.4f}")
    print(f"{args.prefix}peak_db = {result['peaking_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
