from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from kakora import eye, loop, model, table

THERMAL = {"inj": {"gain": 1.3, "tau": 7e-9}, "in": {"gain": 1.25, "tau": 6.5e-9}}


def flat(gain=1.0):
    return model.Response(gain)


def simple_lane(tia, ocl_gain=0.0, tia_noise=None):
    silent = model.Density(1e-40, 1e30, 1e31)
    return model.Lane(tia, flat(), flat(), flat(), model.Response(-1000.0),
                      {"normal": model.Response(-ocl_gain, poles=[1.0]), "fast": model.Response(-ocl_gain, poles=[1.0])},
                      tia_noise or silent, {"ch": silent, "pa": silent, "buf": silent})


# NOISE BANDWIDTH
def test_single_pole_noise_is_the_arctangent_band():
    white, pole = 4e-24, 1e9
    density = lambda f: white / (1 + (f / pole) ** 2)
    expected = np.sqrt(white * pole * (np.arctan(20e9 / pole) - np.arctan(10e6 / pole)))
    assert model.integrated(density, 10e6, 20e9) == pytest.approx(expected, rel=1e-3)


def test_single_pole_noise_bandwidth_is_pi_over_two_times_the_pole():
    white, pole = 1.0, 1e6
    rms = model.integrated(lambda f: white / (1 + (f / pole) ** 2), 1.0, 1e12, points=20000)
    assert rms ** 2 == pytest.approx(np.pi / 2 * pole, rel=2e-3)


def test_lane_input_noise_of_a_single_pole_tia():
    resistance, pole, white = 2000.0, 5e9, (5e-12) ** 2
    lane = simple_lane(model.Response(resistance, poles=[pole]), tia_noise=model.Density(white, 1e30, 1e31))
    output = np.sqrt(white * resistance ** 2 * pole * (np.arctan(20e9 / pole) - np.arctan(10e6 / pole)))
    gain = resistance / abs(1 + 1j * 500e6 / pole)
    assert lane.input_noise() == pytest.approx(output / gain, rel=2e-3)


# ERROR FUNCTION
def test_q_function_at_ber_1e_12():
    assert model.q_inverse(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert model.q_function(7.0345) == pytest.approx(1e-12, rel=1e-3)
    assert model.q_function(0.0) == pytest.approx(0.5)


def test_ber_falls_with_oma_and_rises_with_noise():
    low, high = model.ber([10e-6, 20e-6], 1000.0, 1e-3)
    assert high < low
    assert model.ber(20e-6, 1000.0, 2e-3) > model.ber(20e-6, 1000.0, 1e-3)
    # Half the eye over sigma
    assert model.ber(2 * 7.0345e-6, 1000.0, 1e-3) == pytest.approx(1e-12, rel=1e-2)


# TIME RESPONSE
def test_two_pole_pulse_follows_the_step_response():
    first, second = 3e9, 12e9
    lane = simple_lane(model.Response(1.0, poles=[first, second]))
    period, samples = 40e-12, 16
    pulse = lane.pulse(period=period, samples=samples, length=1 << 14, edge=1e-15)
    w1, w2 = 2 * np.pi * first, 2 * np.pi * second

    def step(t):
        t = np.maximum(t, 0)
        return 1 - (w2 * np.exp(-w1 * t) - w1 * np.exp(-w2 * t)) / (w2 - w1)

    time = np.arange(400) * period / samples
    expected = step(time) - step(time - period)
    assert np.max(np.abs(pulse[:400] - expected)) < 0.01
    # Its peak lands after the bit's middle and below the final value of a long bit
    assert 0.4 < pulse.max() < 1.0


def test_pulse_sign_follows_the_gain():
    lane = simple_lane(model.Response(-500.0, poles=[10e9]))
    assert lane.pulse(length=1 << 12).min() < -100


def test_periodic_waveform_of_a_wide_band_lane_is_the_pattern():
    lane = simple_lane(model.Response(1000.0, poles=[300e9]))
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    time, output = model.periodic_waveform(lane, bits, samples=16)
    middles = output[8::16]
    assert np.allclose(middles, np.where(bits > 0, 40e-3, 0.0), atol=0.4e-3)


# LOOP
def test_integrator_loop_crosses_at_its_unity_gain_frequency():
    # injection -1000 ohm, flat stages, and -K/s: loop gain 1000 K / s
    unity = 2e5
    k = unity / 1000  # -k / (1 + s / 2 pi) is -k / jf well above 1 Hz
    lane = simple_lane(model.Response(1000.0), ocl_gain=k)
    frequency, margin = lane.crossover("normal")
    assert frequency == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.5)


def test_closed_loop_takes_out_dc():
    lane = simple_lane(model.Response(1000.0), ocl_gain=2 * np.pi * 1e5 / 1000)
    assert abs(lane.transimpedance(10.0)) < 1
    assert abs(lane.transimpedance(1e9)) == pytest.approx(1000, rel=1e-3)


def test_loop_gain_leaves_out_the_stages():
    # The injection runs from inj to the lane's output, so the stages' gain is in it already
    lane = simple_lane(model.Response(1000.0), ocl_gain=2e5 / 1000)
    lane.ch = model.Response(10.0)
    assert lane.crossover("normal")[0] == pytest.approx(2e5, rel=1e-3)


def test_no_crossover_fails():
    lane = simple_lane(model.Response(1000.0), ocl_gain=1e-12)
    with pytest.raises(model.ModelError):
        lane.crossover("fast")


# FITS
def test_heated_response_is_the_isothermal_one_times_the_thermal_part():
    flat = model.Response(-4000.0, poles=[50e6])
    frequency = np.logspace(3, 9, 50)
    expected = flat(frequency) * loop.thermal_factor(frequency, 1.39, 7e-9)
    assert np.allclose(model.heated(flat, {"gain": 1.39, "tau": 7e-9})(frequency), expected, rtol=1e-9)
    assert abs(model.heated(flat, {"gain": 1.39, "tau": 7e-9})(1.0)) == pytest.approx(4000 * 1.39, rel=1e-6)


def test_heated_response_of_a_garbled_thermal_part_fails():
    with pytest.raises(model.ModelError):
        model.heated(model.Response(1.0), {"gain": -1.2, "tau": 7e-9})
    with pytest.raises(model.ModelError):
        model.heated(model.Response(1.0), {"gain": 1.2, "tau": 0.0})


def write_loop_runs(path, unity_normal, unity_fast, injection=-4000.0, cb_pole=50e6):
    frequency = np.logspace(3, 8.5, 221)
    s = 2j * np.pi * frequency
    front = injection / (1 + s / (2 * np.pi * cb_pole))
    # ocl = K / s with the loop gain front(0) K / s crossing at the unity frequency, a pole or two above
    normal = 2 * np.pi * unity_normal / (injection * s) / (1 + s / (2 * np.pi * 2e6))
    fast = 2 * np.pi * unity_fast / (injection * s) / (1 + s / (2 * np.pi * 150e6))
    write_complex(path, ["injn", "injf", "ocln", "oclf"], frequency, {"injn": front, "injf": front, "ocln": normal, "oclf": fast})


def test_fit_loop_gives_the_crossovers_of_its_runs(tmp_path):
    write_loop_runs(tmp_path / "model_loop_ac.txt", 300e3, 8e6)
    injection, ocl, errors = model.fit_loop(tmp_path, {"inj": {"gain": 1.0 + 1e-9, "tau": 7e-9}})
    assert max(errors.values()) < 0.05
    figures = model.loop_figures(injection, ocl)
    assert figures["loop_fc_mhz"] == pytest.approx(0.3, rel=0.02)
    assert figures["loop_fc_fast_mhz"] == pytest.approx(8.0 / np.sqrt(1 + (8 / 50) ** 2), rel=0.03)


def test_fit_loop_follows_the_thermal_gain(tmp_path):
    write_loop_runs(tmp_path / "model_loop_ac.txt", 300e3, 8e6)
    flat = model.loop_figures(*model.fit_loop(tmp_path, {"inj": {"gain": 1.0 + 1e-9, "tau": 7e-9}})[:2])
    warm = model.loop_figures(*model.fit_loop(tmp_path, {"inj": {"gain": 1.4, "tau": 7e-9}})[:2])
    # Far below the thermal pole the loop gain rises 1.4 times, so the normal crossover does too
    assert warm["loop_fc_mhz"] == pytest.approx(1.4 * flat["loop_fc_mhz"], rel=0.01)
    assert flat["loop_fc_fast_mhz"] < warm["loop_fc_fast_mhz"] < 1.4 * flat["loop_fc_fast_mhz"]
    assert warm["loop_pm_fast_deg"] < flat["loop_pm_fast_deg"]


def test_fit_loop_of_a_missing_run_fails(tmp_path):
    with pytest.raises(table.WaveformError):
        model.fit_loop(tmp_path, THERMAL)


def test_fit_recovers_a_known_response():
    frequency = np.logspace(6, 10.7, 150)
    truth = model.Response(-900.0, zeros=[25e6], poles=[45e6, 30e9], pairs=[(20e9, 0.85)], delay=0.3e-12)
    fitted, error = model.fit_response(frequency, truth(frequency), zeros=[30e6], poles=[60e6, 60e9],
                                       pairs=[(25e9, 0.7)], delay=True)
    assert error < 0.01
    assert fitted.gain == pytest.approx(-900, rel=1e-3)
    assert fitted.poles[0] == pytest.approx(45e6, rel=1e-2)


def test_fit_of_an_integrator_keeps_its_sign():
    frequency = np.logspace(3, 6.5, 80)
    truth = model.Response(-2.0, poles=[30.0, 8e5])
    fitted, error = model.fit_response(frequency, truth(frequency), zeros=[], poles=[10.0, 1e6])
    assert error < 0.01
    assert fitted.gain < 0


def test_fit_of_a_rising_and_a_falling_density():
    frequency = np.logspace(6.7, 10.6, 120)
    for truth in (model.Density(4e-18, 2e10, 1e13), model.Density(8e-18, 1e12, 1e10)):
        fitted, error = model.fit_density(frequency, truth(frequency))
        assert error < 0.01
        assert model.integrated(fitted, 10e6, 20e9) == pytest.approx(model.integrated(truth, 10e6, 20e9), rel=1e-3)


def test_fit_of_a_density_with_a_band():
    frequency = np.logspace(6.7, 10.6, 120)
    truth = model.Density(25e-24, 1.2e10, 1e15, 4e-22, 1.5e7, 9e7)
    fitted, error = model.fit_density(frequency, truth(frequency), band=True)
    assert error < 0.02


def test_fits_refuse_garbled_responses():
    frequency = np.logspace(6, 10, 50)
    with pytest.raises(model.ModelError):
        model.fit_response(frequency, np.full(50, np.nan), zeros=[], poles=[1e9])
    with pytest.raises(model.ModelError):
        model.fit_density(frequency, -np.ones(50))


# PATTERNS
def lfsr(count, state):
    bits = []
    for _ in range(count):
        top = (state >> 30) & 1
        bits.append(top)
        state = ((state << 1) | (top ^ ((state >> 27) & 1))) & 0x7FFFFFFF
    return np.array(bits)


def test_prbs31_window_matches_the_shift_register():
    before, after = 500, 700
    bits = model.prbs31_around_ones(before, after)
    assert len(bits) == before + after
    assert np.all(bits[before:before + 31] == 1) and bits[before - 1] == 0 and bits[before + 31] == 0
    state = int("".join(str(bit) for bit in bits[:31]), 2)
    assert np.array_equal(lfsr(before + after, state), bits)


def test_sampled_eye_of_a_clean_channel_with_delay():
    bits = model.prbs31_around_ones(200, 300)
    cursors = np.zeros((4, 64))
    cursors[:, 2] = [0.2, 1.0, 0.6, 0.1]  # the data arrive two bits late, best at phase 1
    cursors[:, 3] = 0.05
    height, (delay, phase), levels = model.sampled_eye(bits, cursors, mean=0.5)
    assert (delay, phase) == (2, 1)
    assert height == pytest.approx(1.0 - 0.05, abs=1e-9)


def test_run_drop_reads_the_third_bit_against_the_last():
    bits = np.array([0] * 5 + [1] * 31 + [0] * 5)
    levels = np.where(bits > 0, 1.0, -1.0)
    levels[5 + 2] = 1.2
    assert model.run_drop(levels, bits) == pytest.approx(20 * np.log10(1.2), rel=1e-9)
    levels[5 + 2], levels[5 + 30] = 1.0, 1.2
    assert model.run_drop(levels, bits) == pytest.approx(-20 * np.log10(1.2), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.run_drop(levels[:20], bits[:20])


# BLOCK RUNS
def write_complex(path, names, frequency, values):
    rows = [" frequency " + " ".join(f"{name}_re {name}_im" for name in names)]
    for index, point in enumerate(frequency):
        rows.append(f" {point:.8e} " + " ".join(f"{values[name][index].real:.8e} {values[name][index].imag:.8e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(table.WaveformError):
        model.fit_lane(tmp_path, THERMAL)


def test_garbled_block_run_fails(tmp_path):
    frequency = np.logspace(6, 11, 40)
    write_complex(tmp_path / "model_tia_ac.txt", ["tia"], frequency, {"tia": 900 / (1 + 1j * frequency / 2e10)})
    lines = (tmp_path / "model_tia_ac.txt").read_text().split("\n")
    lines[10] = lines[10].replace("e+", "x+", 1)
    (tmp_path / "model_tia_ac.txt").write_text("\n".join(lines))
    with pytest.raises(table.WaveformError):
        model.fit_lane(tmp_path, THERMAL)


def test_block_run_without_its_columns_fails(tmp_path):
    frequency = np.logspace(6, 11, 40)
    write_complex(tmp_path / "model_tia_ac.txt", ["gain"], frequency, {"gain": 900 / (1 + 1j * frequency / 2e10)})
    with pytest.raises(model.ModelError):
        model.fit_lane(tmp_path, THERMAL)


def test_parameters_round_trip(tmp_path):
    lane = simple_lane(model.Response(1000.0, zeros=[3e7], poles=[5e7, 3e10], pairs=[(2e10, 0.8)], delay=1e-12),
                       ocl_gain=1.0, tia_noise=model.Density(2.5e-23, 1e10, 1e15, 4e-22, 1.5e7, 9e7))
    lane.limiter = PAIR
    path = tmp_path / "model.json"
    model.write_parameters(lane, {"tia_db": 0.1}, path)
    again = model.read_parameters(path)
    frequency = np.logspace(3, 10.5, 30)
    assert np.allclose(again.transimpedance(frequency), lane.transimpedance(frequency))
    assert again.limiter == PAIR
    path.write_text(path.read_text().replace('"gain"', '"gian"', 1))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


# LIMITING
PAIR = model.Limiter(0.22, 0.055, 0.18, 0.002)


def test_limiter_follows_its_parametric_form():
    u = np.linspace(-3, 3, 61)
    vin = PAIR.offset + PAIR.knee * u + PAIR.degeneration * np.tanh(u)
    assert np.allclose(PAIR(vin), PAIR.full_scale * np.tanh(u), atol=1e-6)
    assert PAIR(5.0) == pytest.approx(0.22, rel=1e-9)
    assert PAIR(-5.0) == pytest.approx(-0.22, rel=1e-9)


def test_undegenerated_limiter_is_a_tanh():
    pair = model.Limiter(0.2, 0.052, 0.0)
    vin = np.linspace(-0.3, 0.3, 41)
    assert np.allclose(pair(vin), 0.2 * np.tanh(vin / 0.052), atol=1e-6)


def test_fit_recovers_a_known_limiter():
    vin = np.linspace(-0.4, 0.4, 161)
    fitted, error = model.fit_limiter(vin, PAIR(vin))
    assert error < 1e-5
    for name in ("full_scale", "knee", "degeneration"):
        assert getattr(fitted, name) == pytest.approx(getattr(PAIR, name), rel=1e-3)
    assert fitted.offset == pytest.approx(0.002, abs=1e-5)


def test_fit_of_a_tanh_finds_no_degeneration():
    vin = np.linspace(-0.4, 0.4, 161)
    fitted, error = model.fit_limiter(vin, 0.2 * np.tanh(vin / 0.052))
    assert error < 1e-5
    assert fitted.full_scale == pytest.approx(0.2, rel=1e-3)
    assert fitted.knee == pytest.approx(0.052, rel=1e-3)
    assert fitted.degeneration < 1e-4


def test_limiter_small_signal_gain():
    step = 1e-6
    slope = (PAIR(PAIR.offset + step) - PAIR(PAIR.offset - step)) / (2 * step)
    assert PAIR.gain() == pytest.approx(0.22 / (0.055 + 0.18), rel=1e-9)
    assert slope == pytest.approx(PAIR.gain(), rel=1e-4)
    # The shape is centred and has unit slope, so the buffer's linear response keeps the small-signal gain
    assert PAIR.shape(0.0) == 0.0
    assert (PAIR.shape(step) - PAIR.shape(-step)) / (2 * step) == pytest.approx(1.0, rel=1e-4)


def limited_lane(resistance, limiter, buffer_gain=0.9, buffer_poles=()):
    lane = simple_lane(model.Response(resistance))
    lane.buf = model.Response(buffer_gain, poles=list(buffer_poles))
    lane.limiter = limiter
    return lane


def test_pattern_through_a_known_limiter():
    # u = 2 puts the high level at knee 2 + degeneration tanh 2 on the buffer's input
    pair = model.Limiter(0.2, 0.05, 0.15)
    high = 0.05 * 2 + 0.15 * np.tanh(2)
    lane = limited_lane(high / model.OMA, pair)
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    time, output = model.periodic_waveform(lane, bits, samples=16)
    expected = np.where(bits > 0, 0.9 * 0.2 * np.tanh(2) / pair.gain(), 0.0)
    assert np.allclose(output[8::16], expected, atol=1e-6)
    # Without the limiter the high level is the linear one, larger by the compression
    time, output = model.periodic_waveform(replace(lane, limiter=None), bits, samples=16)
    assert np.allclose(output[8::16], np.where(bits > 0, 0.9 * high, 0.0), atol=1e-6)


def test_limited_eye_meets_the_linear_one_at_small_signals():
    # 40 uA gives a 0.3 V step at the buffer's input, where the shape is at 0.766 of its slope
    lane = limited_lane(1.0, PAIR, buffer_poles=[30e9])
    lane.tia = model.Response(0.3 / model.OMA, poles=[15e9])
    bits = eye.prbs7(127)
    ratios = []
    for current in (model.OMA * 1e-3, model.OMA):
        limited = model.periodic_waveform(lane, bits, high=current)[1]
        linear = model.periodic_waveform(replace(lane, limiter=None), bits, high=current)[1]
        ratios.append(np.ptp(limited) / np.ptp(linear))
    assert ratios[0] == pytest.approx(1.0, abs=1e-4)
    assert 0.7 < ratios[1] < 0.85


def test_buffer_levels_through_a_flat_and_a_delayed_buffer():
    levels = np.random.default_rng(1).normal(0, 0.1, (16, 200))
    lane = limited_lane(1.0, PAIR)
    through = model.buffer_levels(lane, levels, limited=False)
    assert np.allclose(through, 0.9 * levels, atol=1e-9)
    assert np.allclose(model.buffer_levels(lane, levels), 0.9 * PAIR.shape(levels), atol=1e-9)
    # Two samples late, then one early
    step = 1 / model.RATE / 16
    signal = levels.T.reshape(-1)
    for delay in (2, -1):
        lane.buf = model.Response(0.9, delay=delay * step)
        shifted = model.buffer_levels(lane, levels, limited=False).T.reshape(-1)
        assert np.allclose(shifted[5:-5], 0.9 * np.roll(signal, delay)[5:-5], atol=1e-6)


def test_sampled_eye_of_a_limited_buffer():
    bits = model.prbs31_around_ones(200, 300)
    cursors = np.zeros((2, 8))
    cursors[:, 0] = 0.4
    lane = limited_lane(1.0, model.Limiter(0.2, 0.05, 0.15))
    height = model.best_eye(model.buffer_levels(lane, model.phase_levels(bits, cursors, mean=0.5)), bits)[0]
    # Levels of +-0.2 V on the buffer's input, as the parametric form gives them
    u = brentq(lambda u: 0.05 * u + 0.15 * np.tanh(u) - 0.2, 0, 10)
    assert height == pytest.approx(2 * 0.9 * 0.2 * np.tanh(u) / lane.limiter.gain(), rel=1e-6)


def write_sweep(path, vin, vout, name="limit"):
    rows = [f" v-sweep {name}"] + [f" {x:.8e} {y:.8e}" for x, y in zip(vin, vout)]
    path.write_text("\n".join(rows) + "\n")


def test_buffer_limiter_from_its_sweep(tmp_path):
    vin = np.linspace(-0.4, 0.4, 161)
    write_sweep(tmp_path / "model_buf_dc.txt", vin, PAIR(vin))
    limiter, error = model.buffer_limiter(tmp_path, model.Response(PAIR.gain(), poles=[30e9]))
    assert error < 1e-5
    assert limiter.full_scale == pytest.approx(0.22, rel=1e-3)
    # A sweep whose gain is not the .ac run's is of another buffer or another operating point
    with pytest.raises(model.ModelError):
        model.buffer_limiter(tmp_path, model.Response(0.9 * PAIR.gain()))
    with pytest.raises(model.ModelError):
        model.buffer_limiter(tmp_path, model.Response(-PAIR.gain()))


def test_missing_or_garbled_sweep_fails(tmp_path):
    buffer = model.Response(PAIR.gain())
    with pytest.raises(table.WaveformError):
        model.buffer_limiter(tmp_path, buffer)
    vin = np.linspace(-0.4, 0.4, 161)
    write_sweep(tmp_path / "model_buf_dc.txt", vin, PAIR(vin), name="vout")
    with pytest.raises(table.WaveformError):
        model.buffer_limiter(tmp_path, buffer)
    write_sweep(tmp_path / "model_buf_dc.txt", vin, PAIR(vin))
    lines = (tmp_path / "model_buf_dc.txt").read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "model_buf_dc.txt").write_text("\n".join(lines))
    with pytest.raises(table.WaveformError):
        model.buffer_limiter(tmp_path, buffer)


def test_fit_of_a_bad_sweep_fails():
    vin = np.linspace(-0.4, 0.4, 161)
    vout = PAIR(vin)
    for bad_in, bad_out in ((vin[:10], vout[:10]),  # too few points
                            (vin, np.where(np.arange(161) == 80, np.nan, vout)),  # a lost point
                            (vin, -vout),  # falling
                            (vin[::-1], vout[::-1]),  # input not rising
                            (vin * 0.2, PAIR(vin * 0.2)),  # never reaches its limiting
                            (vin[:100], vout[:100])):  # limits at one end only
        with pytest.raises(model.ModelError):
            model.fit_limiter(bad_in, bad_out)
