"""Settling time of a waveform into a band around its final value."""

import argparse
import sys

import numpy as np

from . import table


class SettleError(Exception):
    """The waveform never settles, or never reaches its working level."""


def settling(time, signal, start, band=0.02, tail=50e-9, least=None, stop=None):
    """Time after start from which the signal stays within band (a share) of its mean over the last tail seconds.

    least: the final value must be at least this, else the circuit never started.
    stop: the window ends here, and the run after it is not read.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 4 or not np.all(np.isfinite(signal)):
        raise SettleError("too few or non-finite samples")
    if stop is not None:
        if stop > time[-1]:
            raise SettleError(f"the run ends before {stop:g} s")
        time, signal = time[time <= stop], signal[time <= stop]
    if time[-1] - tail < start:
        raise SettleError("the run ends before the final value can be taken")
    final = float(np.mean(signal[time >= time[-1] - tail]))
    if least is not None and final < least:
        raise SettleError(f"the final value {final:g} is below {least:g}, so the circuit never started")
    outside = np.flatnonzero((np.abs(signal - final) > band * abs(final)) & (time >= start))
    if not len(outside):
        return 0.0, final
    last = outside[-1]
    if time[last] >= time[-1] - tail:
        raise SettleError("the signal is still outside its band at the end of the run")
    return float(time[last + 1] - start), final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata output: time and signal columns")
    parser.add_argument("--column", required=True)
    parser.add_argument("--start", type=float, required=True, help="s")
    parser.add_argument("--band", type=float, default=0.02)
    parser.add_argument("--tail", type=float, default=50e-9, help="s")
    parser.add_argument("--stop", type=float, help="end of the window, s")
    parser.add_argument("--least", type=float, help="smallest final value of a circuit that started")
    parser.add_argument("--name", default="settle_ns")
    args = parser.parse_args(argv)
    try:
        time, signal = table.pair(args.file, args.column)
        value, final = settling(time, signal, args.start, args.band, args.tail, args.least, args.stop)
    except (table.WaveformError, SettleError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"final_value = {final:.6g}")
    print(f"{args.name} = {value * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
