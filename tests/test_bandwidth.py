import numpy as np
import pytest

from kakora import bandwidth
from waves import write_table

FREQUENCY = np.logspace(6, 11, 801)


def first_order(corner):
    return 1 / np.sqrt(1 + (FREQUENCY / corner) ** 2)


def second_order(natural, quality):
    ratio = FREQUENCY / natural
    return 1 / np.sqrt((1 - ratio**2) ** 2 + (ratio / quality) ** 2)


def test_first_order_corner_is_found_relative_to_the_midband():
    result = bandwidth.measure(FREQUENCY, 3000 * first_order(10e9))
    assert result["bandwidth"] == pytest.approx(10e9 * np.sqrt(1 + 2 * 0.05**2), rel=0.003)
    assert result["midband_db"] == pytest.approx(20 * np.log10(3000 / np.sqrt(1 + 0.05**2)), abs=0.01)
    assert result["peaking_db"] == pytest.approx(0, abs=0.01)


def test_peaking_of_a_second_order_response():
    quality = 1.2
    result = bandwidth.measure(FREQUENCY, second_order(10e9, quality))
    peak = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality**2)))
    assert result["peaking_db"] == pytest.approx(peak, abs=0.05)
    assert result["bandwidth"] > 10e9


def test_low_frequency_step_does_not_count_as_bandwidth():
    # A response that rises 5 dB from DC to 30 MHz, as the CB step does, then rolls off at 15 GHz
    step = np.sqrt((1 + (FREQUENCY / 15e6) ** 2) / (1 + (FREQUENCY / 27e6) ** 2)) * 1.8
    result = bandwidth.measure(FREQUENCY, step * first_order(15e9))
    assert result["bandwidth"] == pytest.approx(15e9, rel=0.01)


def test_first_crossing_is_taken_whichever_dip_is_deeper():
    dip_early = first_order(20e9) * np.where((FREQUENCY > 5e9) & (FREQUENCY < 6e9), 0.6, 1.0)
    dip_late = first_order(20e9) * np.where((FREQUENCY > 12e9) & (FREQUENCY < 13e9), 0.4, 1.0)
    assert bandwidth.measure(FREQUENCY, dip_early)["bandwidth"] == pytest.approx(5e9, rel=0.02)
    assert bandwidth.measure(FREQUENCY, dip_late)["bandwidth"] == pytest.approx(12e9, rel=0.02)


def test_sweep_that_never_falls_fails():
    with pytest.raises(bandwidth.ResponseError):
        bandwidth.measure(FREQUENCY, np.ones_like(FREQUENCY))


def test_command_line(tmp_path, capsys):
    path = tmp_path / "ac.txt"
    write_table(path, ["frequency", "zmag"], [FREQUENCY, 6300 * first_order(16e9)])
    assert bandwidth.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_ghz"]) == pytest.approx(16.0, rel=0.005)
    assert float(printed["midband_db"]) == pytest.approx(20 * np.log10(6300), abs=0.01)


@pytest.mark.parametrize("text", ["", "frequency zmag\n1e6 1\n", "frequency zmag\n1e6 1\n1e7 x\n1e8 1\n1e9 1\n",
                                  "frequency zmag\n1e6 1\n1e7 -1\n1e8 1\n1e9 0.1\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    assert bandwidth.main([str(path)]) == 1


def test_missing_sweep_fails(tmp_path):
    assert bandwidth.main([str(tmp_path / "absent.txt")]) == 1
