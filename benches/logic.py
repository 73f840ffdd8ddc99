#!/usr/bin/env python3
# ==============================================================================
# logic.py    Self-checking logic bench and Icarus reset test
# ==============================================================================

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import logic_report as report  # noqa: E402

RTL = [ROOT / "rtl" / name for name in ("hebarr_sequencer.sv", "hebarr_counter.sv", "hebarr_select.sv",
                                       "hebarr_logic.sv")]
BENCH = ROOT / "tb" / "hebarr_logic_tb.sv"
RESET_BENCH = ROOT / "tb" / "hebarr_logic_reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"

# HEBARR_MODEL names a model outside the tree, to try one before it is committed
MODEL = Path(os.environ.get("HEBARR_MODEL", ROOT / "model" / "hebarr_model.sv"))

CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

MODEL_PARAMETERS = ["I_DIV_M20_A", "I_DIV_25_A", "I_DIV_70_A", "Q_SNK_M20_C", "Q_SNK_25_C", "Q_SNK_70_C",
                    "C_F_F", "OTA_GAIN", "OFFSET_V", "V_D_LOW_V", "V_D_HIGH_V", "CLOCK_HZ"]
REAL_PARAMETERS = MODEL_PARAMETERS + ["TEMPERATURE_C", "OVERLOAD_TEMPERATURE_C"]
INTEGER_PARAMETERS = ["LIMIT", "RUN_PERIODS", "OVERLOAD_PERIODS"]
SELECT_PARAMETERS = ["EA_SEL", "SELECT_WALK"]

RESET_SEED = 1

# The reserved code, written under reset after ea_sel starts unknown
RESET_SELECT = 3


class BenchError(RuntimeError):
    pass


def parameters(case):
    """iverilog overrides of the testbench's parameters for one case."""
    name = case.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise BenchError(f"a case in {CASES.name} has no usable name")
    unknown = set(case) - set(REAL_PARAMETERS) - set(INTEGER_PARAMETERS) - set(SELECT_PARAMETERS) - {"name"}
    if unknown:
        raise BenchError(f"case {name} sets unknown parameters: {', '.join(sorted(unknown))}")
    overrides = []
    for key in REAL_PARAMETERS:
        value = case.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"case {name} gives no number for {key}")
        overrides.append(f"-Phebarr_logic_tb.{key}={float(value)!r}")
    for key in INTEGER_PARAMETERS:
        value = case.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise BenchError(f"case {name} gives no positive integer for {key}")
        overrides.append(f"-Phebarr_logic_tb.{key}={value}")
    if case["LIMIT"] > 0xffff:
        raise BenchError(f"case {name}: the limit {case['LIMIT']} does not fit 16 bits")
    code = case.get("EA_SEL")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 3:
        raise BenchError(f"case {name} gives no energy select code from 0 to 3 for EA_SEL")
    overrides.append(f"-Phebarr_logic_tb.EA_SEL={code}")
    walk = case.get("SELECT_WALK")
    if not isinstance(walk, bool):
        raise BenchError(f"case {name} gives no true or false for SELECT_WALK")
    overrides.append(f"-Phebarr_logic_tb.SELECT_WALK={int(walk)}")
    return name, overrides


def run(command, log):
    """Runs one tool, keeps its output in the run folder and returns it."""
    result = subprocess.run(command, cwd=os.environ["SIGNOFF_DIR"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode:
        lines = [line for line in result.stdout.splitlines() if "sorry: ifnone" not in line]
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log.name}: "
                         + " | ".join(lines[-3:]))
    return result.stdout


def simulate(folder, top, sources, overrides, name):
    compiled = folder / f"{name}.vvp"
    libraries = ["-l", str(CELLS / "sg13g2_stdcell.v"), "-l", str(CELLS / "sg13g2_udp.v")]
    run(["iverilog", "-g2012", "-o", str(compiled), "-s", top, *overrides, *map(str, sources), *libraries],
        folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(compiled)], folder / f"{name}.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for path in RTL + [BENCH, RESET_BENCH, CASES, CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not MODEL.is_file():
        raise BenchError(f"the model {MODEL} is missing")

    # Self-checking bench, one run a case
    cases = tomllib.loads(CASES.read_text()).get("case", [])
    if not cases:
        raise BenchError(f"{CASES.name} holds no case")
    results = []
    for case in cases:
        name, overrides = parameters(case)
        text = simulate(folder, "hebarr_logic_tb", [BENCH, MODEL, *RTL], overrides, f"logic_{name}")
        result = report.read_logic(text)
        for check, (runs, failures) in result["by_check"].items():
            if failures:
                print(f"logic.py: case {name}, {check} failed {failures} of {runs} times", file=sys.stderr)
        print(f"packets_{name} = {result['packets']}")
        print(f"saturated_packets_{name} = {result['saturated_packets']}")
        results.append(result)

    # Reset test
    text = simulate(folder, "hebarr_logic_reset_tb", [RESET_BENCH, *RTL],
                    [f"-Phebarr_logic_reset_tb.SEED={RESET_SEED}", f"-Phebarr_logic_reset_tb.EA_SEL={RESET_SELECT}"],
                    "reset")
    reset = report.read_reset(text)

    print(f"checks = {report.total(results, 'checks')}")
    print(f"failures = {report.total(results, 'failures')}")
    print(f"reset_samples = {reset['samples']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, report.ReportError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
