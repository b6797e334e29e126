import pathlib

import pytest

from ikat import flow_bench
from ikat.flow_bench import FlowError

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def corners_text(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    slow = [
        "slow liberty /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib",
        f"slow setup_slack_ns {slow_setup} a/D",
        f"slow hold_slack_ns {slow_hold} b/D",
    ]
    fast = [
        "fast liberty /pdk/sky130_fd_sc_hd__ff_100C_1v95.lib",
        f"fast setup_slack_ns {fast_setup} c/D",
        f"fast hold_slack_ns {fast_hold} d/D",
    ]
    counts = ["antenna_nets 0", "max_slew 0", "max_capacitance 0", "max_fanout 0"]
    return "\n".join((fast + slow if fast_first else slow + fast) + counts) + "\n"


# corner report

def test_corner_report_of_a_finished_run():
    corners, counts = flow_bench.parse_corners(case("flow_corners.rpt"))
    assert corners["slow"]["setup_slack_ns"] == (3.4913, "trim[6]$_DFFE_NN0P_/D")
    assert corners["fast"]["hold_slack_ns"] == (0.1866, "reset_sync[1]$_DFF_NN0_/D")
    assert counts == {"antenna_nets": 0, "max_slew": 0, "max_capacitance": 0, "max_fanout": 0}
    assert flow_bench.worst_of_corners(corners, "setup_slack_ns") == (
        3.4913, "slow", "trim[6]$_DFFE_NN0P_/D")
    assert flow_bench.worst_of_corners(corners, "hold_slack_ns") == (
        0.1866, "fast", "reset_sync[1]$_DFF_NN0_/D")


@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_corner_in_both_orders(fast_first):
    corners, _ = flow_bench.parse_corners(corners_text(2.5, 0.4, 1.5, 0.9, fast_first))
    assert flow_bench.worst_of_corners(corners, "setup_slack_ns")[:2] == (1.5, "fast")
    assert flow_bench.worst_of_corners(corners, "hold_slack_ns")[:2] == (0.4, "slow")

    corners, _ = flow_bench.parse_corners(corners_text(1.5, 0.9, 2.5, 0.4, fast_first))
    assert flow_bench.worst_of_corners(corners, "setup_slack_ns")[:2] == (1.5, "slow")
    assert flow_bench.worst_of_corners(corners, "hold_slack_ns")[:2] == (0.4, "fast")


def test_negative_slack_is_worst():
    corners, _ = flow_bench.parse_corners(corners_text(-0.3, 0.2, 0.1, -0.05))
    assert flow_bench.worst_of_corners(corners, "setup_slack_ns")[0] == -0.3
    assert flow_bench.worst_of_corners(corners, "hold_slack_ns")[0] == -0.05


def test_swapped_liberty_fails():
    text = case("flow_corners.rpt")
    text = text.replace("__ss_n40C_1v60", "__XX").replace("__ff_100C_1v95", "__ss_n40C_1v60")
    with pytest.raises(FlowError, match="corner slow reads .*__ff_.*not the kit's ss"):
        flow_bench.parse_corners(text.replace("__XX", "__ff_100C_1v95"))


@pytest.mark.parametrize("drop", ["fast hold_slack_ns", "slow liberty", "max_fanout", "antenna_nets"])
def test_missing_corner_line_fails(drop):
    text = "".join(line for line in case("flow_corners.rpt").splitlines(keepends=True)
                   if not line.startswith(drop))
    with pytest.raises(FlowError, match="lacks"):
        flow_bench.parse_corners(text)


@pytest.mark.parametrize("line", [
    "slow setup_slack_ns INF x/D",
    "slow setup_slack_ns 1e+30 x/D",
    "slow setup_slack_ns 3.49",
    "typical setup_slack_ns 3.49 x/D",
    "max_slew -1",
    "Error: no setup paths at corner slow",
])
def test_garbled_corner_line_fails(line):
    with pytest.raises(FlowError):
        flow_bench.parse_corners(case("flow_corners.rpt") + line + "\n")


def test_corner_line_twice_fails():
    text = case("flow_corners.rpt")
    with pytest.raises(FlowError, match="twice"):
        flow_bench.parse_corners(text + text.splitlines()[1] + "\n")


def test_empty_corner_report_fails():
    with pytest.raises(FlowError, match="lacks"):
        flow_bench.parse_corners("")


# violation reports

def test_route_drc_count():
    assert flow_bench.count_route_drc(case("flow_route_drc.rpt")) == 3
    assert flow_bench.count_route_drc("") == 0


@pytest.mark.parametrize("text", [
    "[ERROR DRT-0073] No access point\n",
    "srcs: net:a\nviolation type: Short\n",
    "violation type: Short\nbbox = (0, 0) - (1, 1) on Layer met1\n",
])
def test_garbled_route_drc_fails(text):
    with pytest.raises(FlowError):
        flow_bench.count_route_drc(text)


def test_klayout_drc_count():
    text = case("flow_drc.lyrdb")
    assert flow_bench.count_klayout_drc(text) == 2
    assert flow_bench.count_klayout_drc(
        text.replace("<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 1)) == 4
    items = text.index(" <items>")
    assert flow_bench.count_klayout_drc(text[:items] + " <items>\n </items>\n</report-database>\n") == 0


@pytest.mark.parametrize("cut", ["truncated", "no items", "multiplicity"])
def test_garbled_klayout_drc_fails(cut):
    text = case("flow_drc.lyrdb")
    if cut == "truncated":
        text = text[: len(text) // 2]
    elif cut == "no items":
        text = text[: text.index(" <items>")] + "</report-database>\n"
    else:
        text = text.replace("<multiplicity>1</multiplicity>", "<multiplicity>x</multiplicity>", 1)
    with pytest.raises(FlowError):
        flow_bench.count_klayout_drc(text)


def test_derate_of_final_constraints():
    text = case("flow_final.sdc")
    flow_bench.check_derate(text)
    with pytest.raises(FlowError, match="other than 5%"):
        flow_bench.check_derate(text.replace("-late 1.0500", "-late 1.1000"))
    with pytest.raises(FlowError, match="other than 5%"):
        flow_bench.check_derate(text.replace("-early 0.9500", "-early 1.0500"))
    with pytest.raises(FlowError, match="no early"):
        flow_bench.check_derate(text.replace("set_timing_derate -early 0.9500\n", ""))


# whole run folder

def run_folder(tmp_path):
    reports = tmp_path / "reports" / "sky130hd" / "ikat_cal_ctrl" / "base"
    results = tmp_path / "results" / "sky130hd" / "ikat_cal_ctrl" / "base"
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        (results / name).write_text("x")
    (results / "6_final.sdc").write_text(case("flow_final.sdc"))
    (reports / "6_corners.rpt").write_text(case("flow_corners.rpt"))
    (reports / "5_route_drc.rpt").write_text(case("flow_route_drc.rpt"))
    (reports / "6_drc.lyrdb").write_text(case("flow_drc.lyrdb"))
    return reports, results


def test_summary_of_a_run_folder(tmp_path):
    run_folder(tmp_path)
    lines = flow_bench.summary(*flow_bench.collect(tmp_path))
    assert lines[-3:] == ["violations = 5", "setup_slack_ns = 3.4913", "hold_slack_ns = 0.1866"]
    assert "detailed route DRC 3, KLayout DRC 2, antenna nets 0" in lines[0]


@pytest.mark.parametrize("name", ["reports/6_drc.lyrdb", "reports/5_route_drc.rpt",
                                  "reports/6_corners.rpt", "results/6_final.sdc",
                                  "results/6_final.gds"])
def test_missing_report_fails(tmp_path, name):
    reports, results = run_folder(tmp_path)
    folder, file_name = name.split("/")
    ((reports if folder == "reports" else results) / file_name).unlink()
    with pytest.raises(FlowError, match="missing|no "):
        flow_bench.collect(tmp_path)


def test_flow_home_without_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match="no flow Makefile"):
        flow_bench.run_flow(tmp_path / "run")


def test_no_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.main(["flow_bench"]) == 2
