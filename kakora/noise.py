"""Input-referred rms noise from an output noise density and the midband gain."""

import argparse
import sys

import numpy as np

from . import table


class NoiseError(Exception):
    """The spectrum can't give the figure."""


def integrate(frequency, density, low=10e6, high=20e9):
    """rms of a noise density (unit per root hertz) from low to high, trapezoidal in linear frequency on a fine log grid."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) != len(density) or len(frequency) < 4:
        raise NoiseError("too few points")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the density must be finite and not negative")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise NoiseError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 4000)
    power = np.interp(np.log10(grid), np.log10(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="wrdata output: frequency and output noise density")
    parser.add_argument("gain", help="wrdata output: frequency and transimpedance magnitude")
    parser.add_argument("--density", default="onoise")
    parser.add_argument("--column", default="zmag")
    parser.add_argument("--midband", type=float, default=500e6)
    args = parser.parse_args(argv)
    try:
        output = integrate(*table.pair(args.spectrum, args.density))
        frequency, magnitude = table.pair(args.gain, args.column)
        if not frequency[0] <= args.midband <= frequency[-1]:
            raise NoiseError(f"the gain sweep does not reach {args.midband:g} Hz")
        gain = float(np.interp(np.log10(args.midband), np.log10(frequency), magnitude))
        if gain <= 0:
            raise NoiseError("the midband gain is not positive")
    except (table.WaveformError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"output_noise_mv = {output * 1e3:.5f}")
    print(f"noise_ua = {output / gain * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
