"""Reading the flow's timing sessions and the detailed router's report."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def sta_case():
    return (CASES / "flow_sta_fast.log").read_text()


def route_case():
    return (CASES / "flow_route.log").read_text(), (CASES / "flow_route_drc.rpt").read_text()


# Timing session

def test_sta_known_figures():
    assert flow.read_sta(sta_case()) == (48.4864, 0.1961, 0)


def test_sta_setup_and_hold_not_swapped():
    text = sta_case().replace("worst slack max 48.4864", "worst slack max -2.5")
    setup, hold, _ = flow.read_sta(text)
    assert setup == -2.5 and hold == 0.1961


def test_sta_counts_unrouted_nets():
    assert flow.read_sta(sta_case().replace("unrouted_nets 0", "unrouted_nets 7"))[2] == 7


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1961\n", ""),
    ("unrouted_nets 0", ""),
    ("worst slack max 48.4864", "worst slack max INF"),
    ("worst slack min 0.1961", "worst slack min 0.19.61"),
    ("constraints_clean 1", "constraints_clean 0"),
    ("unrouted_nets 0", "unrouted_nets 0.5"),
    ("worst slack max 48.4864", "worst slack max 48.4864\nworst slack max 12.0"),
])
def test_sta_missing_or_garbled_fails(old, new):
    text = sta_case()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.read_sta(text.replace(old, new))


def test_sta_empty_fails():
    with pytest.raises(flow.FlowError):
        flow.read_sta("")


# Detailed router

def test_drc_counts_report_against_last_iteration():
    log, report = route_case()
    assert flow.count_drc(report, log) == 3


def test_drc_clean():
    log, _ = route_case()
    assert flow.count_drc("", log.replace("violations = 3.", "violations = 0.")) == 0


def test_drc_report_and_log_disagree_fails():
    log, report = route_case()
    with pytest.raises(flow.FlowError):
        flow.count_drc("", log)
    with pytest.raises(flow.FlowError):
        flow.count_drc(report, log.replace("violations = 3.", "violations = 0."))


def test_drc_log_without_count_fails():
    _, report = route_case()
    with pytest.raises(flow.FlowError):
        flow.count_drc(report, "")


# Worst over the corners

def test_worst_in_both_orders():
    assert flow.worst({"slow": (5.0, 0.3, 0), "fast": (7.0, 0.1, 0)}) == (5.0, 0.1, 0)
    assert flow.worst({"slow": (7.0, 0.1, 2), "fast": (5.0, 0.3, 0)}) == (5.0, 0.1, 2)


def test_worst_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": (5.0, 0.3, 0)})


# Comparator count

def _flow_command(monkeypatch, tmp_path, argv):
    """The first make command that run.py gives the flow, stopped there."""
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "WORK", {15: tmp_path / "flow", 31: tmp_path / "flow_log"})
    commands = []

    def stop(command, log, cwd, env):
        commands.append(command)
        raise flow.FlowError("stopped")

    monkeypatch.setattr(flow, "_run", stop)
    with pytest.raises(flow.FlowError):
        flow.main(argv)
    return commands[0]


def test_count_default_is_15(monkeypatch, tmp_path):
    command = _flow_command(monkeypatch, tmp_path, [])
    assert f"WORK_HOME={tmp_path / 'flow'}" in command and "COMPARATORS=15" in command


def test_count_31_in_its_own_folder(monkeypatch, tmp_path):
    command = _flow_command(monkeypatch, tmp_path, ["--comparators", "31"])
    assert f"WORK_HOME={tmp_path / 'flow_log'}" in command and "COMPARATORS=31" in command


def test_real_folders():
    assert flow.WORK == {15: ROOT / "build" / "flow", 31: ROOT / "build" / "flow_log"}


def test_config_passes_count_to_synthesis():
    lines = (ROOT / "flow" / "config.mk").read_text().splitlines()
    assert "export VERILOG_TOP_PARAMS = COMPARATORS $(COMPARATORS)" in lines


@pytest.mark.parametrize("argv", [["--comparators", "16"], ["--comparators", "x"], ["--comparators"]])
def test_other_count_fails(monkeypatch, tmp_path, argv):
    monkeypatch.setattr(flow, "WORK", {15: tmp_path / "flow", 31: tmp_path / "flow_log"})
    with pytest.raises(SystemExit) as error:
        flow.main(argv)
    assert error.value.code != 0
    assert not (tmp_path / "flow").exists()


# Leakage

POWER = '{"Sequential": {"leakage": 3.4e-06}, "Total": {"internal": 9.3e-06, "leakage": 7.8e-06}}'


def test_leakage_in_microamps_at_the_supply():
    assert flow.read_leakage(POWER, 1.95) == pytest.approx(4.0)


@pytest.mark.parametrize("report", [
    "", "not json", '{"Sequential": {"leakage": 3.4e-06}}', '{"Total": {"internal": 1e-06}}',
    '{"Total": {"leakage": 0.0}}', '{"Total": {"leakage": -1e-06}}', '{"Total": {"leakage": "7e-06"}}',
    '{"Total": {"leakage": NaN}}', '{"Total": {"leakage": true}}', '[]',
])
def test_leakage_missing_or_garbled_fails(report):
    with pytest.raises(flow.FlowError):
        flow.read_leakage(report, 1.95)


def test_leakage_without_supply_fails():
    with pytest.raises(flow.FlowError):
        flow.read_leakage(POWER, 0.0)


def test_liberty_voltage():
    text = "library (x) {\n    nom_temperature : 100.0;\n    nom_voltage : 1.9500000000;\n"
    assert flow.liberty_voltage(text) == 1.95
    with pytest.raises(flow.FlowError):
        flow.liberty_voltage(text.replace("nom_voltage", "nom_process"))


def test_leakage_corners_name_the_hot_fast_liberty():
    assert flow.LEAKAGE_CORNERS[0] == "ff_100C_1v95"
