"""Largest voltages across the kit's devices in a transient: HBT collector-base, base-collector and collector-emitter, any two MOS terminals, and an input node against its supply."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import rawfile
from .table import WaveformError

# Terminal names of the kit's devices, in netlist order
DEVICES = {
    "npn13g2": ("hbt", ("c", "b", "e", "s")),
    "sg13_lv_nmos": ("lv", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("lv", ("d", "g", "s", "b")),
    "sg13_hv_nmos": ("hv", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("hv", ("d", "g", "s", "b")),
}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    """A netlist that can't be flattened."""


def parse(texts):
    """Subcircuits {name: (ports, instances)} and the top level's instances, each instance (name, nodes, cell)."""
    subcircuits, top, stack = {}, [], []
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        text = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", text)
        for raw in text.split("\n"):
            line = re.sub(r"\s(\$|;).*", "", raw).strip().lower()
            if not line or line[0] == "*":
                continue
            words = line.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"a .subckt line with no name: {raw.strip()}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                stack.append(words[1])
                subcircuits[words[1]] = (ports, [])
            elif words[0] == ".ends":
                if not stack:
                    raise NetlistError("an .ends with no .subckt")
                stack.pop()
            elif words[0][0] == "x":
                plain = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if "=" not in word and word != "params:"]
                if len(plain) < 2:
                    raise NetlistError(f"an instance with no cell: {raw.strip()}")
                entry = (plain[0], plain[1:-1], plain[-1])
                (subcircuits[stack[-1]][1] if stack else top).append(entry)
    if stack:
        raise NetlistError(f"the subcircuit {stack[-1]} has no .ends")
    return subcircuits, top


def devices(subcircuits, top, within=None):
    """Every kit device reached from the top level: (kind, path, {terminal: node}).

    within: cell names; only devices inside an instance of one of them are kept.
    """
    found = []
    within = None if within is None else {cell.lower() for cell in within}
    missing = sorted((within or set()) - set(subcircuits))
    if missing:
        raise NetlistError(f"no subcircuit {', '.join(missing)} in the netlist")

    def walk(instances, prefix, mapping, inside):
        for name, nodes, cell in instances:
            path = prefix + name
            global_nodes = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            global_nodes = ["0" if node in GROUND else node for node in global_nodes]
            if cell in DEVICES:
                kind, terminals = DEVICES[cell]
                if len(global_nodes) != len(terminals):
                    raise NetlistError(f"{path}: {cell} takes {len(terminals)} terminals, has {len(global_nodes)}")
                if inside:
                    found.append((kind, path, dict(zip(terminals, global_nodes))))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(global_nodes):
                    raise NetlistError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(global_nodes)}")
                walk(inner, path + ".", dict(zip(ports, global_nodes)), inside or cell in within)

    walk(top, "", {}, within is None)
    return found


def _reader(waves, window):
    """A function that gives a node's voltage over the window."""
    time, keep = waves.get("time"), slice(None)
    if window is not None and time is not None:
        keep = (time >= window[0]) & (time <= window[1])
        if not np.any(keep):
            raise WaveformError(f"the run holds no point between {window[0]:g} and {window[1]:g} s")

    def voltage(node):
        if node == "0":
            return 0.0
        try:
            return waves[f"v({node})"][keep]
        except KeyError:
            raise WaveformError(f"the waveform has no node {node}") from None

    return voltage


def worst(found, waves, window=None):
    """{kind: (volts, device, terminals)} of the largest voltage: V(C) - V(B) for HBTs, any pair for MOS."""
    voltage = _reader(waves, window)
    result = {}
    for kind, path, nodes in found:
        if kind == "hbt":
            pairs = [("c", "b")]
        else:
            pairs = [(a, b) for index, a in enumerate(nodes) for b in list(nodes)[index + 1:]]
        for a, b in pairs:
            difference = np.asarray(voltage(nodes[a])) - np.asarray(voltage(nodes[b]))
            value = float(np.max(difference)) if kind == "hbt" else float(np.max(np.abs(difference)))
            if kind not in result or value > result[kind][0]:
                result[kind] = (value, path, f"{a}{b}")
    return result


def _junctions(found):
    """HBTs whose base and collector are different nodes. A diode-connected device's junction is shorted."""
    hbts = [(path, nodes) for kind, path, nodes in found if kind == "hbt" and nodes["b"] != nodes["c"]]
    if not hbts:
        raise NetlistError("no HBT with its base and collector on different nodes")
    return hbts


def forward(found, waves, window=None):
    """(volts, device) of the largest V(B) - V(C). It is negative where every junction stays reverse biased."""
    voltage = _reader(waves, window)
    result = None
    for path, nodes in _junctions(found):
        value = float(np.max(np.asarray(voltage(nodes["b"])) - np.asarray(voltage(nodes["c"]))))
        if result is None or value > result[0]:
            result = (value, path)
    return result


def least_dc(found, waves, window):
    """(volts, device) of the smallest mean V(C) - V(B) over the window."""
    voltage = _reader(waves, window)
    result = None
    for path, nodes in _junctions(found):
        value = float(np.mean(np.asarray(voltage(nodes["c"])) - np.asarray(voltage(nodes["b"]))))
        if result is None or value < result[0]:
            result = (value, path)
    return result


def collector_emitter(found, waves, window=None):
    """(volts, device) of the largest V(C) - V(E) of any HBT."""
    voltage = _reader(waves, window)
    result = None
    for kind, path, nodes in found:
        if kind != "hbt":
            continue
        value = float(np.max(np.asarray(voltage(nodes["c"])) - np.asarray(voltage(nodes["e"]))))
        if result is None or value > result[0]:
            result = (value, path)
    if result is None:
        raise NetlistError("no HBT to judge")
    return result


def above(waves, node, supply, window=None):
    """Largest V(node) - V(supply) over the window. Both must be saved."""
    voltage = _reader(waves, window)
    return float(np.max(np.asarray(voltage(node)) - np.asarray(voltage(supply))))


def save_lines(found, kinds, command, cells=None):
    """.save cards for the terminals of the chosen kinds, so that a long transient keeps only what is judged."""
    nodes = dict.fromkeys(node for kind, _, terminals in found if kind in kinds for node in terminals.values() if node != "0")
    where = f"inside {cells}" if cells else "reached from the deck's top level"
    lines = [f"* Generated by {command}", f"* Terminals of every {', '.join(kinds)} device {where}"]
    lines += [f".save v({node})" for node in nodes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["--save"]:
        return _save(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of the transient, with every judged terminal saved")
    parser.add_argument("netlists", nargs="+", help="the deck and the files it includes")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    parser.add_argument("--kinds", default="hbt", help="comma-separated: hbt, lv, hv")
    parser.add_argument("--cells", help="comma-separated: judge only devices inside these cells")
    parser.add_argument("--from", dest="start", type=float, help="window start, s")
    parser.add_argument("--to", dest="stop", type=float, help="window end, s")
    parser.add_argument("--dc", action="store_true", help="also the smallest mean HBT collector-base voltage over the window")
    parser.add_argument("--vce", action="store_true", help="also the largest HBT collector-emitter voltage")
    parser.add_argument("--input", help="also the largest voltage of this top-level node above --supply")
    parser.add_argument("--supply", default="vcc", help="the top-level supply node that --input is held against")
    args = parser.parse_args(argv)
    kinds = args.kinds.split(",")
    if args.dc and ("hbt" not in kinds or args.start is None):
        parser.error("--dc needs the hbt kind and a window that starts once the circuit has settled (--from)")
    if args.vce and "hbt" not in kinds:
        parser.error("--vce needs the hbt kind")
    try:
        found = _found(args.netlists, kinds, args.cells)
        waves = rawfile.read(args.raw)
        window = None if args.start is None and args.stop is None else (args.start or 0.0, args.stop if args.stop is not None else np.inf)
        result = worst(found, waves, window)
        if "hbt" in kinds:
            result["forward"] = forward(found, waves, window)
        if args.dc:
            result["dc"] = least_dc(found, waves, window)
        if args.vce:
            result["vce"] = collector_emitter(found, waves, window)
        if args.input:
            result["input"] = above(waves, args.input.lower(), args.supply.lower(), window)
    except (OSError, WaveformError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    names = {"hbt": "vcb_max_v", "lv": "lv_max_v", "hv": "hv_max_v"}
    for kind in kinds:
        value, path, pair = result[kind]
        print(f"{args.prefix}{names[kind]} = {value:.5f}")
        print(f"* worst {kind}: {path} {pair}")
    if "forward" in result:
        # A reverse-biased junction has no forward bias, so the figure stops at zero
        value, path = result["forward"]
        print(f"{args.prefix}vbc_max_v = {max(value, 0.0):.5f}")
        print(f"* worst forward hbt: {path} bc, V(B) - V(C) up to {value:.5f} V")
    if "dc" in result:
        value, path = result["dc"]
        print(f"{args.prefix}vcb_dc_min_v = {value:.5f}")
        print(f"* least hbt at dc: {path} cb")
    if "vce" in result:
        value, path = result["vce"]
        print(f"{args.prefix}vce_max_v = {value:.5f}")
        print(f"* largest hbt collector-emitter: {path}")
    if "input" in result:
        print(f"{args.prefix}in_over_{args.supply.lower()}_v = {result['input']:.5f}")
    return 0


def _found(netlists, kinds, cells):
    found = devices(*parse([Path(path).read_text(errors="replace") for path in netlists]), cells.split(",") if cells else None)
    missing = [kind for kind in kinds if not any(entry[0] == kind for entry in found)]
    if missing:
        raise NetlistError(f"the netlist holds no device of kind {', '.join(missing)}" + f" inside {cells}" * bool(cells))
    return [entry for entry in found if entry[0] in kinds]


def _save(argv):
    parser = argparse.ArgumentParser(prog="python -m kakora.stress --save", description="Print .save cards for a deck.")
    parser.add_argument("kinds", help="comma-separated: hbt, lv, hv")
    parser.add_argument("netlists", nargs="+", help="the deck and the files that define its cells")
    parser.add_argument("--cells", help="comma-separated: only devices inside these cells")
    args = parser.parse_args(argv)
    kinds = args.kinds.split(",")
    try:
        found = _found(args.netlists, kinds, args.cells)
    except (OSError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(save_lines(found, kinds, "python -m kakora.stress --save " + " ".join(argv), args.cells), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
