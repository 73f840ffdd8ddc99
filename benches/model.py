#!/usr/bin/env python3
# ==============================================================================
# model.py    Model parameters from block runs, model against transistors
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_model_fit as fit  # noqa: E402
import hebarr_spice as spice  # noqa: E402
import post  # noqa: E402

CLOCK_HZ = 32768
PROFILE = ROOT / "tests" / "cases" / "week_profile.txt"
MODEL_SOURCES = [ROOT / "model" / "hebarr_model.sv", ROOT / "model" / "hebarr_model_bench.sv"]
BENCH_TOP = "hebarr_model_bench"

# Decks of the block runs, each built from its template
DECKS = {
    "arrhenius": "benches/arrhenius.sp",
    "packet":    "benches/packet.sp",
    "offset":    "benches/model_offset.sp",
}


BenchError = post.measure.MeasureError


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_runs(folder, header, netlist):
    decks = {f"model_{name}": spice.frame((ROOT / path).read_text(), header, netlist) for name, path in DECKS.items()}
    cpu, logs = spice.run_all(folder, decks)
    return ({name[len("model_"):]: seconds for name, seconds in cpu.items()},
            {name[len("model_"):]: text for name, text in logs.items()})


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(folder, logs):
    ramps = post.arrhenius(folder)
    keys = list(post.TEMPERATURES)
    energy, current_25 = fit.arrhenius_fit(list(post.TEMPERATURES.values()),
                                           [1e-12 * ramps[f"idiv_{key}_pa"] for key in keys])
    packet = fit.read_figures(logs["packet"], ["packet_fc"], "the packet run")

    offset_table = post.measure.read_table(folder / "offset.txt")
    offset, inconsistent = fit.comparator_offset(
        post.measure.column(offset_table, "time"), post.measure.column(offset_table, "clk"),
        post.measure.column(offset_table, "vd"), post.measure.column(offset_table, "below"),
        float(os.environ["SIGNOFF_VDD"]))

    # v_d clips where the 25 C ramp ends. The integrator is symmetric, so the
    # upper clip is taken as the mirror of the lower one.
    low = fit.rail_level(*post.after_release(post.table(folder, "ramp_25.txt")))
    values = {
        "ENERGY_EV":   energy,
        "I_DIV_25C_A": current_25,
        "C_F_F":       1e-12 * ramps["cf_25_pf"],
        "SLOPE_GAIN":  ramps["slope_ratio_25"],
        "Q_PACKET_C":  1e-15 * packet["packet_fc"],
        "OFFSET_V":    offset,
        "V_D_LOW_V":   low,
        "V_D_HIGH_V":  -low,
        "CLOCK_HZ":    float(CLOCK_HZ),
    }
    return values, ramps, inconsistent


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def run_model(folder, values):
    commands = folder / "model_parameters.cf"
    commands.write_text("".join(f"+parameter+{BENCH_TOP}.{name}={value:.12e}\n".replace("e+", "e") for name, value in values.items()))
    compiled = folder / "hebarr_model.vvp"
    steps = [["iverilog", "-g2012", "-o", str(compiled), "-s", BENCH_TOP, "-c", str(commands)] + [str(path) for path in MODEL_SOURCES],
             ["vvp", "-n", str(compiled), f"+profile={PROFILE}"]]
    output = ""
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{Path(step[0]).name}.log").write_text(output)
        if result.returncode or re.search(r"\b(error|fatal)\b", output, re.I):
            raise BenchError(f"{step[0]} failed (exit {result.returncode}): {output.strip()[-400:]}")
    return output


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        segments = fit.read_profile(PROFILE)
        cpu, logs = block_runs(folder, header, netlist)
        values, ramps, inconsistent = parameters(folder, logs)
        output = run_model(folder, values)
        keys = list(post.TEMPERATURES)
        printed = fit.read_figures(output, [f"slope_{key}_v_per_s" for key in keys]
                                   + ["week_segments", "week_count"], "the model")
        if printed["week_segments"] != len(segments):
            raise BenchError(f"the model read {printed['week_segments']:g} segments of the profile, not {len(segments)}")
        model_slopes = {key: printed[f"slope_{key}_v_per_s"] for key in keys}
        transistor_slopes = {key: ramps[f"slope_{key}_v_per_s"] for key in keys}
        slope_error, _ = fit.worst_error_pct(model_slopes, transistor_slopes)
        expected = fit.profile_count(segments, values["ENERGY_EV"], values["I_DIV_25C_A"], values["Q_PACKET_C"])
        week_error = 100 * abs(printed["week_count"] / expected - 1)
    except (BenchError, post.measure.MeasureError, KeyError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "slope_error_pct":     slope_error,
        "week_error_pct":      week_error,
        "energy_ev":           values["ENERGY_EV"],
        "idiv_25c_pa":         1e12 * values["I_DIV_25C_A"],
        "slope_gain":          values["SLOPE_GAIN"],
        "q_snk_fc":            1e15 * values["Q_PACKET_C"],
        "offset_mv":           1e3 * values["OFFSET_V"],
        "offset_stray_decisions": inconsistent,
        "cf_pf":               1e12 * values["C_F_F"],
        "v_d_low_v":           values["V_D_LOW_V"],
        "v_d_high_v":          values["V_D_HIGH_V"],
    }
    for key in keys:
        figures[f"idiv_{key}_pa"] = ramps[f"idiv_{key}_pa"]
        figures[f"slope_gain_{key}"] = ramps[f"slope_ratio_{key}"]
        figures[f"slope_{key}_v_per_s"] = transistor_slopes[key]
        figures[f"model_slope_{key}_v_per_s"] = model_slopes[key]
        figures[f"slope_error_{key}_pct"] = 100 * abs(model_slopes[key] / transistor_slopes[key] - 1)
    figures["week_count"] = printed["week_count"]
    figures["week_expected"] = expected
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
