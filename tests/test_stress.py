import numpy as np
import pytest

from kakora import rawfile, stress
from waves import write_raw

NETLIST = """
.subckt stage inp out vcc gnd
XQ1 out inp tail gnd npn13G2 Nx=2
XR1 vcc out gnd rsil w=1e-6 l=2e-6 m=1 b=0
XM1 tail bias gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 bias bias gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt pair a y vcc gnd
x1 a mid vcc gnd stage
x2 mid y vcc gnd stage
.ends
xdut in out vcc 0 pair
"""


def waves(first, second):
    time = np.linspace(0, 1e-9, 11)
    names = ["time", "v(in)", "v(xdut.mid)", "v(out)", "v(vcc)", "v(xdut.x1.tail)", "v(xdut.x2.tail)", "v(xdut.x1.bias)", "v(xdut.x2.bias)"]
    base = {"v(in)": 1.4, "v(vcc)": 2.5, "v(xdut.x1.tail)": 0.5, "v(xdut.x2.tail)": 0.5, "v(xdut.x1.bias)": 0.7, "v(xdut.x2.bias)": 0.7}
    # collector minus base: first stage mid - in, second out - mid
    base["v(xdut.mid)"] = 1.4 + first
    base["v(out)"] = 1.4 + first + second
    columns = [time] + [np.full_like(time, base[name]) for name in names[1:]]
    columns[names.index("v(out)")][5] += 0.05
    return names, columns


def found():
    return stress.devices(*stress.parse([NETLIST]))


def test_devices_are_flattened_with_hierarchical_nodes():
    entries = found()
    assert sorted(entry[0] for entry in entries) == ["hbt", "hbt", "hv", "hv", "lv", "lv"]
    hbts = [entry for entry in entries if entry[0] == "hbt"]
    assert hbts[0][1] == "xdut.x1.xq1"
    assert hbts[0][2] == {"c": "xdut.mid", "b": "in", "e": "xdut.x1.tail", "s": "0"}
    assert hbts[1][2]["c"] == "out"


@pytest.mark.parametrize("first, second, value, who", [(1.05, 0.9, 1.05, "xdut.x1.xq1"), (0.9, 1.05, 1.10, "xdut.x2.xq1")])
def test_worst_collector_base_in_either_stage(tmp_path, first, second, value, who):
    names, columns = waves(first, second)
    path = tmp_path / "run.raw"
    write_raw(path, names, columns)
    result = stress.worst(found(), rawfile.read(path))
    assert result["hbt"][0] == pytest.approx(value, abs=1e-9)
    assert result["hbt"][1] == who


def test_mos_stress_takes_any_pair_of_terminals(tmp_path):
    names, columns = waves(1.0, 1.0)
    path = tmp_path / "run.raw"
    write_raw(path, names, columns)
    result = stress.worst(found(), rawfile.read(path))
    assert result["lv"][0] == pytest.approx(0.7)
    assert result["hv"][0] == pytest.approx(0.7)


def test_command_line_and_missing_node(tmp_path, capsys):
    names, columns = waves(1.0, 1.1)
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    write_raw(raw, names, columns)
    deck.write_text(NETLIST)
    assert stress.main([str(raw), str(deck), "--kinds", "hbt,lv,hv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vcb_max_v"]) == pytest.approx(1.15)
    write_raw(raw, names[:-1], columns[:-1])
    assert stress.main([str(raw), str(deck), "--kinds", "hbt,lv,hv"]) == 1


def test_garbled_raw_and_netlist_fail(tmp_path):
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    deck.write_text(NETLIST)
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(in)\tvoltage\nBinary:\n" + b"\0" * 40)
    assert stress.main([str(raw), str(deck)]) == 1
    names, columns = waves(1.0, 1.0)
    write_raw(raw, names, columns)
    deck.write_text(NETLIST.replace(".ends\n.subckt pair", ".subckt pair"))
    assert stress.main([str(raw), str(deck)]) == 1
    assert stress.main([str(tmp_path / "absent.raw"), str(deck)]) == 1


def test_save_cards_list_each_terminal_once(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(NETLIST)
    assert stress.main(["--save", "hbt", str(deck)]) == 0
    cards = [line for line in capsys.readouterr().out.splitlines() if line.startswith(".save")]
    assert cards == [".save v(xdut.mid)", ".save v(in)", ".save v(xdut.x1.tail)", ".save v(out)", ".save v(xdut.x2.tail)"]
    assert stress.main(["--save", "hbt", str(tmp_path / "absent.sp")]) == 1
