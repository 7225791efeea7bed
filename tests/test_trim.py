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


def step_files(folder, zetas, vcc=2.5):
    for code, zeta in enumerate(zetas):
        signal = 0.1 + 0.014 * second_order(TIME, zeta)
        write_table(folder / f"step_{code}.txt", ["time", "vdiff", "iphoto", "vcc", "vddd"],
                    [TIME, signal, CURRENT, np.full_like(TIME, vcc), np.full_like(TIME, 1.2)])


def test_second_order_step_gives_its_overshoot_and_rise():
    zeta = 0.5
    result = trim.step_figures(TIME, 0.014 * second_order(TIME, zeta), CURRENT)
    assert result["overshoot"] == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)), abs=0.1)
    peak = 25e-12 + np.pi / (NATURAL * np.sqrt(1 - zeta**2))
    crossing = [brentq(lambda t: second_order(t, zeta) - level, 25e-12, peak) for level in (0.1, 0.9)]
    assert result["rise"] == pytest.approx(crossing[1] - crossing[0], rel=0.01)


def test_overshoot_is_taken_against_the_reference_window_and_not_the_end():
    signal = 0.014 * (1 - np.exp(-np.maximum(TIME - 25e-12, 0) / 5e-12)) * np.where(TIME > 380e-12, 0.9, 1.0)
    assert trim.step_figures(TIME, signal, CURRENT)["overshoot"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("signal, current, message", [
    (-0.014 * second_order(TIME, 0.5), CURRENT, "inverted"),
    (0.014 * second_order(TIME, 0.5), CURRENT[::-1], "no rising step"),
    (np.full_like(TIME, 0.1), CURRENT, "did not amplify"),
])
def test_inverted_output_falling_input_or_dead_lane_fails(signal, current, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.step_figures(TIME, signal, current)


def test_run_that_ends_before_the_reference_window_fails():
    short = TIME < 300e-12
    with pytest.raises(trim.TrimError, match="before the reference window"):
        trim.step_figures(TIME[short], second_order(TIME[short], 0.5), CURRENT[short])


FIGURES = [(0, 30.0, 1.5), (1, 27.0, 3.1), (2, 25.0, 5.1), (3, 23.5, 8.4), (4, 22.8, 9.9), (5, 21.6, 13.6), (6, 20.8, 16.6), (7, 20.1, 20.4)]


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_code_within_the_limit_wins_in_either_order(order):
    figures = {code: {"rise": rise, "overshoot": overshoot} for code, rise, overshoot in FIGURES[::order]}
    assert trim.select(figures) == (4, True)


@pytest.mark.parametrize("order", [1, -1])
def test_least_overshoot_wins_when_every_code_overshoots(order):
    figures = {code: {"rise": rise, "overshoot": overshoot + 12} for code, rise, overshoot in FIGURES[::order]}
    assert trim.select(figures) == (0, False)


def test_folder_of_steps_selects_the_fastest_within_ten_percent(tmp_path):
    # Overshoot falls from 37% at code 0 to 9.5% at code 3 and none at code 7
    step_files(tmp_path, [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.99])
    figures = trim.search_figures(tmp_path, LOG)
    assert trim.select(figures) == (3, True)
    assert figures[3]["overshoot"] == pytest.approx(9.48, abs=0.1)


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "supply", "temperature"])
def test_damaged_search_fails(tmp_path, damage):
    step_files(tmp_path, [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.99], vcc=2.375 if damage == "supply" else 2.5)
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
    assert values["code"] == "3" and float(values["code_seen"]) == 3
    assert "trim selects code 3, the fastest" in printed


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    assert run(tmp_path, tmp_path / "absent.spice") == 1


@pytest.mark.parametrize("control", ["print v(nosuch)", "meas op level find v(a) at=1"])
def test_ngspice_that_complains_but_exits_zero_fails(tmp_path, control):
    with pytest.raises(trim.TrimError, match="ngspice failed"):
        trim.simulate(f"x\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{control}\nwrdata out.txt v(a)\n.endc\n.end\n", tmp_path, "bad")
