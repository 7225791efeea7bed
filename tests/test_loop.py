from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from kakora import loop
from waves import write_table

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(0, 8, 321)


def integrator_and_pole(unity, pole, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


def second_order(natural, zeta, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    w = 2 * np.pi * natural
    return w ** 2 / (s * (s + 2 * zeta * w))


# CROSSOVER AND MARGIN
def test_crossover_of_an_integrator_with_a_pole():
    unity, pole = 1e6, 3e6
    # |T| = 1 where f sqrt(1 + (f / pole)^2) = unity
    expected = pole * np.sqrt((np.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    crossing, margin = loop.crossover(FREQUENCY, integrator_and_pole(unity, pole))
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected / pole)), abs=0.2)


def test_crossover_margin_falls_as_the_pole_comes_closer():
    _, near = loop.crossover(FREQUENCY, integrator_and_pole(1e6, 1e6))
    _, far = loop.crossover(FREQUENCY, integrator_and_pole(1e6, 10e6))
    assert near < 60 < 80 < far


def test_crossover_keeps_the_sign_of_the_phase():
    # An inverted loop gain is positive feedback, so its phase starts at +90 degrees and never reads as a margin under 180
    crossing, margin = loop.crossover(FREQUENCY, -integrator_and_pole(1e6, 3e6))
    assert margin == pytest.approx(270 - np.degrees(np.arctan(crossing / 3e6)), abs=0.2)


def test_crossover_without_a_crossing_fails():
    with pytest.raises(loop.LoopError):
        loop.crossover(FREQUENCY, integrator_and_pole(1e9, 1e12))
    with pytest.raises(loop.LoopError):
        loop.crossover(FREQUENCY[:3], integrator_and_pole(1e6, 3e6)[:3])


def test_crossover_of_a_garbled_sweep_fails():
    gain = integrator_and_pole(1e6, 3e6)
    gain[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.crossover(FREQUENCY, gain)


# CB POLE
def test_pole_of_a_single_pole_response():
    response = 4000 / (1 + 1j * FREQUENCY / 50e6)
    assert loop.pole(FREQUENCY, response) == pytest.approx(50e6, rel=5e-3)
    assert loop.pole(FREQUENCY, 2 * response) == pytest.approx(50e6, rel=5e-3)


def test_pole_below_the_sweep_end_only():
    with pytest.raises(loop.LoopError):
        loop.pole(FREQUENCY, 4000 / (1 + 1j * FREQUENCY / 1e9))
    with pytest.raises(loop.LoopError):
        loop.pole(FREQUENCY[FREQUENCY > 1e5], 4000 / (1 + 1j * FREQUENCY[FREQUENCY > 1e5] / 50e6))


# THERMAL PART
def synthetic_steps(gain, tau, electrical=2e-9, spacing=20e-12, length=60e-9):
    time = np.arange(0, length, spacing)
    flat = -4000 * (1 - np.exp(-time / electrical))
    decay = np.exp(-spacing / tau)
    heated = flat + (gain - 1) * lfilter([1 - decay], [1, -decay], flat)
    return time, flat, heated


def test_thermal_time_constant_is_found():
    time, flat, heated = synthetic_steps(1.39, 7e-9)
    tau, misfit = loop.thermal_response(time, flat, heated, 1.39)
    assert tau == pytest.approx(7e-9, rel=1e-3)
    assert misfit < 0.01


def test_thermal_time_constant_tells_fast_from_slow():
    for expected in (3e-9, 10e-9):
        time, flat, heated = synthetic_steps(1.2, expected)
        assert loop.thermal_response(time, flat, heated, 1.2)[0] == pytest.approx(expected, rel=1e-3)


def test_thermal_fit_with_the_wrong_gain_misses():
    time, flat, heated = synthetic_steps(1.39, 7e-9)
    try:
        _, misfit = loop.thermal_response(time, flat, heated, 1.0 / 1.39)
    except loop.LoopError:
        return
    assert misfit > 10


def test_thermal_fit_of_unequal_runs_fails():
    time, flat, heated = synthetic_steps(1.39, 7e-9)
    with pytest.raises(loop.LoopError):
        loop.thermal_response(time, flat[:-5], heated, 1.39)


def test_thermal_factor_ends():
    factor = loop.thermal_factor([0.0, 1 / (2 * np.pi * 7e-9), 1e12], 1.4, 7e-9)
    assert factor[0] == pytest.approx(1.4)
    assert factor[1] == pytest.approx(1 + 0.4 / (1 + 1j))
    assert abs(factor[2] - 1) < 1e-3


# CLOSED-LOOP STEP
def test_closed_step_of_a_second_order_loop():
    natural, zeta = 1e6, 0.5
    time, response = loop.closed_step(FREQUENCY, second_order(natural, zeta), 100e-6)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert loop.overshoot(time, response, 1.0) == pytest.approx(expected, abs=0.5)
    assert response[np.searchsorted(time, 20e-6)] == pytest.approx(1.0, abs=0.01)


def test_closed_step_overshoot_falls_with_damping():
    light = loop.overshoot(*loop.closed_step(FREQUENCY, second_order(1e6, 0.3), 100e-6), 1.0)
    heavy = loop.overshoot(*loop.closed_step(FREQUENCY, second_order(1e6, 0.8), 100e-6), 1.0)
    assert heavy < 3 < 30 < light


def test_second_order_overshoot_from_margin():
    # zeta 0.5 gives 51.8 deg and 16.3%; zeta 1/sqrt(2) gives 65.5 deg and 4.3%
    assert loop.second_order_overshoot(51.83) == pytest.approx(16.3, abs=0.1)
    assert loop.second_order_overshoot(65.53) == pytest.approx(4.32, abs=0.05)
    assert loop.second_order_overshoot(89.9) == pytest.approx(0, abs=1e-6)
    with pytest.raises(loop.LoopError):
        loop.second_order_overshoot(-10)


def test_overshoot_of_a_negative_step():
    time = np.linspace(0, 1, 5)
    assert loop.overshoot(time, [0, -0.5, -1.2, -1.0, -1.0]) == pytest.approx(20)
    with pytest.raises(loop.LoopError):
        loop.overshoot(time, [0, 1, 0, 0, 0])


# STEP RUNS
def write_step(path, settle=2e-9, gain=-4000.0, size=1e-6, length=60e-9):
    time = np.arange(0, length, 10e-12)
    injected = np.clip((time - loop.STEP_START) / loop.STEP_EDGE, 0, 1) * size
    output = 1.3 + gain * size * (1 - np.exp(-np.clip(time - loop.STEP_START, 0, None) / settle))
    write_table(path, ["time", "front_step", "injected"], [time, output, injected])


def test_step_response_per_ampere(tmp_path):
    write_step(tmp_path / "step.txt")
    time, response, settled = loop.step_response(tmp_path / "step.txt")
    assert settled == pytest.approx(-4000, rel=1e-4)
    assert time[0] == 0
    assert response[np.searchsorted(time, 2e-9)] == pytest.approx(-4000 * (1 - np.exp(-1)), rel=2e-2)


def test_step_response_that_has_not_settled_fails(tmp_path):
    write_step(tmp_path / "step.txt", settle=40e-9)
    with pytest.raises(loop.LoopError):
        loop.step_response(tmp_path / "step.txt")


def test_step_response_without_a_step_fails(tmp_path):
    write_step(tmp_path / "step.txt", size=0.0)
    with pytest.raises(loop.LoopError):
        loop.step_response(tmp_path / "step.txt")


def test_step_response_of_a_missing_run_fails(tmp_path):
    with pytest.raises(Exception):
        loop.step_response(tmp_path / "none.txt")


# ISOTHERMAL CELLS
CELLS = """.subckt kakora_tia inp inn outp outn ib pdb pre vcc gnd
XQ3 vcc c1 outn gnd npn13g2 nx=2
X63 c1 inp tail gnd npn13g2 nx=2
XR1 c1 vcc gnd rsil w=1e-6 l=10e-6
.ends kakora_tia
.subckt kakora_buf inp inn outp outn ib vcc gnd
XQ1 outn inp net1 gnd npn13G2 nx=8
.ends kakora_buf
"""


def test_isothermal_cells_keep_each_device_at_its_own_rise():
    rises = {("kakora_tia", "xq3"): 4.5, ("kakora_tia", "x63"): 5.25, ("kakora_buf", "xq1"): 12.0}
    text = loop.isothermal(CELLS, rises)
    assert "XQ3 vcc c1 outn gnd npn13g2 nx=2 selft=0 dtemp=4.5" in text
    assert "X63 c1 inp tail gnd npn13g2 nx=2 selft=0 dtemp=5.25" in text
    assert "XQ1 outn inp net1 gnd npn13G2 nx=8 selft=0 dtemp=12" in text
    assert "XR1 c1 vcc gnd rsil w=1e-6 l=10e-6\n" in text


def test_isothermal_cells_without_a_rise_fail():
    with pytest.raises(loop.LoopError):
        loop.isothermal(CELLS, {("kakora_tia", "xq3"): 4.5, ("kakora_buf", "xq1"): 12.0})
    with pytest.raises(loop.LoopError):
        loop.isothermal(CELLS.replace("nx=8", "nx=8 selft=1"), {("kakora_tia", "xq3"): 1, ("kakora_tia", "x63"): 1, ("kakora_buf", "xq1"): 1})
    with pytest.raises(loop.LoopError):
        loop.isothermal(".subckt a x\nR1 x 0 1k\n.ends a\n", {})


def test_front_instances_of_the_lane():
    found = loop.front_instances((ROOT / "spice/kakora_lane.spice").read_text())
    assert found == {"kakora_bias": "xbias", "kakora_tia": "xtia", "kakora_ch": "xch", "kakora_pa": "xpa", "kakora_buf": "xbuf"}
    with pytest.raises(loop.LoopError):
        loop.front_instances(".subckt kakora_lane a b\n.ends\n")


def write_raw(path, names, values):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.8e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def test_rises_from_the_thermal_nodes(tmp_path):
    write_raw(tmp_path / "op.raw", ["v(xfd.xtia.xq3.t)", "v(xfd.xbuf.xq1.t)", "v(xfn.xtia.xq3.t)", "v(xfd.xbuf.xr1.dt)"],
              [4.5, 12.0, 9.0, 0.0])
    found = loop.rises(tmp_path / "op.raw", "xfd", {"kakora_tia": "xtia", "kakora_buf": "xbuf"})
    assert found == {("kakora_tia", "xq3"): 4.5, ("kakora_buf", "xq1"): 12.0}
    with pytest.raises(loop.LoopError):
        loop.rises(tmp_path / "op.raw", "xff", {"kakora_tia": "xtia"})


# DECKS
def test_compose_gives_way_to_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=2.5\n.param iin=50u\n")
    template = tmp_path / "bench.sp"
    template.write_text("title\n.param iin=20u\n.param code=2\nr1 a 0 1k\n.end\n")
    text = loop.compose(template, header, tmp_path / "cells.spice", tmp_path, {"code": 5})
    assert ".param iin=20u" not in text and ".param code=5" in text
    header.write_text(".temp 27\n")
    assert ".param iin=20u" in loop.compose(template, header, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(loop.LoopError):
        loop.compose(template, header, tmp_path / "cells.spice", tmp_path, {"speed": 1})


def test_nodeset_starts_the_open_copy_from_the_closed_one(tmp_path):
    names = ["v(xfn.xtia.c1)", "v(outpn)", "v(outnn)", "v(injn)", "v(ibn)", "v(pdn)", "v(xon.vint)", "v(xfn.xtia.xq3.t)",
             "v(xlane.xfront.c1)", "i(vsn)"]
    write_raw(tmp_path / "op.raw", names, [2.1, 2.2, 2.3, 1.4, 0.9, 0.8, 1.7, 9.0, 5.0, 2e-5])
    lines = loop.nodeset(tmp_path / "op.raw").split("\n")
    assert ".nodeset v(xf.xtia.c1)=2.1" in lines and ".nodeset v(outp)=2.2" in lines and ".nodeset v(inj)=1.4" in lines
    assert ".nodeset v(xo.vint)=1.7" in lines and ".nodeset v(xf.xtia.xq3.t)=9" in lines
    assert not any("xlane" in line or "vsn" in line for line in lines)
    assert not any(line.endswith(".t)=9") for line in loop.nodeset(tmp_path / "op.raw", thermal=False).split("\n"))
    write_raw(tmp_path / "other.raw", ["v(xlane.xfront.c1)"], [5.0])
    with pytest.raises(loop.LoopError):
        loop.nodeset(tmp_path / "other.raw")


def write_loop(path, front_ohm):
    frequency = np.logspace(0, 8, 321)
    front = -front_ohm / (1 + 1j * frequency / 50e6)
    normal = integrator_and_pole(3e5, 2e6, frequency)
    fast = integrator_and_pole(1e7, 60e6, frequency)
    rows = ["frequency tn_re tn_im tf_re tf_im front_re front_im"]
    rows += [f"{f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e} {c.real:.8e} {c.imag:.8e}" for f, a, b, c in zip(frequency, normal, fast, front)]
    path.write_text("\n".join(rows) + "\n")


def test_view_raises_the_loop_gain_below_the_thermal_pole(tmp_path):
    write_loop(tmp_path / "loop.txt", 4600.0)
    result = loop.view(tmp_path, {"gain": 1.4, "tau": 7e-9, "isothermal_ohm": 4600.0})
    flat = integrator_and_pole(3e5, 2e6, result["frequency"])
    assert abs(result["normal"][0]) == pytest.approx(1.4 * abs(flat[0]), rel=1e-6)
    assert loop.crossover(result["frequency"], result["normal"])[0] > 1.3 * loop.crossover(result["frequency"], flat)[0]
    assert loop.pole(result["frequency"], result["front_isothermal"]) == pytest.approx(50e6, rel=5e-3)


def test_view_of_an_ac_run_that_disagrees_with_the_step_fails(tmp_path):
    write_loop(tmp_path / "loop.txt", 4000.0)
    with pytest.raises(loop.LoopError):
        loop.view(tmp_path, {"gain": 1.4, "tau": 7e-9, "isothermal_ohm": 4600.0})
