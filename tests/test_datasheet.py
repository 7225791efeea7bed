import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parent.parent / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_runs(root, bench, values, log="command.log"):
    for corner, value in values.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / log).write_text(f"trim selects code 4\nbw_ghz = {value}\nnote: = not a figure\n")


def test_figures_read_every_log_and_keep_the_last_value(tmp_path):
    (tmp_path / "run.log").write_text("t_ready              =  4.75e-07\nwake_ns = 2.70e+02\n")
    (tmp_path / "post.log").write_text("wake_ns = 2.80e+02\nvcb_max_v = 1.12\n")
    found = datasheet.figures(tmp_path)
    assert found == {"t_ready": 4.75e-07, "wake_ns": 280.0, "vcb_max_v": 1.12}


def test_corner_values_pick_min_typical_and_max(tmp_path):
    values = {"tt": 18.9, "ss_hot": 16.0, "ss_cold": 15.9, "ff_hot": 22.0, "ff_cold": 21.6}
    write_runs(tmp_path, "ac", values)
    assert datasheet.corner_values(tmp_path, "ac", "bw_ghz") == values


def test_a_missing_corner_or_figure_fails(tmp_path):
    write_runs(tmp_path, "ac", {"tt": 18.9, "ss_hot": 16.0, "ss_cold": 15.9, "ff_hot": 22.0})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_values(tmp_path, "ac", "bw_ghz")
    write_runs(tmp_path, "eye", {corner: 1.0 for corner in datasheet.CORNERS})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_values(tmp_path, "eye", "eye_mv")


def test_a_bench_of_one_corner_reads_that_corner_only(tmp_path):
    folder = tmp_path / "spec" / "pd" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("icc_ua = 2.5e-02\n")
    assert datasheet.corner_values(tmp_path, "pd", "icc_ua") == {"ff_hot": 0.025}


def write_current_runs(root, bench, values):
    for (corner, folder_value), value in values.items():
        name = corner if folder_value is None else f"{corner}_iin_{folder_value}"
        folder = root / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"in_over_vcc_v = {value}\n")


def test_current_values_read_each_run_and_take_the_plain_run_at_20_ua(tmp_path):
    values = {}
    for index, corner in enumerate(datasheet.CORNERS):
        values[(corner, "0.0")] = -0.30 + index
        values[(corner, None)] = -0.20 + index
        values[(corner, "50u")] = -0.10 + index
    write_current_runs(tmp_path, "wake", values)
    found = datasheet.current_values(tmp_path, "wake", "in_over_vcc_v", ("0", "20u", "50u"))
    assert found[("ss_hot", "0")] == pytest.approx(0.70)
    assert found[("ss_hot", "20u")] == pytest.approx(0.80)
    assert found[("ff_cold", "50u")] == pytest.approx(3.90)
    assert len(found) == 15


def test_an_explicit_run_at_20_ua_wins_and_a_missing_current_fails(tmp_path):
    values = {(corner, "20u"): 0.5 for corner in datasheet.CORNERS}
    values |= {(corner, None): 9.0 for corner in datasheet.CORNERS}
    write_current_runs(tmp_path, "pd", values)
    found = datasheet.current_values(tmp_path, "pd", "in_over_vcc_v", ("20u",))
    assert set(found.values()) == {0.5}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.current_values(tmp_path, "pd", "in_over_vcc_v", ("20u", "100u"))


def test_spice_numbers_and_garbled_ones():
    assert datasheet.spice_number("50u") == pytest.approx(50e-6)
    assert datasheet.spice_number("0.0") == 0
    assert datasheet.spice_number("1e-4") == pytest.approx(1e-4)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("fifty")
