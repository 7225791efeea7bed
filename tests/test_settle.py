import numpy as np
import pytest

from kakora import settle
from waves import write_table

TIME = np.linspace(0, 2e-6, 4001)


def exponential(start, tau, final):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_exponential_settles_at_the_log_of_the_band():
    tau = 50e-9
    value, final = settle.settling(TIME, exponential(1e-6, tau, 0.03), 1e-6)
    assert value == pytest.approx(tau * np.log(1 / 0.02), rel=0.02)
    assert final == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("early, late", [(30e-9, 120e-9), (120e-9, 30e-9)])
def test_slower_of_two_signals_counts(early, late):
    first, _ = settle.settling(TIME, exponential(1e-6, early, 0.03), 1e-6)
    second, _ = settle.settling(TIME, exponential(1e-6, late, 0.03), 1e-6)
    assert max(first, second) == pytest.approx(max(early, late) * np.log(50), rel=0.02)


def test_circuit_that_never_starts_fails():
    with pytest.raises(settle.SettleError, match="never started"):
        settle.settling(TIME, np.full_like(TIME, 1e-6), 1e-6, least=0.01)


def test_signal_still_moving_at_the_end_fails():
    with pytest.raises(settle.SettleError):
        settle.settling(TIME, exponential(1e-6, 5e-6, 0.03), 1e-6)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "start.txt"
    write_table(path, ["time", "icc"], [TIME, exponential(1e-6, 40e-9, 0.03)])
    assert settle.main([str(path), "--column", "icc", "--start", "1e-6", "--least", "0.01"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(40 * np.log(50), rel=0.02)
    assert settle.main([str(path), "--column", "icc", "--start", "1e-6", "--least", "0.1"]) == 1
    path.write_text("time icc\n0 1\n1e-9 x\n")
    assert settle.main([str(path), "--column", "icc", "--start", "0"]) == 1


def test_window_stops_before_a_later_step():
    signal = exponential(0.5e-6, 40e-9, 0.03) + np.where(TIME >= 1.5e-6, 0.02, 0.0)
    value, final = settle.settling(TIME, signal, 0.5e-6, stop=1.4e-6)
    assert value == pytest.approx(40e-9 * np.log(50), rel=0.02)
    assert final == pytest.approx(0.03, rel=1e-3)
    late, _ = settle.settling(TIME, signal, 0.5e-6)
    assert late == pytest.approx(1e-6, rel=0.01)
    with pytest.raises(settle.SettleError):
        settle.settling(TIME, signal, 0.5e-6, stop=3e-6)
    with pytest.raises(settle.SettleError):
        settle.settling(TIME, signal, 1.2e-6, stop=1.3e-6, tail=200e-9)
