import json

import pytest

from flow import run

TIMING = "Found 1 unannotated drivers.\nworst_setup_ns 6.985490605903123\nworst_hold_ns -0.0421\n"

NAMES = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"]

VARIABLES = ("SLOW_LIB_FILES: /platform/lib/slow_1p08V_125C.lib\n"
             "FAST_LIB_FILES: /platform/lib/fast_1p32V_m40C.lib\n"
             "RCX_RULES: /platform/rcx_patterns.rules\n")

DRC_LOG = "Completed running Antenna checks.\nCompleted running Sg13g2_maximal checks.\n"


def report(path, items):
    entries = "".join(f"<item><category>'M{index}.b'</category></item>" for index in range(items))
    path.write_text(f"<?xml version='1.0'?><report-database><categories/><cells/><items>{entries}</items>"
                    "</report-database>")
    return path


# TIMING
def test_slack_keeps_its_value_and_sign():
    assert run.parse_slack(TIMING, "worst_setup_ns", "log") == pytest.approx(6.9855, abs=1e-4)
    assert run.parse_slack(TIMING, "worst_hold_ns", "log") == pytest.approx(-0.0421, abs=1e-6)


@pytest.mark.parametrize("text", ["", "worst_setup_ns\n", "worst_setup_ns six\n", "worst_setup_ns 1.0\nworst_setup_ns 2.0\n",
                                  "worst_setup_ns 1e+30\n", "worst_setup_ns nan\n", "worst_setup_ns -inf\n",
                                  "worst_hold_ns 1.0\n"])
def test_missing_garbled_or_unconstrained_slack_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_slack(text, "worst_setup_ns", "log")


def test_flow_files_by_name():
    files = run.parse_files(VARIABLES, NAMES, "log")
    assert files == {"SLOW_LIB_FILES": "/platform/lib/slow_1p08V_125C.lib",
                     "FAST_LIB_FILES": "/platform/lib/fast_1p32V_m40C.lib", "RCX_RULES": "/platform/rcx_patterns.rules"}
    swapped = VARIABLES.replace("SLOW_", "TEMP_").replace("FAST_", "SLOW_").replace("TEMP_", "FAST_")
    assert run.parse_files(swapped, NAMES, "log")["SLOW_LIB_FILES"] == "/platform/lib/fast_1p32V_m40C.lib"


@pytest.mark.parametrize("text", ["", VARIABLES.replace("RCX_RULES", "RCX_RULE"), VARIABLES + "FAST_LIB_FILES: /other.lib\n",
                                  VARIABLES.replace("fast_1p32V_m40C.lib", "a.lib b.lib"),
                                  VARIABLES.replace("/platform/rcx_patterns.rules", "")])
def test_flow_files_other_than_one_a_name_fail(text):
    with pytest.raises(run.FlowError):
        run.parse_files(text, NAMES, "log")


# ROUTING
def test_counts_from_the_flow_metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 0}))
    values = run.metrics(path)
    assert run.count(values, "detailedroute__route__drc_errors", path) == 3
    assert run.count(values, "detailedroute__antenna__violating__nets", path) == 0


@pytest.mark.parametrize("value", [None, -1, 2.5, "3", True])
def test_missing_or_garbled_count_fails(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    values = {} if value is None else {"detailedroute__route__drc_errors": value}
    with pytest.raises(run.FlowError):
        run.count(values, "detailedroute__route__drc_errors", path)


def test_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.metrics(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(run.FlowError):
        run.metrics(garbled)


# KIT DRC
def test_drc_counts_every_item(tmp_path):
    log = tmp_path / "drc.log"
    log.write_text(DRC_LOG)
    assert run.drc_errors(1, log, report(tmp_path / "full.lyrdb", 2)) == 2
    assert run.drc_errors(0, log, report(tmp_path / "clean.lyrdb", 0)) == 0


@pytest.mark.parametrize("code, items", [(1, 0), (0, 3), (2, 0), (-11, 0)])
def test_drc_exit_code_that_disagrees_with_the_report_fails(tmp_path, code, items):
    log = tmp_path / "drc.log"
    log.write_text(DRC_LOG)
    with pytest.raises(run.FlowError):
        run.drc_errors(code, log, report(tmp_path / "full.lyrdb", items))


@pytest.mark.parametrize("part", ["Antenna", "Sg13g2_maximal"])
def test_drc_part_that_did_not_finish_fails(tmp_path, part):
    log = tmp_path / "drc.log"
    log.write_text(DRC_LOG.replace(f"Completed running {part} checks.", "Traceback (most recent call last):"))
    with pytest.raises(run.FlowError):
        run.drc_errors(0, log, report(tmp_path / "full.lyrdb", 0))


def test_drc_missing_or_garbled_report_fails(tmp_path):
    log = tmp_path / "drc.log"
    log.write_text(DRC_LOG)
    with pytest.raises(run.FlowError):
        run.drc_errors(0, log, tmp_path / "absent.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><items><item>")
    with pytest.raises(run.FlowError):
        run.drc_errors(0, log, garbled)
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text("<report-database><categories/></report-database>")
    with pytest.raises(run.FlowError):
        run.drc_errors(0, log, no_items)
