from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kakora import trim
from waves import write_table

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 400e-12, 0.5e-12)
CURRENT = np.interp(TIME, [0, 20e-12, 30e-12, 1], [20e-6, 20e-6, 22e-6, 22e-6])
NATURAL = 1e11
LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 8


def second_order(time, zeta, start=25e-12):
    t = np.maximum(np.asarray(time, float) - start, 0)
    damped = NATURAL * np.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * NATURAL * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * t))


def first_order(time, tau, start=25e-12):
    return 1 - np.exp(-np.maximum(np.asarray(time, float) - start, 0) / tau)


def step_files(folder, taus, vcc=2.5):
    for code, tau in enumerate(taus):
        signal = 0.1 + 0.014 * first_order(TIME, tau)
        write_table(folder / f"step_{code}.txt", ["time", "vdiff", "iphoto", "vcc", "vddd"],
                    [TIME, signal, CURRENT, np.full_like(TIME, vcc), np.full_like(TIME, 1.2)])


def test_second_order_step_gives_its_overshoot_and_rise():
    zeta = 0.5
    result = trim.step_figures(TIME, 0.014 * second_order(TIME, zeta), CURRENT)
    assert result["overshoot"] == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)), abs=0.1)
    peak = 25e-12 + np.pi / (NATURAL * np.sqrt(1 - zeta**2))
    crossing = [brentq(lambda t: second_order(t, zeta) - level, 25e-12, peak) for level in (0.1, 0.9)]
    assert result["rise"] == pytest.approx(crossing[1] - crossing[0], rel=0.01)


def test_overshoot_is_taken_against_the_settled_level_and_not_the_sagging_end():
    # 8% a nanosecond of droop ends the run 3% below the level reached at 60 ps
    signal = 0.014 * first_order(TIME, 5e-12) * (1 - 0.08e9 * np.maximum(TIME - 25e-12, 0))
    result = trim.step_figures(TIME, signal, CURRENT)
    assert result["overshoot"] == pytest.approx(0, abs=0.05)
    assert result["amplitude"] == pytest.approx(0.014 * (1 - 0.08e9 * (TIME[np.argmax(signal)] - 25e-12)), rel=1e-3)


def test_first_order_step_gives_its_known_eye():
    # Instant step into a 20 ps pole: the pulse peaks 1 - r at the bit's end (r = exp(-T / tau)), and
    # its post-cursors sum to r, so the eye at its best is 1 - 2r. Away from the peak it falls as
    # 1 - 2r exp(u / tau) before it and (2 - 2r) exp(-d / tau) - 1 after it.
    tau, gain = 20e-12, 0.014 / 2e-6
    ratio = np.exp(-trim.BIT / tau)
    result = trim.step_figures(TIME, 0.014 * first_order(TIME, tau), CURRENT)
    assert result["height"] == pytest.approx(gain * (1 - 2 * ratio), rel=2e-3)
    span = 2 * trim.APERTURE / tau
    before = brentq(lambda u: (1 - 2 * ratio * np.exp(u)) - ((2 - 2 * ratio) * np.exp(u - span) - 1), 0, span)
    assert result["eye"] == pytest.approx(gain * (1 - 2 * ratio * np.exp(before)), rel=3e-3)
    assert result["rise"] == pytest.approx(tau * np.log(9), rel=0.01)


def test_staircase_step_gives_its_known_intersymbol_interference():
    # A pulse of flat bits 0.05, 1, 0.2 and -0.1 from the step on climbs the stairs 0.05, 1.05, 1.25
    # and 1.15: every instant of the main bit sees 0.35 of interference, and the step overshoots its
    # 1.15 by 0.1
    time = np.arange(0, 600e-12, 0.5e-12)
    current = np.interp(time, [0, 95e-12, 105e-12, 1], [20e-6, 20e-6, 22e-6, 22e-6])
    stairs = np.interp(time, [0, 99.9e-12, 100.1e-12, 139.9e-12, 140.1e-12, 179.9e-12, 180.1e-12, 219.9e-12, 220.1e-12, 1],
                       [0, 0, 0.05, 0.05, 1.05, 1.05, 1.25, 1.25, 1.15, 1.15])
    result = trim.step_figures(time, 0.014 * stairs, current)
    gain = 0.014 / 2e-6
    assert result["height"] == pytest.approx(0.65 * gain, rel=1e-3)
    assert result["eye"] == pytest.approx(0.65 * gain, rel=1e-3)
    assert result["overshoot"] == pytest.approx(100 * 0.1 / 1.15, abs=0.05)


@pytest.mark.parametrize("signal, current, message", [
    (-0.014 * second_order(TIME, 0.5), CURRENT, "inverted"),
    (0.014 * second_order(TIME, 0.5), CURRENT[::-1], "no rising step"),
    (np.full_like(TIME, 0.1), CURRENT, "did not amplify"),
    (np.where(TIME > 200e-12, np.nan, 0.014 * second_order(TIME, 0.5)), CURRENT, "non-finite"),
])
def test_inverted_output_falling_input_dead_lane_or_gap_fails(signal, current, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.step_figures(TIME, signal, current)


def test_run_too_short_for_the_post_cursors_fails():
    short = TIME < 300e-12
    with pytest.raises(trim.TrimError, match="too short"):
        trim.step_figures(TIME[short], second_order(TIME[short], 0.5), CURRENT[short])


# code, eye over the aperture (ohm), overshoot (%)
CLEAR = [(0, 6200, 1.5), (1, 6500, 3.1), (2, 6900, 5.1), (3, 7100, 8.4), (4, 7250, 9.9), (5, 7400, 13.6), (6, 7300, 16.6), (7, 7150, 20.4)]
TIED = [(0, 6200, 1.5), (1, 6500, 3.1), (2, 6900, 5.1), (3, 7300, 8.4), (4, 7390, 9.9), (5, 7400, 13.6), (6, 7420, 16.6), (7, 7330, 20.4)]
GENTLER_HIGH = [(0, 6200, 1.5), (1, 6500, 3.1), (2, 6900, 5.1), (3, 7300, 8.4), (4, 7380, 12.0), (5, 7400, 13.6), (6, 7420, 11.0), (7, 7330, 20.4)]


def figures_of(rows, order, shift=0.0):
    return {code: {"eye": eye + shift, "overshoot": overshoot} for code, eye, overshoot in rows[::order]}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_eye_wins_in_either_order(order):
    assert trim.select(figures_of(CLEAR, order)) == (5, True)


@pytest.mark.parametrize("order", [1, -1])
def test_eyes_within_one_percent_go_to_the_least_overshoot(order):
    # 7420 best: 7390 and 7400 are within 74.2 ohm of it, 7330 and 7300 are not
    assert trim.select(figures_of(TIED, order)) == (4, True)
    assert trim.select(figures_of(GENTLER_HIGH, order)) == (6, True)


@pytest.mark.parametrize("order", [1, -1])
def test_least_closed_eye_wins_when_every_eye_is_closed(order):
    assert trim.select(figures_of(CLEAR, order, shift=-8000)) == (5, False)


def test_no_code_fails():
    with pytest.raises(trim.TrimError, match="no code"):
        trim.select({})


def test_folder_of_steps_selects_the_fastest_pole(tmp_path):
    # No step overshoots, so the 10 ps pole at code 5 opens the eye the most, 4% ahead of 12 ps
    step_files(tmp_path, [40e-12, 30e-12, 20e-12, 15e-12, 12e-12, 10e-12, 25e-12, 35e-12])
    figures = trim.search_figures(tmp_path, LOG)
    assert trim.select(figures) == (5, True)
    assert figures[5]["height"] == pytest.approx(7000 * (1 - 2 * np.exp(-4)), rel=2e-3)


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "supply", "temperature"])
def test_damaged_search_fails(tmp_path, damage):
    step_files(tmp_path, [40e-12, 30e-12, 20e-12, 15e-12, 12e-12, 10e-12, 25e-12, 35e-12], vcc=2.375 if damage == "supply" else 2.5)
    target, log = tmp_path / "step_5.txt", LOG
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text().replace("e-12", "e-1x", 3))
    elif damage == "column":
        target.write_text(target.read_text().replace("vdiff", "vout", 1))
    elif damage == "temperature":
        log = LOG.replace("27.000000 and", "-20.000000 and", 1)
    with pytest.raises(trim.TrimError):
        trim.search_figures(tmp_path, log)


def test_compose_sets_the_code_and_includes_the_corner(tmp_path):
    deck = trim.compose(CASES / "trim_bench.sp", "head.spice", "cells.spice", tmp_path, code=5)
    lines = deck.split("\n")
    assert lines[:3] == ["trim test: a bench that prints the code it ran at", ".include head.spice", ".include cells.spice"]
    assert ".param code=5" in lines and ".param code=2" not in lines


@pytest.mark.parametrize("text", ["title\nv1 a 0 1\n.end\n", "title\n.param code=1\n.param code=2\n.end\n"])
def test_template_without_one_code_line_fails(tmp_path, text):
    (tmp_path / "bench.sp").write_text(text)
    with pytest.raises(trim.TrimError, match="'.param code='"):
        trim.compose(tmp_path / "bench.sp", "h", "n", tmp_path, code=3)


def test_forwarded_measure_must_be_printed_once():
    assert trim.forwarded("cmdm_pct            =  1.061896e+00\n", ["cmdm_pct"]) == {"cmdm_pct": pytest.approx(1.061896)}
    for text in ["meas ac cmdm_pct find cmdm at=10g failed!\n", "cmdm_pct = 1\ncmdm_pct = 2\n"]:
        with pytest.raises(trim.TrimError):
            trim.forwarded(text, ["cmdm_pct"])


def run(tmp_path, header, *extra):
    return trim.main(["trim_bench.sp", "--header", str(header), "--netlist", str(CASES / "trim_header.spice"),
                      "--folder", str(tmp_path), "--temp", "85", "--step", "trim_step.sp", "--figure", "code_seen", *extra])


def test_search_and_bench_run_in_ngspice(tmp_path, monkeypatch, capsys):
    # The header sets 85 C, which the search overrides and the bench keeps
    monkeypatch.chdir(CASES)
    assert run(tmp_path, CASES / "trim_header.spice") == 0
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert values["code"] == "5" and float(values["code_seen"]) == 5
    assert "trim selects code 5:" in printed


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    assert run(tmp_path, tmp_path / "absent.spice") == 1


@pytest.mark.parametrize("control", ["print v(nosuch)", "meas op level find v(a) at=1"])
def test_ngspice_that_complains_but_exits_zero_fails(tmp_path, control):
    with pytest.raises(trim.TrimError, match="ngspice failed"):
        trim.simulate(f"x\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{control}\nwrdata out.txt v(a)\n.endc\n.end\n", tmp_path, "bad")
