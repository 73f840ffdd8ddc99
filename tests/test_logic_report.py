# ==============================================================================
# test_logic_report.py    Tests of the logic bench's log reader
# ==============================================================================

import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import logic_report as report  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logic_log(checks, summary=None, packets=(7, 4)):
    lines = ["logic_tb: run packets 416, expected 415.8"]
    lines += [f"logic_tb: check {name} runs {runs} failures {failures}" for name, runs, failures in checks]
    lines.append(f"logic_tb: packets {packets[0]} saturated_packets {packets[1]}")
    if summary is None:
        summary = (sum(runs for _, runs, _ in checks), sum(failures for _, _, failures in checks))
    lines.append(f"logic_tb: summary checks {summary[0]} failures {summary[1]}")
    lines.append("tb/hebarr_logic_tb.sv:474: $finish called at 79803466470 (1ps)")
    return "\n".join(lines) + "\n"


CHECKS = [("PACKET_START", 120, 0), ("ALARM", 30, 3), ("SATURATION", 9, 1)]


# ------------------------------------------------------------------------------
# Self-checking bench
# ------------------------------------------------------------------------------

def test_logic_known_answer():
    result = report.read_logic(logic_log(CHECKS, packets=(577, 4)))
    assert result["checks"] == 159
    assert result["failures"] == 4
    assert result["by_check"]["ALARM"] == (30, 3)
    assert result["packets"] == 577
    assert result["saturated_packets"] == 4


def test_logic_totals_in_both_orders():
    first = report.read_logic(logic_log(CHECKS))
    second = report.read_logic(logic_log(list(reversed(CHECKS))))
    assert first["failures"] == second["failures"] == 4
    few = report.read_logic(logic_log([("ALARM", 5, 1)]))
    many = report.read_logic(logic_log([("ALARM", 50, 7)]))
    assert report.total([few, many], "failures") == report.total([many, few], "failures") == 8


def test_logic_check_that_never_ran_counts_as_failed():
    result = report.read_logic(logic_log([("PACKET_START", 10, 0), ("COUNT_RATE", 0, 1)]))
    assert result["failures"] == 1


@pytest.mark.parametrize("text", [
    "",
    logic_log([]),
    logic_log(CHECKS, summary=(159, 3)),
    logic_log(CHECKS, summary=(158, 4)),
    logic_log([("PACKET_START", 0, 0)]),
    logic_log([("PACKET_START", 2, 3)]),
    logic_log(CHECKS).replace("runs 120", "runs 12O"),
    logic_log(CHECKS).replace("failures 3", "failures -3"),
    logic_log(CHECKS) + logic_log(CHECKS).splitlines()[-2] + "\n",
    logic_log(CHECKS + [("ALARM", 1, 0)]),
    "\n".join(line for line in logic_log(CHECKS).splitlines() if "summary" not in line),
    "\n".join(line for line in logic_log(CHECKS).splitlines() if "saturated_packets" not in line),
])
def test_logic_garbled_or_missing_fails(text):
    with pytest.raises(report.ReportError):
        report.read_logic(text)


def test_total_of_no_case_fails():
    with pytest.raises(report.ReportError):
        report.total([], "failures")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_log(samples=797, known=0, unknown=0):
    return (f"reset_tb: summary samples {samples} known_at_start {known} unknown_outputs {unknown}\n"
            "tb/hebarr_logic_reset_tb.sv:124: $finish called at 12397767063 (1ps)\n")


def test_reset_known_answer():
    assert report.read_reset(reset_log(unknown=2)) == {"samples": 797, "unknown_outputs": 2}
    assert report.read_reset(reset_log(samples=40))["unknown_outputs"] == 0


@pytest.mark.parametrize("text", [
    "",
    reset_log(samples=0),
    reset_log(known=1),
    reset_log(unknown=7),
    reset_log() + reset_log(),
    reset_log().replace("797", "7.97e2"),
    "reset_tb: summary samples 797 unknown_outputs 0\n",
])
def test_reset_garbled_or_missing_fails(text):
    with pytest.raises(report.ReportError):
        report.read_reset(text)


# ------------------------------------------------------------------------------
# Cases of the bench
# ------------------------------------------------------------------------------

def test_cases_give_every_parameter():
    bench = load_bench()
    cases = tomllib.loads((ROOT / "tests" / "cases" / "logic_cases.toml").read_text())["case"]
    assert len(cases) >= 2
    for case in cases:
        name, overrides = bench.parameters(case)
        assert len(overrides) == (len(bench.REAL_PARAMETERS) + len(bench.INTEGER_PARAMETERS)
                                  + len(bench.SELECT_PARAMETERS))
    name, overrides = bench.parameters(cases[0])
    assert "-Phebarr_logic_tb.I_DIV_25_A=1.85e-10" in overrides
    assert "-Phebarr_logic_tb.LIMIT=3" in overrides
    assert "-Phebarr_logic_tb.EA_SEL=0" in overrides
    assert "-Phebarr_logic_tb.SELECT_WALK=0" in overrides
    codes = sorted(case["EA_SEL"] for case in cases)
    assert codes == [0, 1, 2, 3]
    assert any(case["SELECT_WALK"] for case in cases)


@pytest.mark.parametrize("change", [
    {"I_DIV_70_A": None},
    {"LIMIT": None},
    {"LIMIT": 0x10000},
    {"LIMIT": 0},
    {"RUN_PERIODS": 2.5},
    {"OFFSET_V": True},
    {"OFFSET_V": "0.1"},
    {"name": "two words"},
    {"SLOPE": 1.0},
    {"EA_SEL": None},
    {"EA_SEL": 4},
    {"EA_SEL": -1},
    {"EA_SEL": 1.0},
    {"EA_SEL": True},
    {"SELECT_WALK": None},
    {"SELECT_WALK": 1},
    {"SELECT_WALK": "true"},
])
def test_bad_case_fails(change):
    bench = load_bench()
    case = tomllib.loads((ROOT / "tests" / "cases" / "logic_cases.toml").read_text())["case"][0]
    for key, value in change.items():
        if value is None:
            del case[key]
        else:
            case[key] = value
    with pytest.raises(bench.BenchError):
        bench.parameters(case)
