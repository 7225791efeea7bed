"""Vertical eye opening of an NRZ waveform driven by a known PRBS-7 pattern."""

import argparse
import sys

import numpy as np

from . import table

MEAN_LIMIT = 5e-3  # a larger mean output means the offset loop is still moving


class EyeError(Exception):
    """The waveform can't give an eye."""


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, the first one taken from the seed's top bit."""
    state, bits = seed & 0x7F, []
    if not state:
        raise ValueError("a PRBS-7 seed can't be zero")
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return np.array(bits)


def opening(time, signal, bits, period, start, mean_limit=MEAN_LIMIT):
    """Eye height at the best sampling phase, with the pattern's delay found by correlation.

    bits are the transmitted bits, bit k occupying [k, k + 1) periods from time 0.
    The window holds the whole bits from start to the end of the waveform.
    """
    time, signal, bits = np.asarray(time, float), np.asarray(signal, float), np.asarray(bits)
    if len(time) != len(signal) or len(time) < 16:
        raise EyeError("too few samples")
    if not np.all(np.isfinite(signal)):
        raise EyeError("the waveform holds non-finite values")
    if start < time[0] or time[-1] - start < 8 * period:
        raise EyeError(f"the window from {start:g} s holds fewer than 8 bits of the waveform")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    window = (time >= start) & (time <= start + count * period)
    mean = np.trapezoid(signal[window], time[window]) / (count * period)
    if abs(mean) > mean_limit:
        raise EyeError(f"mean output {mean * 1e3:.2f} mV is more than {mean_limit * 1e3:g} mV from zero, so the loop is still moving")
    first = int(round(start / period))
    phases = np.linspace(0, period, 64, endpoint=False)
    best = (-np.inf, 0.0, 0)
    for delay in range(0, 8):
        index = first + np.arange(count) - delay
        if index[0] < 0 or index[-1] >= len(bits):
            continue
        labels = bits[index]
        if labels.min() == labels.max():
            continue
        for phase in phases:
            samples = np.interp(start + np.arange(count) * period + phase, time, signal)
            height = samples[labels == 1].min() - samples[labels == 0].max()
            if height > best[0]:
                best = (height, phase, delay)
    if best[0] == -np.inf:
        raise EyeError("the pattern has no transitions in the window")
    return {"eye": best[0], "phase": best[1], "delay": best[2], "mean": mean}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata output with wr_vecnames and wr_singlescale")
    parser.add_argument("--column", default="vdiff")
    parser.add_argument("--rate", type=float, default=25e9, help="bit rate, b/s")
    parser.add_argument("--start", type=float, required=True, help="start of the measured window, s")
    parser.add_argument("--bits", type=int, default=254, help="pattern bits generated")
    parser.add_argument("--plot", help="write the eye diagram to this PNG")
    args = parser.parse_args(argv)
    try:
        time, signal = table.pair(args.file, args.column)
        result = opening(time, signal, prbs7(args.bits + 16), 1 / args.rate, args.start)
    except (table.WaveformError, EyeError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"mean_mv = {result['mean'] * 1e3:.4f}")
    print(f"eye_mv = {result['eye'] * 1e3:.4f}")
    print(f"eye_phase_ps = {result['phase'] * 1e12:.2f}")
    if args.plot:
        _plot(time, signal, 1 / args.rate, args.start + result["phase"] - 0.5 / args.rate, args.plot)
    return 0


def _plot(time, signal, period, start, path):
    """Two unit intervals, the sampling instant in the middle of each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    keep = time >= start
    folded = ((time[keep] - start) % (2 * period)) * 1e12
    breaks = np.flatnonzero(np.diff(folded) < 0) + 1
    for piece_t, piece_v in zip(np.split(folded, breaks), np.split(signal[keep] * 1e3, breaks)):
        axes.plot(piece_t, piece_v, color="tab:blue", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
