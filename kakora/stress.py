"""Largest voltages across the kit's devices in a transient: HBT collector-base, and any two MOS terminals."""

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


def devices(subcircuits, top):
    """Every kit device reached from the top level: (kind, path, {terminal: node})."""
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, cell in instances:
            path = prefix + name
            global_nodes = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            global_nodes = ["0" if node in GROUND else node for node in global_nodes]
            if cell in DEVICES:
                kind, terminals = DEVICES[cell]
                if len(global_nodes) != len(terminals):
                    raise NetlistError(f"{path}: {cell} takes {len(terminals)} terminals, has {len(global_nodes)}")
                found.append((kind, path, dict(zip(terminals, global_nodes))))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(global_nodes):
                    raise NetlistError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(global_nodes)}")
                walk(inner, path + ".", dict(zip(ports, global_nodes)))

    walk(top, "", {})
    return found


def worst(found, waves, window=None):
    """{kind: (volts, device, terminals)} of the largest voltage: V(C) - V(B) for HBTs, any pair for MOS."""
    time = waves.get("time")
    keep = slice(None) if window is None or time is None else (time >= window[0]) & (time <= window[1])

    def voltage(node):
        if node == "0":
            return 0.0
        try:
            return waves[f"v({node})"][keep]
        except KeyError:
            raise WaveformError(f"the waveform has no node {node}") from None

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of the transient, every node saved")
    parser.add_argument("netlists", nargs="+", help="the deck and the files it includes")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    parser.add_argument("--kinds", default="hbt", help="comma-separated: hbt, lv, hv")
    parser.add_argument("--from", dest="start", type=float, help="window start, s")
    parser.add_argument("--to", dest="stop", type=float, help="window end, s")
    args = parser.parse_args(argv)
    kinds = args.kinds.split(",")
    try:
        texts = [Path(path).read_text(errors="replace") for path in args.netlists]
        found = devices(*parse(texts))
        missing = [kind for kind in kinds if not any(entry[0] == kind for entry in found)]
        if missing:
            raise NetlistError(f"the netlist holds no device of kind {', '.join(missing)}")
        window = None if args.start is None and args.stop is None else (args.start or 0.0, args.stop if args.stop is not None else np.inf)
        result = worst([entry for entry in found if entry[0] in kinds], rawfile.read(args.raw), window)
    except (OSError, WaveformError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    names = {"hbt": "vcb_max_v", "lv": "lv_max_v", "hv": "hv_max_v"}
    for kind in kinds:
        value, path, pair = result[kind]
        print(f"{args.prefix}{names[kind]} = {value:.5f}")
        print(f"* worst {kind}: {path} {pair}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
