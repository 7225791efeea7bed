"""Offset loop gain, crossovers and phase margins, with npn13G2's self-heating taken from a transient step."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from . import rawfile, table, trim

STEP_START = 2e-9  # the test step in stab_step.sp begins here
STEP_EDGE = 0.2e-9
FIT_ERROR_LIMIT = 2.0  # percent of the settled step
SETTLED = 2e-3  # largest change over the last tenth of a step run, of its settled value


class LoopError(Exception):
    """A run or a response that can't give the figure."""


# DECKS
def compose(template, header, netlist, root, params=None):
    """A deck from a template, with its own '.param' lines set from params and given way to the header's."""
    text = trim.compose(template, header, netlist, root)
    defined = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", Path(header).read_text())}
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=.*$", f".param {name}={value}", text)
        if count != 1:
            raise LoopError(f"{template}: {count} lines '.param {name}=', one expected")
        defined.discard(name.lower())
    lines = text.split("\n")
    keep = [line for index, line in enumerate(lines)
            if index < 3 or not (match := re.match(r"(?i)\.param\s+(\w+)\s*=", line)) or match[1].lower() not in defined]
    return "\n".join(keep)


def front_instances(lane_text):
    """{cell: instance name} of the blocks inside kakora_front."""
    match = re.search(r"(?ims)^\.subckt\s+kakora_front\b(.*?)^\.ends", lane_text)
    if not match:
        raise LoopError("no kakora_front subcircuit")
    found = {}
    for line in match[1].split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[-1].lower()] = words[0].lower()
    if not found:
        raise LoopError("kakora_front holds no block")
    return found


def rises(op_raw, copy, instances):
    """{(cell, device): temperature rise in K} of every npn13G2 in the copy named copy, from its thermal nodes."""
    vectors = rawfile.read(op_raw)
    by_instance = {instance: cell for cell, instance in instances.items()}
    found = {}
    for name, values in vectors.items():
        match = re.fullmatch(rf"v\({re.escape(copy)}\.(\w+)\.(\w+)\.t\)", name)
        if match and match[1] in by_instance:
            found[(by_instance[match[1]], match[2])] = float(values[0])
    if not found:
        raise LoopError(f"{op_raw}: no npn13G2 thermal node in {copy}")
    return found


# The closed loop's copy in stab_heated.sp and the open copy in stab_step.sp
STEP_NODES = {"xfn.": "xf.", "xon.": "xo.", "outpn": "outp", "outnn": "outn", "injn": "inj", "ibn": "ib", "pdn": "pd"}


def nodeset(op_raw, thermal=True):
    """.nodeset lines that start the step deck's copy from the closed loop's heated operating point."""
    lines = []
    for name, values in rawfile.read(op_raw).items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or (match[1].endswith(".t") and not thermal):
            continue
        node = match[1]
        for old, new in STEP_NODES.items():
            if node == old or (old.endswith(".") and node.startswith(old)):
                lines.append(f".nodeset v({new}{node[len(old):]})={values[0]:.9g}")
                break
    if len(lines) < len(STEP_NODES):
        raise LoopError(f"{op_raw}: too few node voltages of the closed loop's copy")
    return "\n".join(lines)


def isothermal(netlist_text, temperature_rises):
    """The cells with every npn13G2 at selft=0 and dtemp at its own rise, so that it keeps the heated operating point."""
    lines, cell, count = [], None, 0
    for line in netlist_text.split("\n"):
        match = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if match:
            cell = match[1].lower()
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() == "npn13g2" for word in words[1:]):
            if any(re.match(r"(?i)(selft|dtemp)=", word) for word in words):
                raise LoopError(f"{words[0]} in {cell} already sets selft or dtemp")
            key = (cell, words[0].lower())
            if key not in temperature_rises:
                raise LoopError(f"no temperature for {words[0]} in {cell}")
            line = f"{line.rstrip()} selft=0 dtemp={temperature_rises[key]:.6g}"
            count += 1
        lines.append(line)
    if not count:
        raise LoopError("the cells hold no npn13G2")
    if count != len(temperature_rises):
        raise LoopError(f"{len(temperature_rises)} heated devices, {count} npn13G2 in the cells")
    return "\n".join(lines)


# MEASUREMENTS
def step_response(path, start=STEP_START, edge=STEP_EDGE, spacing=20e-12):
    """Output change per ampere of the test step, on a uniform grid from the step's start, and its settled
    value, the DC transresistance."""
    columns = table.read(path)
    time = columns["time"]
    output, injected = table.column(columns, "front_step"), table.column(columns, "injected")
    before = time < start
    if before.sum() < 4 or time[-1] < start + 20 * edge:
        raise LoopError(f"{path}: the run holds too little before or after the step")
    size = np.mean(injected[time > start + 2 * edge]) - np.mean(injected[before])
    if abs(size) < 1e-9:
        raise LoopError(f"{path}: the test current holds no step")
    grid = np.arange(start, time[-1], spacing)
    response = (np.interp(grid, time, output) - np.mean(output[before])) / size
    tail = response[int(0.9 * len(response)):]
    settled = float(np.mean(tail))
    if not settled or np.ptp(tail) > SETTLED * abs(settled):
        raise LoopError(f"{path}: the step has not settled by the end of the run")
    return grid - start, response, settled


def thermal_response(time, isothermal_step, heated_step, gain):
    """Time constant of the electrothermal part, fitted so that the isothermal step plus (gain - 1) times it
    through one pole gives the heated step, and the worst misfit in percent of the settled step."""
    time, isothermal_step, heated_step = (np.asarray(values, float) for values in (time, isothermal_step, heated_step))
    if not len(time) == len(isothermal_step) == len(heated_step) or len(time) < 100:
        raise LoopError("the two step responses differ in length or are too short")
    spacing = time[1] - time[0]
    final = heated_step[-1]
    if not final or not np.all(np.isfinite(heated_step)) or not np.all(np.isfinite(isothermal_step)):
        raise LoopError("the heated step response is zero or not finite")

    def predicted(tau):
        decay = np.exp(-spacing / tau)
        return isothermal_step + (gain - 1) * lfilter([1 - decay], [1, -decay], isothermal_step)

    def residual(vector):
        return (predicted(np.exp(vector[0])) - heated_step) / final

    # Far from the first guess the misfit is flat, so start from a few time constants
    best = min((least_squares(residual, [np.log(tau)], method="lm") for tau in (2e-9, 6e-9, 20e-9)), key=lambda result: result.cost)
    tau = float(np.exp(best.x[0]))
    if not 0.2e-9 < tau < 0.2 * time[-1]:
        raise LoopError(f"the thermal time constant fitted to {tau * 1e9:.3g} ns, outside the run")
    return tau, float(100 * np.max(np.abs(residual(best.x))))


def thermal_factor(frequency, gain, tau):
    """Heated over isothermal response: the electrothermal part falls with one pole."""
    return 1 + (gain - 1) / (1 + 2j * np.pi * np.asarray(frequency, float) * tau)


def complex_columns(path, names):
    columns = table.read(path)
    try:
        return columns["frequency"], [columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names]
    except KeyError as missing:
        raise LoopError(f"{path}: no column {missing}") from None


def unwrapped_phase(response):
    """Phase in degrees along the sweep, with its first point in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(response)))


def crossover(frequency, loop):
    """First frequency where the loop gain falls through 1, and the phase margin there."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 4 or len(frequency) != len(loop) or not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise LoopError("the loop gain holds too few points, zeros or non-finite values")
    magnitude = np.log(np.abs(loop))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not len(falls):
        raise LoopError("the loop gain never falls through 1 within the sweep")
    index = falls[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
    phase = unwrapped_phase(loop)
    phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(np.exp(log_frequency)), float(180 + phase)


def pole(frequency, response, reference=10e3):
    """Frequency where the magnitude falls 3 dB below its value at the reference frequency."""
    frequency, response = np.asarray(frequency, float), np.abs(np.asarray(response, complex))
    if len(frequency) < 4 or not frequency[0] <= reference < frequency[-1] or np.any(response <= 0):
        raise LoopError("the response does not reach the reference frequency or holds zeros")
    decibels = 20 * np.log10(response)
    level = np.interp(np.log(reference), np.log(frequency), decibels)
    below = np.flatnonzero((frequency > reference) & (decibels < level - 3))
    if not len(below):
        raise LoopError("the response never falls 3 dB within the sweep")
    index = below[0]
    fraction = (decibels[index - 1] - (level - 3)) / (decibels[index - 1] - decibels[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def closed_step(frequency, loop, span, points=1 << 16):
    """Step response of T / (1 + T) over span seconds, from the loop gain T sampled on frequency."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    grid = np.arange(points // 2 + 1) / span
    inside = (grid >= frequency[0]) & (grid <= frequency[-1])
    log_grid = np.log(np.clip(grid, frequency[0], frequency[-1]))
    magnitude = np.exp(np.interp(log_grid, np.log(frequency), np.log(np.abs(loop))))
    phase = np.interp(log_grid, np.log(frequency), np.radians(unwrapped_phase(loop)))
    sampled = np.where(inside, magnitude * np.exp(1j * phase), 0)
    closed = sampled / (1 + sampled)
    # Below the sweep the integrator's gain is large, so the loop follows exactly
    closed[grid < frequency[0]] = 1
    impulse = np.fft.irfft(closed, points)
    return np.arange(points) * span / points, np.cumsum(impulse)


def overshoot(time, response, final=None):
    """Overshoot in percent of a step response beyond its final value."""
    response = np.asarray(response, float)
    final = response[-1] if final is None else final
    if not final:
        raise LoopError("the step response settles at zero")
    return float(100 * max(0.0, (response / final).max() - 1))


def second_order_overshoot(margin):
    """Overshoot in percent of T / (1 + T) for T = w^2 / (s (s + 2 zeta w)) with the given phase margin."""
    if not 0 < margin < 90:
        raise LoopError(f"a phase margin of {margin:.3g} deg has no second-order damping")
    target = np.radians(margin)
    low, high = 1e-6, 10.0
    for _ in range(200):
        zeta = (low + high) / 2
        found = np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))
        low, high = (zeta, high) if found < target else (low, zeta)
    if zeta >= 1:
        return 0.0
    return float(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)))


# THE VIEW
def thermal_part(folder, port):
    """Electrothermal gain and time constant of one port's path to the output, from its heated and isothermal steps."""
    folder = Path(folder)
    time, heated_step, heated = step_response(folder / f"heated_step_{port}.txt")
    other_time, flat_step, flat = step_response(folder / f"isothermal_step_{port}.txt")
    if heated * flat <= 0:
        raise LoopError(f"the heated ({heated:.4g} ohm) and isothermal ({flat:.4g} ohm) steps at {port} differ in sign")
    gain = heated / flat
    count = min(len(time), len(other_time))
    tau, misfit = thermal_response(time[:count], flat_step[:count], heated_step[:count], gain)
    if misfit > FIT_ERROR_LIMIT:
        raise LoopError(f"one thermal pole misses the heated step at {port} by {misfit:.2f}% of its settled value")
    return {"gain": gain, "tau": tau, "misfit": misfit, "heated_ohm": abs(heated), "isothermal_ohm": abs(flat)}


def view(folder, thermal):
    """Loop gains in both modes on the heated view, from the isothermal loop run and the inj port's thermal part."""
    frequency, (normal, fast, front) = complex_columns(Path(folder) / "loop.txt", ("tn", "tf", "front"))
    # The step's copy is fed the heated loop's injection, the isothermal loops find their own
    if abs(np.abs(front[0]) - thermal["isothermal_ohm"]) > 0.01 * thermal["isothermal_ohm"]:
        raise LoopError(f"the isothermal .ac starts at {np.abs(front[0]):.4g} ohm, its settled step at {thermal['isothermal_ohm']:.4g} ohm")
    factor = thermal_factor(frequency, thermal["gain"], thermal["tau"])
    return {"frequency": frequency, "normal": normal * factor, "fast": fast * factor, "front": front * factor,
            "front_isothermal": front, **thermal}


def figures(result):
    out = {}
    frequency = result["frequency"]
    for mode, suffix in (("normal", ""), ("fast", "_fast")):
        crossing, margin = crossover(frequency, result[mode])
        out[f"loop_fc{suffix}_hz"] = crossing
        out[f"loop_pm{suffix}_deg"] = margin
        out[f"loop_gain{suffix}_10hz_db"] = float(20 * np.log10(np.abs(np.interp(np.log(10), np.log(frequency), np.abs(result[mode])))))
    out["loop_fc_khz"] = out.pop("loop_fc_hz") / 1e3
    out["loop_fc_fast_mhz"] = out.pop("loop_fc_fast_hz") / 1e6
    # The CB pole is an electrical pole, so it is read on the isothermal front end
    out["cb_pole_mhz"] = pole(frequency, result["front_isothermal"]) / 1e6
    out["pole_over_fc_fast"] = out["cb_pole_mhz"] / out["loop_fc_fast_mhz"]
    out["front_heated_ohm"] = result["heated_ohm"]
    out["front_isothermal_ohm"] = result["isothermal_ohm"]
    out["thermal_gain"] = result["gain"]
    out["thermal_tau_ns"] = result["tau"] * 1e9
    out["thermal_misfit_pct"] = result["misfit"]
    return out


def thermal_runs(folder, header, netlist, root, ports=("inj",)):
    """The heated closed loop's device temperatures and injection current, the isothermal cells that keep them,
    and the front end's step at each port with and without self-heating. Returns the isothermal cells' path
    and each port's thermal part."""
    folder = Path(folder)
    trim.simulate(compose("benches/stab_heated.sp", header, netlist, root), folder, "stab_heated")
    temperatures = rises(folder / "heated_op.raw", "xfn", front_instances((Path(root) / "spice/kakora_lane.spice").read_text()))
    injection = float(rawfile.read(folder / "heated_op.raw").get("i(vsn)", [np.nan])[0])
    if not np.isfinite(injection):
        raise LoopError("heated_op.raw holds no injection current i(vsn)")
    cells = folder / "cells_isothermal.spice"
    cells.write_text(isothermal(Path(netlist).read_text(), temperatures))
    # The open front end's operating point fails at ff_cold with no photocurrent unless it starts from the
    # closed loop's own
    guesses = {name: nodeset(folder / "heated_op.raw", thermal=name == "heated") for name in ("heated", "isothermal")}
    parts = {}
    for port in ports:
        steps = {"step_inj": "1u" if port == "inj" else "0", "step_in": "1u" if port == "in" else "0"}
        for name, cell_file in (("heated", netlist), ("isothermal", cells)):
            params = {"injection": f"{injection:.9g}", **steps}
            deck = compose("benches/stab_step.sp", header, cell_file, root, params).replace("\n.control\n", f"\n{guesses[name]}\n.control\n", 1)
            trim.simulate(deck, folder, f"stab_step_{name}_{port}")
            (folder / "step.txt").replace(folder / f"{name}_step_{port}.txt")
        parts[port] = thermal_part(folder, port)
    return cells, parts


def run_view(folder, header, netlist, root):
    """The stab decks: the thermal runs at inj, then the isothermal loop gains."""
    cells, parts = thermal_runs(folder, header, netlist, root)
    text = trim.simulate(compose("benches/stab.sp", header, cells, root), folder, "stab")
    return view(folder, parts["inj"]), text


# CLOSED-LOOP STEP
def closed_loop(folder, result):
    """Overshoot of the injection's answer to a current step at inj in each mode: measured, and predicted by the view."""
    columns = table.read(Path(folder) / "loop_step.txt")
    time = columns["time"]
    out = {}
    for mode, suffix, start, span in (("normal", "", 1e-6, 200e-6), ("fast", "_fast", 100e-9, 4e-6)):
        answer = table.column(columns, f"answer{suffix or '_normal'}")
        before = (time > start / 2) & (time < start)
        if before.sum() < 4:
            raise LoopError(f"loop_step.txt: too few samples before the {mode} step")
        change = answer - np.mean(answer[before])
        final = change[-1]
        # The injection answers a step into inj with the opposite sign
        if not final < 0:
            raise LoopError(f"the {mode} loop's injection did not answer the step")
        out[f"step_overshoot{suffix}_pct"] = overshoot(time, change[time >= start], final)
        predicted_time, predicted = closed_step(result["frequency"], result[mode], span)
        out[f"step_predicted{suffix}_pct"] = overshoot(predicted_time, predicted, 1.0)
        _, margin = crossover(result["frequency"], result[mode])
        out[f"step_second_order{suffix}_pct"] = second_order_overshoot(margin)
        out[f"step_error{suffix}_pct"] = abs(out[f"step_overshoot{suffix}_pct"] - out[f"step_predicted{suffix}_pct"])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset loop crossovers and phase margins on the heated view.")
    parser.add_argument("--header", required=True, help="the corner's models, temperature and parameters")
    parser.add_argument("--netlist", required=True, help="the cells")
    parser.add_argument("--folder", required=True, help="where the decks run and write")
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature, C")
    parser.add_argument("--step", action="store_true", help="also run the closed loop's step in both modes")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        result, text = run_view(args.folder, args.header, args.netlist, root)
        found = trim.temperatures(text)
        if not found or any(abs(value - args.temp) > 1e-6 for value in found):
            raise LoopError(f"stab.sp ran at {', '.join(f'{value:g}' for value in found) or 'no'} C, not at {args.temp:g} C")
        values = figures(result)
        if args.step:
            trim.simulate(compose("benches/loop_step.sp", args.header, args.netlist, root), args.folder, "loop_step")
            values |= closed_loop(args.folder, result)
    except (OSError, LoopError, trim.TrimError, table.WaveformError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
