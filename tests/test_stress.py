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


# FORWARD BIAS AND THE DC COLLECTOR-BASE VOLTAGE
# The top-level diode stands for the bias core: its base and collector share a node.
BIASED = NETLIST + "xq9 vb vb 0 0 npn13G2 Nx=1\n"


def biased_waves(first, second, ramp=0.0):
    """waves() with the diode at 0.8 V, and the first stage's collector-base voltage ramping down by ramp in the first half."""
    names, columns = waves(first, second)
    time = columns[0]
    mid = columns[names.index("v(xdut.mid)")]
    mid -= ramp * np.clip(1 - time / 0.5e-9, 0, 1)
    return names + ["v(vb)"], columns + [np.full_like(time, 0.8)]


@pytest.mark.parametrize("first, second, value, who", [(-0.2, -0.1, 0.2, "xdut.x1.xq1"), (-0.1, -0.2, 0.2, "xdut.x2.xq1")])
def test_forward_bias_in_either_stage(tmp_path, first, second, value, who):
    names, columns = biased_waves(first, second)
    path = tmp_path / "run.raw"
    write_raw(path, names, columns)
    found = stress.devices(*stress.parse([BIASED]))
    result = stress.forward(found, rawfile.read(path))
    assert result[0] == pytest.approx(value, abs=1e-9)
    assert result[1] == who


def test_forward_bias_skips_the_diode_and_stops_at_zero(tmp_path, capsys):
    names, columns = biased_waves(0.3, 0.6)
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    write_raw(raw, names, columns)
    deck.write_text(BIASED)
    found = stress.devices(*stress.parse([BIASED]))
    assert stress.forward(found, rawfile.read(raw)) == (pytest.approx(-0.3), "xdut.x1.xq1")
    assert stress.main([str(raw), str(deck)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vbc_max_v"]) == 0.0
    assert float(printed["vcb_max_v"]) == pytest.approx(0.65)


def test_only_diodes_fail(tmp_path):
    names, columns = biased_waves(0.3, 0.6)
    path = tmp_path / "run.raw"
    write_raw(path, names, columns)
    found = stress.devices(*stress.parse(["xq9 vb vb 0 0 npn13G2 Nx=1\n"]))
    with pytest.raises(stress.NetlistError):
        stress.forward(found, rawfile.read(path))


def test_cells_keep_only_the_devices_inside_them():
    found = stress.devices(*stress.parse([BIASED]), within=["stage"])
    assert [entry[1] for entry in found if entry[0] == "hbt"] == ["xdut.x1.xq1", "xdut.x2.xq1"]
    assert len(stress.devices(*stress.parse([BIASED]))) == len(found) + 1
    with pytest.raises(stress.NetlistError):
        stress.devices(*stress.parse([BIASED]), within=["nostage"])


@pytest.mark.parametrize("first, second, value, who", [(0.25, 0.4, 0.25, "xdut.x1.xq1"), (0.4, 0.25, 0.25, "xdut.x2.xq1")])
def test_dc_collector_base_is_the_mean_over_the_window(tmp_path, capsys, first, second, value, who):
    names, columns = biased_waves(first, second, ramp=0.5)
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    write_raw(raw, names, columns)
    deck.write_text(BIASED)
    args = [str(raw), str(deck), "--cells", "stage", "--from", "0.5e-9", "--dc"]
    assert stress.main(args) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # the second stage's output carries a 0.05 V spike in one of six points of the window
    expected = value + (0.05 / 6 if who == "xdut.x2.xq1" else 0.0)
    assert float(printed["vcb_dc_min_v"]) == pytest.approx(expected, abs=1e-5)
    assert f"least hbt at dc: {who} cb" in out
    # over the whole run the ramp pulls the first stage down to VCB - 0.5 at the start
    found = stress.devices(*stress.parse([BIASED]), within=["stage"])
    whole = stress.least_dc(found, rawfile.read(raw), (0.0, 1e-9))
    assert whole[1] == "xdut.x1.xq1"


def test_dc_figure_fails_without_a_window_or_with_missing_points(tmp_path):
    names, columns = biased_waves(0.3, 0.4)
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    write_raw(raw, names, columns)
    deck.write_text(BIASED)
    with pytest.raises(SystemExit):
        stress.main([str(raw), str(deck), "--dc"])
    assert stress.main([str(raw), str(deck), "--dc", "--from", "2e-9"]) == 1
    assert stress.main([str(raw), str(deck), "--dc", "--from", "0", "--cells", "nostage"]) == 1
    write_raw(raw, names[:2] + names[3:], columns[:2] + columns[3:])
    assert stress.main([str(raw), str(deck), "--dc", "--from", "0", "--cells", "stage"]) == 1


def test_save_cards_inside_cells(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(BIASED)
    assert stress.main(["--save", "hbt", str(deck), "--cells", "stage"]) == 0
    cards = [line for line in capsys.readouterr().out.splitlines() if line.startswith(".save")]
    assert ".save v(vb)" not in cards
    assert cards == [".save v(xdut.mid)", ".save v(in)", ".save v(xdut.x1.tail)", ".save v(out)", ".save v(xdut.x2.tail)"]


# COLLECTOR-EMITTER VOLTAGE AND THE INPUT AGAINST ITS SUPPLY
# Stage 1 runs at VCE = 0.9 + first, stage 2 at 0.9 + first + second with a 0.05 V spike, less any lift of its tail.
@pytest.mark.parametrize("first, second, lift, value, who", [(1.2, 0.9, 0.0, 3.05, "xdut.x2.xq1"), (1.0, -0.6, 0.3, 1.9, "xdut.x1.xq1")])
def test_collector_emitter_in_either_stage(tmp_path, first, second, lift, value, who):
    names, columns = waves(first, second)
    columns[names.index("v(xdut.x2.tail)")] += lift
    path = tmp_path / "run.raw"
    write_raw(path, names, columns)
    assert stress.collector_emitter(found(), rawfile.read(path)) == (pytest.approx(value, abs=1e-9), who)


def test_input_over_supply_on_the_command_line(tmp_path, capsys):
    names, columns = waves(1.0, 1.0)
    columns[names.index("v(in)")] = np.linspace(2.0, 2.6, len(columns[0]))
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    write_raw(raw, names, columns)
    deck.write_text(NETLIST)
    assert stress.main([str(raw), str(deck), "--input", "in", "--vce"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["in_over_vcc_v"]) == pytest.approx(0.1)
    assert float(printed["vce_max_v"]) == pytest.approx(2.95)
    # over the first half of the run the input stays 0.2 V below the supply
    assert stress.main([str(raw), str(deck), "--input", "in", "--to", "0.5e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["in_over_vcc_v"]) == pytest.approx(-0.2)


def test_input_or_supply_missing_fails(tmp_path):
    names, columns = waves(1.0, 1.0)
    raw, deck = tmp_path / "run.raw", tmp_path / "deck.sp"
    write_raw(raw, names, columns)
    deck.write_text(NETLIST)
    assert stress.main([str(raw), str(deck), "--input", "nowhere"]) == 1
    assert stress.main([str(raw), str(deck), "--input", "in", "--supply", "vdd"]) == 1
    with pytest.raises(SystemExit):
        stress.main([str(raw), str(deck), "--kinds", "lv", "--vce"])
