"""Synthetic waveforms with known answers, written as ngspice would."""

import numpy as np


def write_table(path, names, columns):
    rows = [" ".join(f"{name:<16}" for name in names)]
    rows += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def nrz(bits, period, amplitude, edge, delay=0.0, step=0.5e-12):
    """Levels of +-amplitude with linear edges centred on the bit boundaries, delayed."""
    time = np.arange(0, len(bits) * period, step)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    boundaries = np.arange(len(bits)) * period + delay
    signal = np.full_like(time, levels[0], dtype=float)
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            ramp = np.clip((time - boundaries[index] + edge / 2) / edge, 0, 1)
            signal += ramp * (levels[index] - levels[index - 1])
    return time, signal


def first_order(time, signal, tau):
    """Exact response of a first-order low-pass to a piecewise-linear input sampled on a uniform grid."""
    out = np.empty_like(signal)
    out[0] = signal[0]
    step = time[1] - time[0]
    decay = np.exp(-step / tau)
    for index in range(1, len(signal)):
        out[index] = signal[index] + (out[index - 1] - signal[index - 1]) * decay - (signal[index] - signal[index - 1]) * tau / step * (1 - decay)
    return out


def write_raw(path, names, columns):
    """A binary ngspice raw file of real vectors, the first being time."""
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    head.append("Binary:")
    data = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(head) + "\n").encode() + data.tobytes())
