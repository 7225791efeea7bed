"""Peaking trim: the lane's step response at each code, and the code that opens its eye the most."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import table

CODES = tuple(range(8))
BIT = 40e-12  # 25 Gb/s
APERTURE = 4e-12  # each side of the sampling instant, 0.1 UI
TIE = 0.01  # eyes closer than this fraction of the best are equal
SETTLED = 200e-12  # after the step, where the settled level's line is fitted
RECORD_BITS = 9  # bits of the step response the run must hold, for the post-cursors
RESOLUTION = 0.25e-12
LEAST_GAIN = 100.0  # ohm, below which the lane did not amplify the step
SEARCH_SUPPLIES = {"vcc": 2.5, "vddd": 1.2}
SEARCH_TEMP = 27.0

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such (vector|variable|command)"
                   r"|unable to open|undefined parameter|singular matrix|is not available|failed!\s*$", re.I)


class TrimError(Exception):
    """A simulation or a step response that can't give a code."""


def step_figures(time, signal, current, bit=BIT, aperture=APERTURE):
    """Rise, overshoot and pulse-response eye of a step response.

    The step's instant is the midpoint of the input current's edge. The settled level is a line fitted
    to the response from SETTLED after the step to the end of the run, so that the slow droop on CB's
    shelf neither lifts the overshoot nor shrinks the amplitude. Rise (10-90%) and overshoot are taken
    against that line at the time of the peak. The eye figures are in ohm, from pulse_eye.
    """
    time, signal, current = (np.asarray(values, float) for values in (time, signal, current))
    if not len(time) == len(signal) == len(current) or len(time) < 16:
        raise TrimError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal)) and np.all(np.isfinite(current))):
        raise TrimError("the waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise TrimError("the time does not rise monotonically")
    low, high = current[0], current[-1]
    if not high > low:
        raise TrimError("the input current holds no rising step")
    begin = _crossing(time, current, low + 0.01 * (high - low), 0)
    step = _crossing(time, current, (low + high) / 2, 0)
    if time[-1] < step + max(RECORD_BITS * bit, SETTLED + 2 * bit):
        raise TrimError(f"the run ends {(time[-1] - step) * 1e12:.0f} ps after the step, "
                        f"too short for the eye's post-cursors and the settled level")

    base = float(np.mean(signal[time < begin]))
    late = time >= step + SETTLED
    slope, offset = np.polyfit(time[late], signal[late], 1)
    start = int(np.searchsorted(time, begin))
    peak = start + int(np.argmax(signal[start:]))
    level = slope * time[peak] + offset
    amplitude = level - base
    if amplitude < LEAST_GAIN * (high - low):
        raise TrimError(f"the output moved {amplitude * 1e3:.4g} mV for a {(high - low) * 1e6:.4g} uA step, "
                        f"less than {LEAST_GAIN:g} ohm: the lane did not amplify it, or it is inverted")

    rise = _crossing(time, signal, base + 0.9 * amplitude, start) - _crossing(time, signal, base + 0.1 * amplitude, start)
    overshoot = 100 * (float(signal[peak]) - level) / amplitude
    height, eye = pulse_eye(time, (signal - base) / (high - low), bit, aperture)
    return {"rise": rise, "overshoot": overshoot, "amplitude": amplitude, "height": height, "eye": eye}


def pulse_eye(time, step, bit=BIT, aperture=APERTURE, resolution=RESOLUTION):
    """(height, eye) of the pulse response that a step response gives, in the step's unit.

    The pulse is the step less itself one bit later. At each sampling instant within half a bit of
    the pulse's peak, the eye is the main cursor less the magnitudes of every other cursor that the
    run holds (peak distortion: the worst pattern). height is that eye at the best instant, and eye
    the largest opening that holds over the instant plus or minus the aperture. Cursors past the end
    of the run (the CB shelf's slow tail) are left out, which every code shares.
    """
    grid = np.arange(time[0], time[-1], resolution)
    response = np.interp(grid, time, step)
    pulse = response - np.interp(grid - bit, time, step, left=0.0)
    period = int(round(bit / resolution))
    peak = int(np.argmax(pulse))
    instants = np.arange(peak - period // 2, peak + period - period // 2)
    if instants[0] < 0 or instants[-1] >= len(pulse):
        raise TrimError("the pulse's peak lies within half a bit of the run's ends")
    eyes = np.empty(len(instants))
    for number, instant in enumerate(instants):
        cursors = pulse[instant % period::period]
        main = pulse[instant]
        eyes[number] = main - (np.sum(np.abs(cursors)) - abs(main))
    width = int(round(aperture / resolution))
    held = max(np.min(eyes[centre - width:centre + width + 1]) for centre in range(width, len(eyes) - width))
    return float(np.max(eyes)), float(held)


def _crossing(time, signal, value, start):
    """Time of the first rise through value at or after the index start, interpolated."""
    above = np.flatnonzero(signal[start:] >= value)
    if not len(above):
        raise TrimError(f"the waveform never reaches {value:.6g}")
    index = start + above[0]
    if index == start:
        raise TrimError(f"the waveform is already at {value:.6g} where the search begins")
    fraction = (value - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def select(figures, tie=TIE):
    """(code, open): the code whose eye over the aperture is largest, and whether that eye is open.

    Codes whose eye comes within tie of the largest are equal, and of those the one with the least
    overshoot wins: more peaking buys less than that in eye and costs noise and jitter that a
    noiseless step does not show. Where every eye is closed over the aperture, the least closed one
    is taken, so that the benches still measure the lane; open is then False and the search says so.
    """
    if not figures:
        raise TrimError("no code to choose from")
    best = max(figures[code]["eye"] for code in figures)
    equal = [code for code in figures if figures[code]["eye"] >= best - tie * abs(best)]
    return min(equal, key=lambda code: (figures[code]["overshoot"], code)), best > 0


def compose(template, header, netlist, root, code=None):
    """A deck from a bench template: its title, the corner's header and the cells, then its body.

    With a code, the template's one '.param code=' line is set to it.
    """
    lines = Path(template).read_text().replace("$ROOT", str(root)).split("\n")
    if not lines[0].strip() or lines[0].startswith("."):
        raise TrimError(f"{template}: the first line is no title")
    body = "\n".join(lines[1:])
    if code is not None:
        body, count = re.subn(r"(?im)^\.param\s+code\s*=.*$", f".param code={code}", body)
        if count != 1:
            raise TrimError(f"{template}: {count} lines '.param code=', one expected")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}"


def simulate(deck, folder, name):
    """Run ngspice on the deck as NAME.sp in folder, logging to NAME.log. Returns the log's text."""
    folder = Path(folder)
    for target in re.findall(r"(?im)^\s*(?:wrdata|write)\s+(\S+)", deck):
        if not re.search(r"[{$]", target):
            (folder / target).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    # Without stdbuf, a message on stderr can land inside a printed number
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if problems or done.returncode:
        raise TrimError(f"ngspice failed on {name}.sp: {problems[0] if problems else f'exit code {done.returncode}'}; see {log}")
    return text


def temperatures(text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def search_figures(folder, text):
    """{code: figures} from the search's log text and its step_CODE.txt files, checked for supply and temperature."""
    found = temperatures(text)
    if len(found) != len(CODES) or any(abs(value - SEARCH_TEMP) > 1e-6 for value in found):
        raise TrimError(f"the search ran its {len(CODES)} codes at {', '.join(f'{value:g}' for value in found) or 'no'} C, not all at {SEARCH_TEMP:g} C")
    figures = {}
    for code in CODES:
        path = Path(folder) / f"step_{code}.txt"
        try:
            columns = table.read(path)
            for supply, volts in SEARCH_SUPPLIES.items():
                if np.max(np.abs(table.column(columns, supply) - volts)) > 1e-6:
                    raise TrimError(f"{path}: {supply} is not {volts:g} V")
            figures[code] = step_figures(columns["time"], table.column(columns, "vdiff"), table.column(columns, "iphoto"))
        except (table.WaveformError, TrimError) as error:
            raise TrimError(f"code {code}: {error}") from None
    return figures


def search(folder, header, netlist, root, template):
    """Run the step of every code in one ngspice session, print each code's figures, and return (code, open, figures)."""
    for old in Path(folder).glob("step_*.txt"):
        old.unlink()
    text = simulate(compose(template, header, netlist, root), folder, "step")
    figures = search_figures(folder, text)
    code, opened = select(figures)
    sections = re.findall(r"(?im)^\.lib\s+\S+\s+(\S+)", Path(header).read_text())
    print(f"trim search at {SEARCH_SUPPLIES['vcc']:g} V, vddd {SEARCH_SUPPLIES['vddd']:g} V and {SEARCH_TEMP:g} C, models {' '.join(sections)}")
    print(f"code  rise (ps)  overshoot (%)  eye (ohm)  eye over +-{APERTURE * 1e12:g} ps (ohm)")
    for each in CODES:
        print(f"{each:4d}  {figures[each]['rise'] * 1e12:9.2f}  {figures[each]['overshoot']:13.2f}  "
              f"{figures[each]['height']:9.0f}  {figures[each]['eye']:9.0f}")
    if opened:
        print(f"trim selects code {code}: of the codes whose eye over the aperture is within {TIE * 100:g}% of the largest, "
              f"the least overshoot")
    else:
        print(f"trim selects code {code}, the least closed, because no code keeps the eye open over the aperture")
    return code, opened, figures


def forwarded(text, names):
    """{name: value} of measures printed in an ngspice log; each must be there once and found."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise TrimError(f"the log prints {name} {len(found)} times, once expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise TrimError(f"{name} is {found[0]!r}, not a number") from None
        if not np.isfinite(values[name]):
            raise TrimError(f"{name} is not finite")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Select the peaking code, then run a bench template at it.")
    parser.add_argument("template", help="bench template with one '.param code=' line")
    parser.add_argument("--header", required=True, help="the corner's models, temperature and parameters")
    parser.add_argument("--netlist", required=True, help="the cells")
    parser.add_argument("--folder", required=True, help="where the decks run and write")
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature, C")
    parser.add_argument("--step", default="benches/step.sp", help="template of the search")
    parser.add_argument("--figure", action="append", default=[], help="a measure of the bench to print")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        code, _, figures = search(args.folder, args.header, args.netlist, root, args.step)
        name = Path(args.template).stem
        text = simulate(compose(args.template, args.header, args.netlist, root, code), args.folder, name)
        found = temperatures(text)
        if not found or any(abs(value - args.temp) > 1e-6 for value in found):
            raise TrimError(f"{name}.sp ran at {', '.join(f'{value:g}' for value in found) or 'no'} C, not at {args.temp:g} C")
        values = forwarded(text, args.figure)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"step_overshoot_pct = {figures[code]['overshoot']:.4f}")
    print(f"step_rise_ps = {figures[code]['rise'] * 1e12:.3f}")
    print(f"step_eye_ohm = {figures[code]['eye']:.1f}")
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
