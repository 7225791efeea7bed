import numpy as np
import pytest

from kakora import noise
from waves import write_table

FREQUENCY = np.logspace(6, 11, 501)


def test_white_density_integrates_to_the_square_root_of_the_band():
    density = np.full_like(FREQUENCY, 3e-9)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(3e-9 * np.sqrt(20e9 - 10e6), rel=0.002)


def test_rising_density_weights_the_top_of_the_band():
    # f-proportional density: rms = k sqrt((fh^3 - fl^3) / 3)
    density = 1e-19 * FREQUENCY
    expected = 1e-19 * np.sqrt((20e9**3 - 10e6**3) / 3)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(expected, rel=0.005)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQUENCY[FREQUENCY < 10e9], np.ones(np.sum(FREQUENCY < 10e9)))


def test_command_line_divides_by_the_midband_transimpedance(tmp_path, capsys):
    spectrum, gain = tmp_path / "onoise.txt", tmp_path / "ac.txt"
    write_table(spectrum, ["frequency", "onoise"], [FREQUENCY, np.full_like(FREQUENCY, 5e-8)])
    write_table(gain, ["frequency", "zmag"], [FREQUENCY, np.where(FREQUENCY < 2e9, 4000.0, 1000.0)])
    assert noise.main([str(spectrum), str(gain)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["noise_ua"]) == pytest.approx(5e-8 * np.sqrt(20e9 - 10e6) / 4000 * 1e6, rel=0.003)


@pytest.mark.parametrize("text", ["", "frequency onoise\n1e6 1e-9\n", "frequency onoise\n1e6 1e-9\n1e7 x\n1e8 1e-9\n1e11 1e-9\n",
                                  "frequency onoise\n1e6 1e-9\n1e7 -1e-9\n1e8 1e-9\n1e11 1e-9\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    spectrum, gain = tmp_path / "onoise.txt", tmp_path / "ac.txt"
    spectrum.write_text(text)
    write_table(gain, ["frequency", "zmag"], [FREQUENCY, np.full_like(FREQUENCY, 4000.0)])
    assert noise.main([str(spectrum), str(gain)]) == 1


def test_missing_gain_fails(tmp_path):
    spectrum = tmp_path / "onoise.txt"
    write_table(spectrum, ["frequency", "onoise"], [FREQUENCY, np.full_like(FREQUENCY, 5e-8)])
    assert noise.main([str(spectrum), str(tmp_path / "absent.txt")]) == 1
