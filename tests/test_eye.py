import numpy as np
import pytest

from kakora import eye, table
from waves import first_order, nrz, write_table

PERIOD = 40e-12


def pattern(count=381):
    return eye.prbs7(count)


def test_prbs7_period_and_balance():
    bits = eye.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_clean_nrz_gives_twice_the_amplitude():
    bits = pattern()
    time, signal = nrz(bits, PERIOD, 0.05, 10e-12, delay=13e-12)
    result = eye.opening(time, signal, bits, PERIOD, 127 * PERIOD)
    assert result["eye"] == pytest.approx(0.100, rel=0.005)
    assert abs(result["mean"]) < 1e-3


def test_inverted_waveform_is_a_closed_eye():
    bits = pattern()
    time, signal = nrz(bits, PERIOD, 0.05, 10e-12)
    result = eye.opening(time, -signal, bits, PERIOD, 127 * PERIOD)
    assert result["eye"] < -0.09


def test_first_order_isi_matches_the_closed_form():
    # A lone bit after a long run of the other level reaches A(1 - 2 exp(-T/tau)), sampled at its end
    tau, amplitude = 16e-12, 0.05
    bits = pattern()
    time, signal = nrz(bits, PERIOD, amplitude, 1e-12, delay=20e-12)
    response = first_order(time, signal, tau)
    expected = 2 * amplitude * (1 - 2 * np.exp(-(PERIOD - 1e-12 / 2) / tau))
    result = eye.opening(time, response, bits, PERIOD, 127 * PERIOD)
    assert result["eye"] == pytest.approx(expected, rel=0.02)


def test_isi_is_worse_for_a_slower_channel():
    bits = pattern()
    time, signal = nrz(bits, PERIOD, 0.05, 1e-12)
    quick = eye.opening(time, first_order(time, signal, 8e-12), bits, PERIOD, 127 * PERIOD)["eye"]
    slow = eye.opening(time, first_order(time, signal, 20e-12), bits, PERIOD, 127 * PERIOD)["eye"]
    assert quick > slow + 0.02


def test_mean_offset_gives_no_eye():
    bits = pattern()
    time, signal = nrz(bits, PERIOD, 0.05, 10e-12)
    with pytest.raises(eye.EyeError, match="mean output"):
        eye.opening(time, signal + 0.008, bits, PERIOD, 127 * PERIOD)
    assert eye.opening(time, signal + 0.003, bits, PERIOD, 127 * PERIOD)["eye"] == pytest.approx(0.1, rel=0.005)


def test_short_window_fails():
    bits = pattern(20)
    time, signal = nrz(bits, PERIOD, 0.05, 10e-12)
    with pytest.raises(eye.EyeError):
        eye.opening(time, signal, bits, PERIOD, 15 * PERIOD)


def test_command_line_prints_the_eye_in_millivolts(tmp_path, capsys):
    bits = pattern()
    time, signal = nrz(bits, PERIOD, 0.05, 10e-12)
    path = tmp_path / "eye.txt"
    write_table(path, ["time", "vdiff"], [time, signal])
    assert eye.main([str(path), "--start", str(127 * PERIOD), "--bits", "381"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_mv"]) == pytest.approx(100, rel=0.005)


@pytest.mark.parametrize("text", ["", "time vdiff\n", "time vdiff\n0 1\n1e-12 abc\n2e-12 3\n", "time vdiff\n0 1\n1e-12\n2e-12 3\n",
                                  "0 1\n1 2\n2 3\n", "time vdiff\n0 1\n0 2\n1e-12 3\n", "time vdiff\n0 1\n1e-12 nan\n2e-12 3\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "eye.txt"
    path.write_text(text)
    assert eye.main([str(path), "--start", "0"]) == 1
    with pytest.raises(table.WaveformError):
        table.read(path)


def test_missing_waveform_and_column_fail(tmp_path):
    assert eye.main([str(tmp_path / "absent.txt"), "--start", "0"]) == 1
    bits = pattern()
    time, signal = nrz(bits, PERIOD, 0.05, 10e-12)
    path = tmp_path / "eye.txt"
    write_table(path, ["time", "other"], [time, signal])
    assert eye.main([str(path), "--start", str(127 * PERIOD)]) == 1


def test_stimulus_starts_at_the_mean_and_plays_the_pattern():
    from kakora import stimulus
    bits = eye.prbs7(254)
    points = stimulus.pwl(bits, PERIOD, 0.0, 40e-6, 10e-12, 40e-6 * 64 / 127)
    times = [time for time, _ in points]
    assert points[0] == (0.0, pytest.approx(20.157e-6, rel=1e-4))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    samples = np.interp((np.arange(254) + 0.5) * PERIOD, times, [value for _, value in points])
    assert np.array_equal(samples > 20e-6, bits > 0)
