"""Plots and the electrical characteristics table of the datasheet, from the run folders of a sign-off run."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kakora import eye, model, rawfile, table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
LOGS = ("command.log", "run.log", "post.log")

EXTRACTED = "schematic, TIA and Cherry-Hooper extracted"
CURRENTS = ("0", "20u", "50u")
# Label, bench, figure, unit, decimals, source, and the input DC currents of the bench's runs where it has them
CHARACTERISTICS = [
    ("Midband transimpedance, 500 MHz", "ac", "midband_db", "dBohm", 1, EXTRACTED, None),
    ("-3 dB bandwidth", "ac", "bw_ghz", "GHz", 1, EXTRACTED, None),
    ("Peaking", "ac", "peak_db", "dB", 2, EXTRACTED, None),
    ("Selected peaking code", "ac", "code", "", 0, EXTRACTED, None),
    ("Step overshoot at the selected code", "ac", "step_overshoot_pct", "%", 1, EXTRACTED, None),
    ("Output common mode over differential, 10 GHz", "ac", "cmdm_pct", "%", 3, EXTRACTED, None),
    ("Input-referred noise, 10 MHz to 20 GHz", "noise", "noise_ua", "uA rms", 3, EXTRACTED, None),
    ("Input-referred ripple for 10 mV on vcc, 10 MHz to 10 GHz", "psrr", "in_ua", "uA", 2, EXTRACTED, None),
    ("Vertical eye, 25 Gb/s PRBS-7, 40 uA pp", "eye", "eye_mv", "mV", 1, EXTRACTED, None),
    ("V(in) - V(vcc), with data", "eye", "in_over_vcc_v", "V", 3, EXTRACTED, None),
    ("Level drop over 31 identical bits", "droop", "droop_db", "dB", 2, EXTRACTED, None),
    ("Power, active", "op", "power_mw", "mW", 1, EXTRACTED, None),
    ("Largest collector-emitter voltage, signal path", "op", "vce_max_v", "V", 3, EXTRACTED, None),
    ("Supply current, power-down, 85 C, fast corner", "pd", "icc_ua", "uA", 3, EXTRACTED, None),
    ("V(in) - V(vcc), power-down, 20 and 100 uA input", "pd", "in_over_vcc_v", "V", 3, EXTRACTED, ("20u", "100u")),
    ("Wake-up, wake to ready", "wake", "wake_ns", "ns", 1, EXTRACTED, None),
    ("Output offset at ready, 20 uA input", "wake", "offset_mv", "mV", 2, EXTRACTED, None),
    ("V(in) - V(vcc), power-down entry and wake-up, 0 to 50 uA input", "wake", "in_over_vcc_v", "V", 3, EXTRACTED, CURRENTS),
    ("Forward base-collector bias from the wake request, 0 to 50 uA input", "wake", "wake_vbc_max_v", "V", 3, EXTRACTED, CURRENTS),
    ("Collector-base voltage, power-down entry and wake-up after 200 ns, 0 to 50 uA input", "wake", "vcb_max_v", "V", 3, EXTRACTED, CURRENTS),
    ("Collector-base voltage, wake-up from the settled power-down", "wake_pd", "vcb_max_v", "V", 3, EXTRACTED, None),
    ("Bias wake-up from a pd release", "start", "bias_wake_ns", "ns", 1, EXTRACTED, None),
    ("Offset loop crossover, normal mode", "stab", "loop_fc_khz", "kHz", 0, EXTRACTED, None),
    ("Offset loop phase margin, normal mode, 0 to 50 uA input", "stab", "loop_pm_deg", "deg", 1, EXTRACTED, ("0", "50u")),
    ("Offset loop crossover, fast mode, 0 to 50 uA input", "stab", "loop_fc_fast_mhz", "MHz", 2, EXTRACTED, ("0", "50u")),
    ("Offset loop phase margin, fast mode, 0 to 50 uA input", "stab", "loop_pm_fast_deg", "deg", 1, EXTRACTED, ("0", "50u")),
    ("Model input-referred noise, 10 MHz to 20 GHz", "model", "noise_ua", "uA rms", 3, "model", None),
    ("Model noise against the lane's .noise", "model", "noise_error_pct", "%", 2, "model", None),
    ("Model eye, PRBS-7, 40 uA pp", "model", "eye_mv", "mV", 1, "model", None),
    ("Model eye against the transistor eye", "model", "eye_difference_mv", "mV", 1, "model", None),
    ("Model eye, PRBS-31, 40 uA pp", "model", "prbs31_eye_mv", "mV", 1, "model", None),
    ("Model level drop over the PRBS-31 run of 31 ones", "model", "prbs31_drop_db", "dB", 2, "model", None),
    ("Model fast-mode crossover", "model_loop", "loop_fc_fast_mhz", "MHz", 2, "model", None),
    ("Model sensitivity, OMA at BER 1e-12", "model", "sensitivity_ua", "uA", 1, "model", None),
]

# Label, bench, figure, unit; the sequencer's benches run once and time their own corners
SEQUENCER = [
    ("Failed checks of the self-checking testbench, RTL and gates", "seq", "failures", ""),
    ("Unknown outputs after reset, RTL and gates", "seq", "reset_unknowns", ""),
    ("Worst setup slack, slow corner, 5% derate", "flow", "setup_slack_ns", "ns"),
    ("Worst hold slack, fast corner, 5% derate", "flow", "hold_slack_ns", "ns"),
    ("Routing, antenna and DRC violations", "flow", "route_violations", ""),
]


class DatasheetError(Exception):
    """A run folder or figure that the datasheet needs is missing or garbled."""


def figures(folder):
    """{name: value} of every 'name = number' line in a run folder's logs; a name printed twice keeps its last value."""
    folder = Path(folder)
    found = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


# Benches that the specification runs at fewer corners
BENCH_CORNERS = {"pd": ("ff_hot",)}


def corner_values(runs, bench, name):
    """{corner: value} of one figure at the corners that its bench runs."""
    values = {}
    for corner in BENCH_CORNERS.get(bench, CORNERS):
        found = figures(Path(runs) / "spec" / bench / corner)
        if name not in found:
            raise DatasheetError(f"{bench} at {corner} printed no {name}")
        values[corner] = found[name]
    return values


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE value such as 50u or 0.0 as a float."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is no SPICE value")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def current_values(runs, bench, name, currents):
    """{(corner, current): value} of one figure at every corner and input DC current. signoff names a run
    at a current CORNER_iin_VALUE; the bench's plain run at a corner is at its default of 20 uA."""
    folder = Path(runs) / "spec" / bench
    values = {}
    for corner in CORNERS:
        for current in currents:
            wanted = spice_number(current)
            runs_there = [path for path in folder.glob(f"{corner}_iin_*")
                          if abs(spice_number(path.name.split("_iin_", 1)[1]) - wanted) <= 1e-12]
            if not runs_there and abs(wanted - 20e-6) <= 1e-12:
                runs_there = [folder / corner]
            if len(runs_there) != 1 or not runs_there[0].is_dir():
                raise DatasheetError(f"{bench} has {len(runs_there)} runs at {corner} and {current}A, one expected")
            found = figures(runs_there[0])
            if name not in found:
                raise DatasheetError(f"{bench} at {corner} and {current}A printed no {name}")
            values[(corner, current)] = found[name]
    return values


def characteristics(runs, commit):
    rows = [".. Generated by doc/datasheet.py from the sign-off run folders; do not edit.", "",
            f"From ``signoff run signoff/kakora.toml`` at commit {commit}, at the five corners except where the",
            "specification names one, and at the input DC currents that a parameter names.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Bench", "     - From"]
    for label, bench, name, unit, decimals, source, currents in CHARACTERISTICS:
        if currents:
            values = current_values(runs, bench, name, currents)
            typical = values.get(("tt", "20u"), values[("tt", currents[0])])
        else:
            values = corner_values(runs, bench, name)
            typical = values.get("tt")
        if typical is not None:
            text = [f"{value:.{decimals}f}" for value in (min(values.values()), typical, max(values.values()))]
        else:
            text = ["", "", f"{max(values.values()):.{decimals}f}"]
        rows += [f"   * - {label}", *[f"     - {item}" for item in text], f"     - {unit}", f"     - {bench}", f"     - {source}"]
    rows += ["", "The sequencer, from the same run:", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Value", "     - Unit", "     - Bench"]
    for label, bench, name, unit in SEQUENCER:
        found = figures(Path(runs) / "spec" / bench / "tt")
        if name not in found:
            raise DatasheetError(f"{bench} printed no {name}")
        rows += [f"   * - {label}", f"     - {found[name]:g}", f"     - {unit}", f"     - {bench}"]
    return "\n".join(rows) + "\n"


# PLOTS
def _axes(size=(5, 3.5)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=size, dpi=100)
    return plt, figure, axes


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_response(runs, path):
    plt, figure, axes = _axes()
    for corner in CORNERS:
        frequency, magnitude = table.pair(Path(runs) / "spec" / "ac" / corner / "ac.txt", "zmag")
        axes.semilogx(frequency / 1e9, 20 * np.log10(magnitude), label=corner)
    axes.set_xlim(1e-3, 100)
    axes.set_ylim(40, 85)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    _save(plt, figure, path)


def plot_noise(runs, path):
    plt, figure, axes = _axes()
    for corner in CORNERS:
        folder = Path(runs) / "spec" / "noise" / corner
        frequency, density = table.pair(folder / "noise.txt", "onoise")
        gain_frequency, magnitude = table.pair(folder / "ac.txt", "zmag")
        gain = np.interp(np.log(frequency), np.log(gain_frequency), magnitude)
        axes.loglog(frequency / 1e9, density / gain * 1e12, label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    _save(plt, figure, path)


def plot_eyes(runs, worst, path):
    plt, figure, axes = _axes((9, 3.5))
    plt.close(figure)
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.5), dpi=100, sharey=True)
    period = 1 / model.RATE
    for panel, corner in zip(panels, ("tt", worst)):
        time, signal = table.pair(Path(runs) / "spec" / "eye" / corner / "eye.txt", "vdiff")
        result = eye.opening(time, signal, eye.prbs7(381 + 16), period, 5.08e-9)
        start = 5.08e-9 + result["phase"] - 0.5 * period
        keep = time >= start
        folded = ((time[keep] - start) % (2 * period)) * 1e12
        breaks = np.flatnonzero(np.diff(folded) < 0) + 1
        for piece_t, piece_v in zip(np.split(folded, breaks), np.split(signal[keep] * 1e3, breaks)):
            panel.plot(piece_t, piece_v, color="tab:blue", linewidth=0.5)
        panel.set_title(f"{corner}, eye {result['eye'] * 1e3:.0f} mV", fontsize=10)
        panel.set_xlabel("time (ps)")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("differential output (mV)")
    _save(plt, figure, path)


def plot_wake(runs, path):
    data = rawfile.read(Path(runs) / "spec" / "wake" / "tt" / "wake.raw")
    plt, figure, axes = _axes()
    plt.close(figure)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [1, 1.4]})
    time = data["time"] * 1e9
    for index, name in enumerate(("wake", "ctl_pd", "ctl_pre", "ctl_fast", "ready")):
        trace = data[f"v({name})"]
        upper.plot(time, trace / max(float(trace.max()), 1e-9) * 0.8 + 1.2 * (4 - index), label=name.replace("ctl_", ""))
    upper.set_yticks([1.2 * (4 - index) + 0.4 for index in range(5)], ["wake", "pd", "pre", "fast", "ready"])
    upper.grid(alpha=0.3)
    lower.plot(time, (data["v(outp)"] - data["v(outn)"]) * 1e3)
    lower.set_ylim(-60, 60)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("differential output (mV)")
    lower.grid(alpha=0.3)
    _save(plt, figure, path)


def plot_ber(runs, path):
    curves = []
    for corner in CORNERS:
        ber_path = Path(runs) / "spec" / "model" / corner / "ber.txt"
        try:
            curves.append((corner, np.loadtxt(ber_path, skiprows=1, ndmin=2)))
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{ber_path}: {error}") from None
    model.plot_ber(curves, path)


def plot_blocks(path):
    plt, figure, axes = _axes((9, 2.6))
    blocks = [("photodiode\n19 fF", 0.0), ("TIA\nshunt feedback", 1.6), ("Cherry-Hooper\nstage", 3.2),
              ("post-amplifier\ntrim peaking", 4.8), ("buffer\n100 ohm", 6.4)]
    for label, x in blocks:
        axes.add_patch(plt.Rectangle((x, 1.0), 1.2, 0.8, fill=False))
        axes.text(x + 0.6, 1.4, label, ha="center", va="center", fontsize=8)
    for x in (1.2, 2.8, 4.4, 6.0):
        axes.annotate("", xy=(x + 0.4, 1.4), xytext=(x, 1.4), arrowprops={"arrowstyle": "->"})
    axes.annotate("", xy=(8.1, 1.4), xytext=(7.6, 1.4), arrowprops={"arrowstyle": "->"})
    axes.text(8.15, 1.4, "outp, outn", va="center", fontsize=8)
    axes.add_patch(plt.Rectangle((3.2, 0.05), 2.8, 0.6, fill=False))
    axes.text(4.6, 0.35, "offset loop: RC low-pass, OTA, injector", ha="center", va="center", fontsize=8)
    axes.annotate("", xy=(6.0, 0.35), xytext=(7.0, 1.0), arrowprops={"arrowstyle": "<-"})
    axes.annotate("", xy=(2.2, 1.0), xytext=(3.2, 0.35), arrowprops={"arrowstyle": "->"})
    axes.text(2.3, 0.55, "inj", fontsize=8)
    axes.add_patch(plt.Rectangle((0.0, 2.1), 2.8, 0.5, fill=False))
    axes.text(1.4, 2.35, "bias, power-down, start-up", ha="center", va="center", fontsize=8)
    axes.add_patch(plt.Rectangle((3.2, 2.1), 2.8, 0.5, fill=False))
    axes.text(4.6, 2.35, "wake-up sequencer (vddd)", ha="center", va="center", fontsize=8)
    axes.add_patch(plt.Rectangle((6.4, 2.1), 1.6, 0.5, fill=False))
    axes.text(7.2, 2.35, "level shifters", ha="center", va="center", fontsize=8)
    axes.set_xlim(-0.1, 9.0)
    axes.set_ylim(0, 2.7)
    axes.axis("off")
    _save(plt, figure, path)


def worst_eye_corner(runs):
    values = corner_values(runs, "eye", "eye_mv")
    return min(values, key=values.get)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the configuration's sign-off folder, such as build/signoff/kakora")
    parser.add_argument("--out", default="doc", help="where the plots and the table go")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        commit = subprocess.run(["git", "-C", str(Path(args.runs)), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        (out / "datasheet_table.rst").write_text(characteristics(args.runs, commit))
        plot_blocks(out / "datasheet_blocks.png")
        plot_response(args.runs, out / "datasheet_response.png")
        plot_noise(args.runs, out / "datasheet_noise.png")
        plot_eyes(args.runs, worst_eye_corner(args.runs), out / "datasheet_eye.png")
        plot_wake(args.runs, out / "datasheet_wake.png")
        plot_ber(args.runs, out / "datasheet_ber.png")
    except (subprocess.CalledProcessError, OSError, DatasheetError, table.WaveformError, eye.EyeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
