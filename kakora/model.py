"""Model of the lane: each block as gain, zeros and poles fitted to its own run, its input noise density, and the offset loop."""

import argparse
import json
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.signal import oaconvolve
from scipy.special import erfc, erfcinv

from . import eye, loop, noise, table, trim

RATE = 25e9
BAND = (10e6, 20e9)  # the noise integration band of the noise bench
MIDBAND = 500e6
OMA = 40e-6  # peak-to-peak data current of the eye bench
EDGE = 10e-12  # the eye stimulus's linear edges
TARGET_BER = 1e-12
SAMPLES_PER_BIT = 16


class ModelError(Exception):
    """A block run that is missing or garbled, or a fit that can't give the figure."""


# TRANSFER FUNCTIONS
@dataclass
class Response:
    """gain * prod(1 + s/wz) / prod(1 + s/wp) / prod(1 + s/(Q w0) + (s/w0)^2) * exp(-s delay), frequencies in Hz."""
    gain: float
    zeros: list = field(default_factory=list)
    poles: list = field(default_factory=list)
    pairs: list = field(default_factory=list)  # (f0, Q)
    delay: float = 0.0

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        value = self.gain * np.exp(-s * self.delay)
        for zero in self.zeros:
            value = value * (1 + s / (2 * np.pi * zero))
        for pole in self.poles:
            value = value / (1 + s / (2 * np.pi * pole))
        for f0, q in self.pairs:
            w0 = 2 * np.pi * f0
            value = value / (1 + s / (q * w0) + (s / w0) ** 2)
        return value

    def describe(self):
        parts = [f"gain {self.gain:.5g}"]
        parts += [f"zero {zero:.4g} Hz" for zero in self.zeros]
        parts += [f"pole {pole:.4g} Hz" for pole in self.poles]
        parts += [f"pair {f0:.4g} Hz Q {q:.3f}" for f0, q in self.pairs]
        if self.delay:
            parts.append(f"delay {self.delay * 1e12:.3f} ps")
        return ", ".join(parts)


def fit_response(frequency, measured, zeros, poles, pairs=(), delay=False):
    """Least-squares fit of a Response to a complex response, on log magnitude and phase.

    zeros, poles and pairs are first guesses (Hz, and (Hz, Q) for a pair); the fit keeps their count.
    """
    frequency, measured = np.asarray(frequency, float), np.asarray(measured, complex)
    if len(frequency) != len(measured) or len(frequency) < 2 * (1 + len(zeros) + len(poles) + 2 * len(pairs)):
        raise ModelError("too few points for the fit")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ModelError("the response holds zero or non-finite values")
    middle = len(frequency) // 2
    best = None
    # The sign is tried both ways, since a response that starts near 90 degrees gives no clear one
    for sign in (1.0, -1.0):
        def unpack(vector, sign=sign):
            values = np.exp(vector)
            index = 1 + len(zeros) + len(poles)
            pairs_out = [(values[index + 2 * k], values[index + 2 * k + 1]) for k in range(len(pairs))]
            end = index + 2 * len(pairs)
            return Response(sign * values[0], list(values[1:1 + len(zeros)]), list(values[1 + len(zeros):index]),
                            pairs_out, vector[end] * 1e-12 if delay else 0.0)

        def residual(vector, unpack=unpack):
            ratio = unpack(vector)(frequency) / measured
            return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

        start = [0.0] + [np.log(value) for value in (*zeros, *poles)]
        for f0, q in pairs:
            start += [np.log(f0), np.log(q)]
        start = np.array(start + ([0.0] if delay else []))
        start[0] = np.log(abs(measured[middle] / unpack(start)(frequency[middle])))
        # Trial steps may run a zero or pole off to infinity
        with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
            result = least_squares(residual, start, method="lm", max_nfev=4000)
        if best is None or result.cost < best[0]:
            best = (result.cost, unpack(result.x))
    fitted = best[1]
    error = np.abs(20 * np.log10(np.abs(fitted(frequency) / measured)))
    return fitted, float(error.max())


# NOISE DENSITIES
@dataclass
class Density:
    """white (1 + (f/rise)^2) / (1 + (f/fall)^2) + band x^2 / ((1 + x^2) (1 + (f/band_high)^2)), x = f/band_low, per hertz."""
    white: float
    rise: float
    fall: float
    band: float = 0.0
    band_low: float = 1.0
    band_high: float = 1.0

    def __call__(self, frequency):
        frequency = np.asarray(frequency, float)
        x = frequency / self.band_low
        shaped = self.band * x ** 2 / ((1 + x ** 2) * (1 + (frequency / self.band_high) ** 2))
        return self.white * (1 + (frequency / self.rise) ** 2) / (1 + (frequency / self.fall) ** 2) + shaped

    def describe(self, unit):
        text = f"{np.sqrt(self.white):.4g} {unit}/rtHz white, rising from {self.rise:.4g} Hz, falling from {self.fall:.4g} Hz"
        if self.band:
            text += f", band {np.sqrt(self.band):.4g} {unit}/rtHz from {self.band_low:.4g} to {self.band_high:.4g} Hz"
        return text


def fit_density(frequency, density, band=False):
    """Fit a Density (per hertz) to a measured density on log power."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) != len(density) or len(frequency) < 8:
        raise ModelError("too few noise points for the fit")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise density must be positive and finite")
    floor = float(np.min(density))
    shaped = []
    if band:
        peak = frequency[np.argmax(density[: len(density) // 2])]
        shaped = [np.log(4 * max(float(np.max(density)) - floor, floor)), np.log(peak / 2), np.log(peak * 2)]

    def unpack(vector):
        return Density(*np.exp(vector))

    def residual(vector):
        return np.log(unpack(vector)(frequency) / density)

    # A density that rises at the top of the band and one that falls there start from different shapes
    results = [least_squares(residual, np.array([np.log(floor), np.log(rise), np.log(fall)] + shaped), method="lm", max_nfev=4000)
               for rise, fall in ((frequency[-1], 4 * frequency[-1]), (frequency[-1], frequency[-1] / 4))]
    result = min(results, key=lambda item: item.cost)
    fitted = unpack(result.x)
    error = np.abs(np.sqrt(fitted(frequency) / density) - 1)
    return fitted, float(error.max())


def integrated(frequency_density, low, high, points=4000):
    """rms of a density (per hertz, a function of frequency) from low to high."""
    grid = np.logspace(np.log10(low), np.log10(high), points)
    return float(np.sqrt(np.trapezoid(frequency_density(grid), grid)))


# LIMITING
@dataclass
class Limiter:
    """The buffer's degenerated pair at DC: vin = offset + knee u + degeneration tanh(u), vout = full_scale tanh(u).

    full_scale is the tail current times the load, knee is 2 kT/q of the pair, and degeneration is the tail
    current times the emitter resistance, the resistors' and the devices' own (volts).
    """
    full_scale: float
    knee: float
    degeneration: float
    offset: float = 0.0

    def gain(self):
        return self.full_scale / (self.knee + self.degeneration)

    def __call__(self, vin):
        # vin rises with u, so the transfer is read off a table of u; past 12 knees tanh(u) is 1
        u = np.linspace(-12, 12, 8001)
        return np.interp(np.asarray(vin, float) - self.offset, self.knee * u + self.degeneration * np.tanh(u),
                         self.full_scale * np.tanh(u))

    def shape(self, signal):
        """The transfer about its own centre at unit small-signal gain, for a linear response after it to carry the gain."""
        return replace(self, offset=0.0)(signal) / self.gain()

    def describe(self):
        return (f"full scale {self.full_scale * 1e3:.2f} mV, knee {self.knee * 1e3:.2f} mV, degeneration "
                f"{self.degeneration * 1e3:.2f} mV, offset {self.offset * 1e3:.3f} mV, small-signal gain {self.gain():.4f}")


def fit_limiter(vin, vout):
    """Least-squares fit of a Limiter to a DC sweep of the buffer. Returns the limiter and its worst error, V."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) != len(vout) or len(vin) < 16:
        raise ModelError("too few points in the buffer's DC sweep")
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise ModelError("the buffer's DC sweep holds non-finite values")
    if np.any(np.diff(vin) <= 0) or np.any(np.diff(vout) <= 0):
        raise ModelError("the buffer's DC sweep does not rise monotonically")
    slope = np.gradient(vout, vin)
    centre = int(np.argmax(slope))
    # Without both ends well into limiting the full scale and the knee can't be told apart
    if max(slope[0], slope[-1]) > slope[centre] / 3 or centre in (0, len(vin) - 1):
        raise ModelError(f"the buffer's DC sweep from {vin[0]:g} to {vin[-1]:g} V does not reach its limiting at both ends")
    full_scale = (vout[-1] - vout[0]) / 2

    def unpack(vector):
        return Limiter(*np.exp(vector[:3]), vector[3])

    def residual(vector):
        return unpack(vector)(vin) - vout

    start = np.array([np.log(full_scale), np.log(0.3 * full_scale / slope[centre]), np.log(0.7 * full_scale / slope[centre]),
                      vin[centre]])
    result = least_squares(residual, start, method="lm", max_nfev=4000)
    return unpack(result.x), float(np.max(np.abs(result.fun)))


def through(response, signal, step, lead=32, length=256):
    """A sampled waveform through a short response: its impulse response delayed by lead samples, so that a
    fitted delay below zero stays causal, convolved with the waveform and the lead taken off again."""
    frequency = np.fft.rfftfreq(length, step)
    kernel = np.fft.irfft(response(frequency) * np.exp(-2j * np.pi * frequency * lead * step), length)
    return oaconvolve(signal, kernel)[lead: lead + len(signal)]


# STATISTICS
def q_function(x):
    """Tail probability of the unit normal beyond x."""
    return 0.5 * erfc(np.asarray(x, float) / np.sqrt(2))


def q_inverse(probability):
    return float(np.sqrt(2) * erfcinv(2 * probability))


def ber(oma, eye_per_amp, sigma):
    """Bit error ratio of a decision at the eye's centre: half the eye against the output noise."""
    return q_function(np.asarray(oma, float) * eye_per_amp / (2 * sigma))


# PATTERNS
def prbs31_around_ones(before, after):
    """PRBS-31 (x^31 + x^28 + 1) from before bits ahead of its run of 31 ones to after bits past that run's start."""
    # Step the register back from the state of all ones: the bit that left the top returns as the
    # feedback bit less bit 27's share
    state = 0x7FFFFFFF
    for _ in range(before):
        shifted = state >> 1
        state = shifted | (((state & 1) ^ ((shifted >> 27) & 1)) << 30)
    # Then read forward, where o[k + 31] = o[k] xor o[k + 3] gives 28 bits at a time
    bits = np.zeros(max(before + after, 31), dtype=np.int8)
    bits[:31] = [(state >> (30 - k)) & 1 for k in range(31)]
    for k in range(0, len(bits) - 31, 28):
        end = min(k + 59, len(bits))
        bits[k + 31:end] = bits[k:end - 31] ^ bits[k + 3:end - 28]
    return bits[: before + after]


# THE LANE
@dataclass
class Lane:
    tia: Response  # transimpedance with the loop open, ohm
    ch: Response
    pa: Response
    buf: Response
    injection: Response  # inj current to the lane's output voltage, ohm
    ocl: dict  # mode: output voltage to injected current, siemens
    tia_noise: Density  # A^2/Hz at the input
    stage_noise: dict  # stage: V^2/Hz at its input
    limiter: Limiter = None  # the buffer at large signal, ahead of its linear response

    def forward(self, frequency):
        return self.ch(frequency) * self.pa(frequency) * self.buf(frequency)

    def before_buffer(self, frequency, mode="normal"):
        """Transimpedance to the buffer's input, with the loop closed."""
        return self.tia(frequency) * self.ch(frequency) * self.pa(frequency) / (1 + self.loop_gain(frequency, mode))

    def loop_gain(self, frequency, mode="normal"):
        return self.injection(frequency) * self.ocl[mode](frequency)

    def transimpedance(self, frequency, mode="normal"):
        return self.tia(frequency) * self.forward(frequency) / (1 + self.loop_gain(frequency, mode))

    def crossover(self, mode):
        """Frequency where the loop gain falls through 1, and the phase margin there."""
        grid = np.logspace(1, 10, 2000)
        magnitude = np.abs(self.loop_gain(grid, mode))
        below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
        if not len(below):
            raise ModelError(f"the {mode} loop gain never falls through 1 between 10 Hz and 10 GHz")
        low, high = grid[below[0]], grid[below[0] + 1]
        frequency = brentq(lambda f: np.log(np.abs(self.loop_gain(f, mode))), low, high)
        margin = 180 + np.degrees(np.angle(self.loop_gain(frequency, mode)))
        return frequency, float(margin)

    def output_noise(self, frequency):
        """Output noise density, V^2/Hz: the TIA's input current and each stage's input voltage."""
        closed = 1 / (1 + self.loop_gain(frequency))
        density = self.tia_noise(frequency) * np.abs(self.transimpedance(frequency)) ** 2
        density = density + self.stage_noise["ch"](frequency) * np.abs(self.forward(frequency) * closed) ** 2
        density = density + self.stage_noise["pa"](frequency) * np.abs(self.pa(frequency) * self.buf(frequency) * closed) ** 2
        density = density + self.stage_noise["buf"](frequency) * np.abs(self.buf(frequency) * closed) ** 2
        return density

    def input_noise(self, band=BAND):
        """Integrated output noise over the midband transimpedance, as the noise bench measures it."""
        return integrated(self.output_noise, *band) / abs(self.transimpedance(MIDBAND))

    def pulse(self, period=1 / RATE, samples=SAMPLES_PER_BIT, length=2 ** 22, edge=EDGE, response=None):
        """Output for one bit of unit current, sampled samples times a bit, from a bit that starts at 0.
        response is the transimpedance unless given."""
        step = period / samples
        frequency = np.fft.rfftfreq(length, step)
        # A bit with linear edges is a rectangle of one period convolved with an edge-long window
        bit = period * np.sinc(frequency * period) * np.exp(-1j * np.pi * frequency * (period + edge))
        window = np.sinc(frequency * edge)
        response = self.transimpedance if response is None else response
        return np.fft.irfft(response(frequency) * bit * window / step, length)

    def cursors(self, count, **options):
        """cursors[phase, k]: output at k bits and phase samples after a unit bit's start."""
        response = self.pulse(**options)
        samples = options.get("samples", SAMPLES_PER_BIT)
        return response[: count * samples].reshape(count, samples).T


def periodic_waveform(lane, bits, period=1 / RATE, samples=SAMPLES_PER_BIT, low=0.0, high=OMA, edge=EDGE):
    """Steady-state output of a repeated pattern, one pattern period, from its harmonics, through the buffer's
    limiter where the lane has one."""
    count = len(bits) * samples
    step = period / samples
    time = np.arange(count) * step
    levels = np.where(np.asarray(bits) > 0, high, low).astype(float)
    # Linear edges of length edge at each bit's start
    current = np.repeat(levels, samples)
    previous = np.repeat(np.roll(levels, 1), samples)
    into = (np.arange(count) % samples) * step / edge
    current = np.where(into < 1, previous + (current - previous) * into, current)
    frequency = np.fft.rfftfreq(count, step)
    spectrum = np.fft.rfft(current)
    if lane.limiter is None:
        return time, np.fft.irfft(spectrum * lane.transimpedance(frequency), count)
    before = np.fft.irfft(spectrum * lane.before_buffer(frequency), count)
    return time, np.fft.irfft(np.fft.rfft(lane.limiter.shape(before)) * lane.buf(frequency), count)


def phase_levels(sequence, cursors, mean=0.0):
    """levels[phase, n]: the output at bit n of a sequence of ones and zeros, at each phase of the cursors."""
    bits = np.asarray(sequence, float)
    size = 1 << int(np.ceil(np.log2(len(bits) + cursors.shape[1])))
    spectrum = np.fft.rfft(bits - mean, size)
    return np.array([np.fft.irfft(spectrum * np.fft.rfft(cursors[phase], size), size)[: len(bits)]
                     for phase in range(cursors.shape[0])])


def buffer_levels(lane, levels, limited=True, period=1 / RATE):
    """Levels after the buffer from levels at its input: the waveform that they interleave through the limiter,
    unless limited is false, then through the buffer's linear response."""
    phases, count = levels.shape
    signal = levels.T.reshape(-1)
    if limited:
        signal = lane.limiter.shape(signal)
    return through(lane.buf, signal, period / phases).reshape(count, phases).T


def best_eye(levels, sequence, delays=4):
    """Eye height at the best phase and bit delay of levels[phase, n] against a sequence of ones and zeros, and
    that phase's levels."""
    bits = np.asarray(sequence, float)
    best = (-np.inf, 0, None)
    for delay in range(delays):
        # levels[n] against bits[n - delay]
        shifted, labels = levels[:, delay:], bits[: len(bits) - delay]
        heights = shifted[:, labels > 0].min(axis=1) - shifted[:, labels == 0].max(axis=1)
        phase = int(np.argmax(heights))
        if heights[phase] > best[0]:
            best = (float(heights[phase]), (delay, phase), shifted[phase])
    return best


def sampled_eye(sequence, cursors, mean=0.0, delays=4):
    """Eye height at the best phase and bit delay of a sequence of ones and zeros, and that phase's levels."""
    return best_eye(phase_levels(sequence, cursors, mean), sequence, delays)


def run_drop(levels, bits, length=31, first=3):
    """Level drop in dB over the first run of length equal bits: its bit first against its last."""
    bits = np.asarray(bits)
    run = 0
    for index, bit in enumerate(bits):
        run = run + 1 if index and bit == bits[index - 1] else 1
        if run == length and (index + 1 == len(bits) or bits[index + 1] != bit):
            start = index - length + 1
            return float(20 * np.log10(levels[start + first - 1] / levels[index]))
    raise ModelError(f"the sequence holds no run of {length} equal bits")


# BLOCK RUNS
def complex_column(path, name):
    columns = table.read(path)
    try:
        return columns["frequency"], columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    except KeyError:
        raise ModelError(f"{path}: no {name}_re and {name}_im columns") from None


def band(frequency, values, low, high):
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 8:
        raise ModelError(f"the run holds fewer than 8 points from {low:g} to {high:g} Hz")
    return frequency[keep], values[keep]


def referred(noise_path, gain_frequency, gain):
    """Input-referred density (per hertz) from an output noise run and the same block's gain."""
    frequency, output = table.pair(noise_path, "onoise")
    if frequency[0] < gain_frequency[0] * 0.9999 or frequency[-1] > gain_frequency[-1] * 1.0001 or frequency[-1] < BAND[1]:
        raise ModelError(f"{noise_path}: the noise run reaches outside its gain run, or stops below {BAND[1]:g} Hz")
    magnitude = np.exp(np.interp(np.log(frequency), np.log(gain_frequency), np.log(np.abs(gain))))
    return frequency, (output / magnitude) ** 2


FIT_BAND = (1e6, 60e9)
LOOP_BAND = (1e3, 200e6)


def heated(response, thermal):
    """A response fitted isothermal, with the electrothermal part (gain - 1) through one pole added exactly:
    (gain + s tau) / (1 + s tau) is a gain, a zero at gain / (2 pi tau) and a pole at 1 / (2 pi tau)."""
    gain, tau = thermal["gain"], thermal["tau"]
    if not gain > 0 or not tau > 0:
        raise ModelError(f"a thermal part of gain {gain:.4g} and time constant {tau:.4g} s")
    return Response(response.gain * gain, [*response.zeros, gain / (2 * np.pi * tau)], [*response.poles, 1 / (2 * np.pi * tau)],
                    list(response.pairs), response.delay)


def fit_loop(folder, thermal):
    """The injection (inj current to the lane's output) and both modes of the offset loop, fitted up to a decade
    above each mode's crossover on the isothermal runs. Returns the injection on the heated view, the loop and
    each fit's worst error."""
    folder = Path(folder)
    errors = {}
    loop_frequency, injection_run = band(*complex_column(folder / "model_loop_ac.txt", "injn"), *LOOP_BAND)
    injection, errors["injection_db"] = fit_response(loop_frequency, injection_run, zeros=[], poles=[50e6])
    ocl = {}
    normal_frequency, normal = band(*complex_column(folder / "model_loop_ac.txt", "ocln"), LOOP_BAND[0], 3e6)
    ocl["normal"], errors["ocl_normal_db"] = fit_response(normal_frequency, normal, zeros=[], poles=[10.0, 1e6, 3e6])
    fast_frequency, fast = band(*complex_column(folder / "model_loop_ac.txt", "oclf"), LOOP_BAND[0], 60e6)
    ocl["fast"], errors["ocl_fast_db"] = fit_response(fast_frequency, fast, zeros=[10e6], poles=[60e3, 30e6, 60e6])
    return heated(injection, thermal["inj"]), ocl, errors


def buffer_limiter(folder, buf):
    """The buffer's limiter, fitted to its DC sweep, and its worst error. The sweep's small-signal gain must be
    the .ac run's, since the limiter is applied at unit gain ahead of the linear response."""
    columns = table.read(Path(folder) / "model_buf_dc.txt")
    limiter, error = fit_limiter(columns[next(iter(columns))], table.column(columns, "limit"))
    if abs(limiter.gain() / buf.gain - 1) > 0.02:
        raise ModelError(f"the buffer's DC sweep gives a small-signal gain of {limiter.gain():.4g}, its .ac run {buf.gain:.4g}")
    return limiter, error


def fit_lane(folder, thermal):
    """Fit every block from the isothermal runs in folder, with the thermal parts of the inj and in paths.
    Returns the lane and each fit's worst error."""
    folder = Path(folder)
    errors = {}
    frequency, tia_open = band(*complex_column(folder / "model_tia_ac.txt", "tia"), *FIT_BAND)
    # The TIA carries the CB node's shelf, and the whole signal path's electrothermal part on top
    tia, errors["tia_db"] = fit_response(frequency, tia_open, zeros=[30e6], poles=[60e6, 60e9],
                                         pairs=[(25e9, 0.7)], delay=True)
    tia = heated(tia, thermal["in"])
    stages = {}
    shapes = {"ch": ([150e9], [], [(40e9, 0.9)]), "pa": ([20e9], [30e9, 60e9], []), "buf": ([20e9], [30e9, 60e9], [])}
    for name, (zeros, poles, pairs) in shapes.items():
        stage_frequency, gain = band(*complex_column(folder / f"model_{name}_ac.txt", "gain"), *FIT_BAND)
        stages[name], errors[f"{name}_db"] = fit_response(stage_frequency, gain, zeros, poles, pairs, delay=True)
    limiter, limiter_error = buffer_limiter(folder, stages["buf"])
    errors["limiter_mv"] = limiter_error * 1e3
    errors["limiter_gain_pct"] = abs(limiter.gain() / stages["buf"].gain - 1)

    injection, ocl, loop_errors = fit_loop(folder, thermal)
    errors |= loop_errors

    # Noise referred through the closed lane's own TIA response, where the loop's injector adds its share
    chain_frequency, closed_tia = complex_column(folder / "model_chain_ac.txt", "tia")
    noise_frequency, tia_density = referred(folder / "model_tia_noise.txt", chain_frequency, closed_tia)
    # The TIA's density is fitted over the noise band alone: above 20 GHz it climbs with the TIA's steep
    # roll-off, which no figure integrates and which would pull the fit off within the band
    noise_frequency, tia_density = band(noise_frequency, tia_density, BAND[0] / 2, BAND[1])
    tia_noise, errors["tia_noise_pct"] = fit_density(noise_frequency, tia_density, band=True)
    stage_noise = {}
    for name in ("ch", "pa", "buf"):
        gain_frequency, gain = complex_column(folder / f"model_{name}_ac.txt", "gain")
        density_frequency, density = band(*referred(folder / f"model_{name}_noise.txt", gain_frequency, gain), BAND[0] / 2, 40e9)
        stage_noise[name], errors[f"{name}_noise_pct"] = fit_density(density_frequency, density)
    errors = {key: value * (100 if key.endswith("pct") else 1) for key, value in errors.items()}
    return Lane(tia, stages["ch"], stages["pa"], stages["buf"], injection, ocl, tia_noise, stage_noise, limiter), errors


def chain_noise(folder):
    """The chain's own .noise over its transimpedance at the midband, as the noise bench measures it."""
    folder = Path(folder)
    frequency, chain = complex_column(folder / "model_chain_ac.txt", "chain")
    gain = float(np.exp(np.interp(np.log(MIDBAND), np.log(frequency), np.log(np.abs(chain)))))
    return noise.integrate(*table.pair(folder / "model_chain_noise.txt", "onoise"), *BAND) / gain, frequency, chain


# FIGURES
def figures(lane, folder, thermal, transistor_eye=None):
    """{name: value} of every printed figure, and the BER curve."""
    out = {}
    model_noise = lane.input_noise()
    spice_noise, frequency, chain = chain_noise(folder)
    # The chain's own run is isothermal, so it gets the in path's thermal part as the model's TIA does
    chain = chain * loop.thermal_factor(frequency, thermal["in"]["gain"], thermal["in"]["tau"])
    out["noise_ua"] = model_noise * 1e6
    out["noise_spice_ua"] = spice_noise * 1e6
    out["noise_error_pct"] = 100 * abs(model_noise - spice_noise) / spice_noise
    modelled = np.abs(lane.transimpedance(frequency))
    keep = (frequency >= BAND[0]) & (frequency <= 40e9)
    out["gain_error_db"] = float(np.max(np.abs(20 * np.log10(modelled[keep] / np.abs(chain[keep])))))
    out["midband_db"] = 20 * np.log10(abs(lane.transimpedance(MIDBAND)))

    for mode in ("normal", "fast"):
        crossing, margin = lane.crossover(mode)
        suffix = "_fast" if mode == "fast" else ""
        out[f"loop_fc{suffix}_mhz"] = crossing / 1e6
        out[f"loop_pm{suffix}_deg"] = margin

    # PRBS-7 with and without the buffer's limiter
    linear = replace(lane, limiter=None)
    for suffix, view in (("", lane), ("_linear", linear)):
        time, output = periodic_waveform(view, eye.prbs7(127))
        out[f"eye{suffix}_mv"] = prbs7_eye(time, output) * 1e3
    if transistor_eye is not None:
        out["eye_transistor_mv"] = transistor_eye * 1e3
        out["eye_difference_mv"] = out["eye_mv"] - transistor_eye * 1e3

    # PRBS-31 from half a million bits before its run of 31 ones to half a million after; the cursors hold the
    # loop's tail
    long_bits = prbs31_around_ones(1 << 19, 1 << 19)
    height, (delay, _), levels = sampled_eye(long_bits, lane.cursors(1 << 18) * OMA, mean=0.5)
    out["prbs31_eye_linear_mv"] = height * 1e3
    out["prbs31_drop_linear_db"] = run_drop(levels, long_bits[: len(long_bits) - delay])
    limited_height = height
    if lane.limiter is not None:
        before = phase_levels(long_bits, lane.cursors(1 << 18, response=lane.before_buffer) * OMA, mean=0.5)
        limited_height, (delay, _), levels = best_eye(buffer_levels(lane, before), long_bits)
    out["prbs31_eye_mv"] = limited_height * 1e3
    out["prbs31_drop_db"] = run_drop(levels, long_bits[: len(long_bits) - delay])

    # The sensitivity is a small-signal figure, so it takes the linear eye. The limiter's share at that OMA
    # is printed beside it.
    sigma = integrated(lane.output_noise, *BAND)
    out["output_noise_mv"] = sigma * 1e3
    eye_per_amp = height / OMA
    if eye_per_amp <= 0:
        raise ModelError("the PRBS-31 eye is closed, so no OMA reaches the target BER")
    sensitivity = 2 * sigma * q_inverse(TARGET_BER) / eye_per_amp
    out["sensitivity_ua"] = sensitivity * 1e6
    if lane.limiter is not None:
        small = before * sensitivity / OMA
        heights = [best_eye(buffer_levels(lane, small, limited), long_bits)[0] for limited in (True, False)]
        out["sensitivity_compression_pct"] = 100 * (1 - heights[0] / heights[1])
    oma = np.linspace(2e-6, 60e-6, 59)
    curve = np.column_stack([oma * 1e6, ber(oma, eye_per_amp, sigma)])
    return out, curve


def prbs7_eye(time, output, period=1 / RATE):
    """Eye of one period of a repeated PRBS-7 waveform: three periods, read over the last two as the eye bench reads its run."""
    repeated_time = np.concatenate([time + k * 127 * period for k in range(3)])
    repeated = np.tile(output, 3)
    return eye.opening(repeated_time, repeated - np.mean(output), eye.prbs7(3 * 127 + 16), period, 127 * period)["eye"]


def write_parameters(lane, errors, path):
    def encode(item):
        return {key: value for key, value in item.__dict__.items()}
    data = {"tia": encode(lane.tia), "ch": encode(lane.ch), "pa": encode(lane.pa), "buf": encode(lane.buf),
            "injection": encode(lane.injection), "ocl": {mode: encode(value) for mode, value in lane.ocl.items()},
            "tia_noise": encode(lane.tia_noise), "stage_noise": {name: encode(value) for name, value in lane.stage_noise.items()},
            "limiter": encode(lane.limiter) if lane.limiter is not None else None, "fit_errors": errors}
    Path(path).write_text(json.dumps(data, indent=1))


def read_parameters(path):
    try:
        data = json.loads(Path(path).read_text())
        lane = Lane(Response(**data["tia"]), Response(**data["ch"]), Response(**data["pa"]), Response(**data["buf"]),
                    Response(**data["injection"]), {mode: Response(**value) for mode, value in data["ocl"].items()},
                    Density(**data["tia_noise"]), {name: Density(**value) for name, value in data["stage_noise"].items()},
                    Limiter(**data["limiter"]) if data["limiter"] is not None else None)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None
    for pair in (*lane.tia.pairs, *lane.ch.pairs, *lane.pa.pairs, *lane.buf.pairs):
        if len(pair) != 2:
            raise ModelError(f"{path}: a pole pair is not (f0, Q)")
    return lane


def plot_ber(curves, path):
    """BER against OMA, one curve for each (label, [oma_ua, ber] rows)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for label, curve in curves:
        axes.semilogy(curve[:, 0], curve[:, 1], label=label)
    axes.axhline(TARGET_BER, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-15, 1)
    axes.set_xlabel("OMA (uA)")
    axes.set_ylabel("bit error ratio")
    axes.grid(alpha=0.3, which="both")
    if len(curves) > 1:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


BLOCK_RUNS = ("chain", "ch", "pa", "buf", "loop")


def loop_figures(injection, ocl):
    out = {}
    lane = Lane(None, Response(1.0), Response(1.0), Response(1.0), injection, ocl, None, {})
    for mode in ("normal", "fast"):
        crossing, margin = lane.crossover(mode)
        suffix = "_fast" if mode == "fast" else ""
        out[f"loop_fc{suffix}_mhz"] = crossing / 1e6
        out[f"loop_pm{suffix}_deg"] = margin
    return out


def run_blocks(folder, header, netlist, cells, root, code, temp, names):
    """The block decks named, on the isothermal cells and at the code. Each must run at the corner's temperature."""
    for name in names:
        template = f"benches/model_{name}.sp" if name != "eye" else "benches/model_eye.sp"
        # The transistor eye is a transient, so it keeps self-heating
        cell_file = netlist if name == "eye" else cells
        text = trim.simulate(trim.compose(template, header, cell_file, root, code), folder, Path(template).stem)
        found = trim.temperatures(text)
        if not found or any(abs(value - temp) > 1e-6 for value in found):
            raise ModelError(f"{Path(template).stem}.sp ran at {', '.join(f'{value:g}' for value in found) or 'no'} C, not at {temp:g} C")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches, fit the model and print its figures.")
    parser.add_argument("--header", required=True, help="the corner's models, temperature and parameters")
    parser.add_argument("--netlist", required=True, help="the cells")
    parser.add_argument("--folder", required=True, help="where the decks run and write")
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature, C")
    parser.add_argument("--step", default="benches/step.sp", help="template of the trim search")
    parser.add_argument("--loop", action="store_true", help="the offset loop's blocks alone, at code 2")
    args = parser.parse_args(argv)
    root, folder = Path.cwd(), Path(args.folder)
    try:
        if args.loop:
            cells, thermal = loop.thermal_runs(folder, args.header, args.netlist, root)
            run_blocks(folder, args.header, args.netlist, cells, root, 2, args.temp, ["loop"])
            injection, ocl, errors = fit_loop(folder, thermal)
            values = loop_figures(injection, ocl)
        else:
            code, _, _ = trim.search(folder, args.header, args.netlist, root, args.step)
            cells, thermal = loop.thermal_runs(folder, args.header, args.netlist, root, ("inj", "in"))
            run_blocks(folder, args.header, args.netlist, cells, root, code, args.temp, [*BLOCK_RUNS, "eye"])
            lane, errors = fit_lane(folder, thermal)
            time, signal = table.pair(folder / "model_eye.txt", "vdiff")
            transistor = eye.opening(time, signal, eye.prbs7(254 + 16), 1 / RATE, 127 / RATE)["eye"]
            values, curve = figures(lane, folder, thermal, transistor)
    except (OSError, ModelError, loop.LoopError, trim.TrimError, table.WaveformError, eye.EyeError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for port, part in thermal.items():
        print(f"thermal part at {port}: gain {part['gain']:.4f}, time constant {part['tau'] * 1e9:.3f} ns, misfit {part['misfit']:.3f}%")
    if args.loop:
        print(f"  injection: {injection.describe()}")
        for mode, response in ocl.items():
            print(f"  ocl {mode}: {response.describe()}")
        for name, value in errors.items():
            print(f"fit_{name} = {value:.4f}")
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        return 0
    write_parameters(lane, errors, folder / "model.json")
    np.savetxt(folder / "ber.txt", curve, header="oma_ua ber", comments="")
    plot_ber([(os.environ.get("SIGNOFF_CORNER", "model"), curve)], folder / "ber.png")
    print("model blocks, fitted to their isothermal runs with the thermal parts added")
    for name in ("tia", "ch", "pa", "buf", "injection"):
        print(f"  {name}: {getattr(lane, name).describe()}")
    print(f"  buf limiting: {lane.limiter.describe()}")
    for mode, response in lane.ocl.items():
        print(f"  ocl {mode}: {response.describe()}")
    print(f"  tia input noise: {lane.tia_noise.describe('A')}")
    for name, density in lane.stage_noise.items():
        print(f"  {name} input noise: {density.describe('V')}")
    print(f"code = {code}")
    for name, value in errors.items():
        print(f"fit_{name} = {value:.4f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
