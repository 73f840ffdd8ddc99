#!/usr/bin/env python3
# ==============================================================================
# model.py    Model parameters from block runs, model against references
# ==============================================================================

import math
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
PERIOD = 1 / CLOCK_HZ
FIRST_EDGE = 7.62939453125e-6
RELEASE = 30.517578125e-6

WEEK_PROFILE = ROOT / "tests" / "cases" / "week_profile.txt"
COLD_CHAIN_PROFILE = ROOT / "tests" / "cases" / "cold_chain_profile.txt"
MODEL_SOURCES = [ROOT / "model" / "hebarr_model.sv", ROOT / "model" / "hebarr_model_bench.sv"]
LOGIC_SOURCES = [ROOT / "rtl" / name for name in ("hebarr_sequencer.sv", "hebarr_counter.sv", "hebarr_select.sv",
                                                 "hebarr_logic.sv")]
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_LIBRARIES = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
BENCH_TOP = "hebarr_model_bench"

# Activation energy of the emulated reaction
TARGET_ENERGY_EV = 0.307

# ------------------------------------------------------------------------------
# Clocked ramps
# ------------------------------------------------------------------------------

# After the release of clear the ramp starts slow and settles with a time
# constant near 0.3 ms at slow_cold, where it starts 80% short at -20 C, 40%
# at 25 C and 10% at 70 C, so the colder ramps run longer. Each run ends where
# v_d would reach RAMP_STOP, and the slope is fitted over its last third.
RAMP_TIME = {"m20": 1.5e-3, "25": 1.4e-3, "70": 1.0e-3}
RAMP_STOP = 0.35
RAMP_FIT_SHARE = 1 / 3

# The deck runs a little past the fitted stretch, so that rounding of its stop
# time never cuts the stretch short.
RAMP_MARGIN = 2e-6

# ------------------------------------------------------------------------------
# Profiles in compressed time
# ------------------------------------------------------------------------------

# At least half a simulated second for each profile hour, and ramps split into
# parts of half an hour at most
COMPRESSION = 0.5 / 3600
LONGEST_STRETCH = 1800.0

# The bench fails where one packet a stretch could reach this share of a count.
# Where the closed form puts it above half of that, the run is lengthened, as
# at slow_cold with a sink that carries a quarter too much.
QUANTISATION_LIMIT_PCT = 1.0
QUANTISATION_AIM_PCT = 0.5

# Energy settings besides the default, each with its own block run of the core
# and its own clocked week. Their weeks carry no row, so they run at the least
# compression that keeps one packet a stretch within the aim, a quarter of the
# default's at the shortest, because two weeks at the default's took 52 s of
# Icarus time at slow_cold.
SETTINGS = (1, 2)
SETTING_COMPRESSION = COMPRESSION / 4

BenchError = post.measure.MeasureError


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_runs(folder, header, netlist):
    names = ["model_core", "model_packet", "model_ota"]
    decks = {name: spice.frame(spice.template(f"{name}.sp"), header, netlist) for name in names}
    cpu, logs = spice.run_all(folder, decks)
    more_cpu, more_logs = spice.run_all(folder, {"model_offset": spice.frame(spice.template("model_offset.sp"),
                                                                             header, netlist)})
    cpu.update(more_cpu)
    logs.update(more_logs)
    return cpu, logs


def block_figures(folder, logs):
    keys = list(post.TEMPERATURES)
    core = fit.read_figures(logs["model_core"], [f"idiv_{key}_pa" for key in keys]
                            + [f"idiv_setting{setting}_{key}_pa" for setting in SETTINGS for key in keys],
                            "the core run")
    packet = fit.read_figures(logs["model_packet"], [f"q_snk_{key}_fc" for key in keys]
                              + [f"cf_{key}_pf" for key in keys], "the packet run")
    ota = fit.read_figures(logs["model_ota"], ["ota_gain"], "the OTA run")
    offset_table = post.measure.read_table(Path(folder) / "offset.txt")
    offset, inconsistent = fit.comparator_offset(
        post.measure.column(offset_table, "time"), post.measure.column(offset_table, "clk"),
        post.measure.column(offset_table, "vd"), post.measure.column(offset_table, "below"),
        float(os.environ["SIGNOFF_VDD"]))
    return {**core, **packet, **ota, "offset_mv": 1e3 * offset, "offset_stray_decisions": inconsistent}


def parameters(blocks, supply):
    """Model parameters in SI units. v_d can never pass the supply, so the clip levels are set there."""
    return {
        "I_DIV_M20_A":          1e-12 * blocks["idiv_m20_pa"],
        "I_DIV_25_A":           1e-12 * blocks["idiv_25_pa"],
        "I_DIV_70_A":           1e-12 * blocks["idiv_70_pa"],
        "I_DIV_SETTING1_M20_A": 1e-12 * blocks["idiv_setting1_m20_pa"],
        "I_DIV_SETTING1_25_A":  1e-12 * blocks["idiv_setting1_25_pa"],
        "I_DIV_SETTING1_70_A":  1e-12 * blocks["idiv_setting1_70_pa"],
        "I_DIV_SETTING2_M20_A": 1e-12 * blocks["idiv_setting2_m20_pa"],
        "I_DIV_SETTING2_25_A":  1e-12 * blocks["idiv_setting2_25_pa"],
        "I_DIV_SETTING2_70_A":  1e-12 * blocks["idiv_setting2_70_pa"],
        "Q_SNK_M20_C": 1e-15 * blocks["q_snk_m20_fc"],
        "Q_SNK_25_C":  1e-15 * blocks["q_snk_25_fc"],
        "Q_SNK_70_C":  1e-15 * blocks["q_snk_70_fc"],
        "C_F_F":       1e-12 * blocks["cf_25_pf"],
        "OTA_GAIN":    blocks["ota_gain"],
        "OFFSET_V":    1e-3 * blocks["offset_mv"],
        "V_D_LOW_V":   -supply,
        "V_D_HIGH_V":  supply,
        "CLOCK_HZ":    float(CLOCK_HZ),
    }


# ------------------------------------------------------------------------------
# Transistor ramps
# ------------------------------------------------------------------------------

def ramp_times(values):
    """Run time after release at each temperature, from the slope that the block runs lead one to expect."""
    times = {}
    for key, name in (("m20", "I_DIV_M20_A"), ("25", "I_DIV_25_A"), ("70", "I_DIV_70_A")):
        expected = 2 * values[name] / values["C_F_F"]
        times[key] = min(RAMP_TIME[key], RAMP_STOP / expected)
    return times


def ramp_edits(key, run_time):
    temp = post.TEMPERATURES[key]

    def edit(line):
        if line.startswith(".param bench_temp"):
            return [f".param bench_temp = {temp:g}"]
        if line.startswith(".control"):
            return [line, f"set temp = {temp:g}"]
        if line.startswith("tran "):
            return [f"tran 10u {RELEASE + run_time + RAMP_MARGIN:.9e} 0"]
        if "ramp.txt" in line:
            return [line.replace("ramp.txt", f"ramp_{key}.txt")]
        return None
    return edit


def transistor_slopes(folder, header, netlist, times):
    template = spice.template("model_ramp.sp")
    decks = {f"model_ramp_{key}": spice.frame(template, header, netlist, ramp_edits(key, run_time))
             for key, run_time in times.items()}
    cpu, _ = spice.run_all(folder, decks)
    slopes = {}
    for key, run_time in times.items():
        data = post.table(folder, f"ramp_{key}.txt")
        begin, end = fit.ramp_window(RELEASE, run_time, PERIOD, RAMP_FIT_SHARE)
        slopes[key] = abs(fit.clocked_slope(post.measure.column(data, "time"), post.measure.column(data, "vd"),
                                            begin, end, FIRST_EDGE, PERIOD))
    return slopes, cpu


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def write_stretches(path, stretches):
    path.write_text("".join(f"{seconds:.12e} {celsius:.9f}\n" for seconds, celsius in stretches))


def run_model(folder, values, week, cold_chain, setting_week=None):
    """Compiles and runs the model bench with values and the stretch lists; returns its output.

    The other settings run setting_week, or week where it is not given.
    """
    folder = Path(folder)
    for path in CELL_LIBRARIES:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    write_stretches(folder / "week_stretches.txt", week)
    write_stretches(folder / "cold_chain_stretches.txt", cold_chain)
    write_stretches(folder / "setting_week_stretches.txt", week if setting_week is None else setting_week)
    commands = folder / "model_parameters.cf"
    # Icarus reads + as a separator in a command file, so exponents go without their sign
    commands.write_text("".join(f"+parameter+{BENCH_TOP}.{name}={value:.12e}\n".replace("e+", "e")
                                for name, value in values.items()))
    compiled = folder / "hebarr_model.vvp"
    libraries = [word for path in CELL_LIBRARIES for word in ("-l", str(path))]
    steps = [["iverilog", "-g2012", "-o", str(compiled), "-s", BENCH_TOP, "-c", str(commands)]
             + [str(path) for path in MODEL_SOURCES + LOGIC_SOURCES] + libraries,
             ["vvp", "-n", str(compiled), "+week=week_stretches.txt", "+cold_chain=cold_chain_stretches.txt",
              "+setting_week=setting_week_stretches.txt"]]
    output = ""
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{Path(step[0]).name}.log").write_text(output)
        lines = [line for line in output.splitlines() if "sorry: ifnone" not in line]
        if result.returncode or re.search(r"\b(error|fatal)\b", "\n".join(lines), re.I):
            raise BenchError(f"{step[0]} failed (exit {result.returncode}): {' | '.join(lines[-3:])}")
    return output


PROFILE_RUNS = ["week", "cold_chain"] + [f"week_setting{setting}" for setting in SETTINGS]
MODEL_FIGURES = (["slope_m20_v_per_s", "slope_25_v_per_s", "slope_70_v_per_s", "ramp_clip_events"]
                 + [f"{name}_{figure}" for name in PROFILE_RUNS
                    for figure in ("stretches", "count_raw", "clip_events")])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def current_name(setting, key):
    return f"I_DIV_{key.upper()}_A" if setting == 0 else f"I_DIV_SETTING{setting}_{key.upper()}_A"


def rate_law(values, setting=0):
    """(energy, rate at 25 C) of the Arrhenius fit to I_DIV over the sink charge at one setting."""
    temps = list(post.TEMPERATURES.values())
    rates = [values[current_name(setting, key)] / values[f"Q_SNK_{key.upper()}_C"] for key in post.TEMPERATURES]
    return fit.arrhenius_fit(temps, rates)


def setting_energy(values, setting):
    """Energy of the Arrhenius fit to I_DIV alone at one setting."""
    temps = list(post.TEMPERATURES.values())
    return fit.arrhenius_fit(temps, [values[current_name(setting, key)] for key in post.TEMPERATURES])[0]


def references(values, week_segments, cold_chain_segments):
    """Closed-form counts: the week with the corner's fitted rate law, the cold chain at 0.307 eV."""
    energy, rate_25 = rate_law(values)
    week = fit.profile_count(week_segments, energy, rate_25, 1.0)
    calibrated = values["I_DIV_25_A"] / values["Q_SNK_25_C"]
    cold_chain = fit.profile_count(cold_chain_segments, TARGET_ENERGY_EV, calibrated, 1.0)
    return energy, rate_25, week, cold_chain


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        header, netlist = spice.sign_off_files()
        week_segments = fit.read_profile(WEEK_PROFILE)
        cold_chain_segments = fit.read_profile(COLD_CHAIN_PROFILE)
        cpu, logs = block_runs(folder, header, netlist)
        blocks = block_figures(folder, logs)
        values = parameters(blocks, float(os.environ["SIGNOFF_VDD"]))

        energy, rate_25, week_expected, cold_chain_expected = references(values, week_segments, cold_chain_segments)
        parts = len(fit.profile_stretches(week_segments, COMPRESSION, LONGEST_STRETCH))
        cold_chain_parts = len(fit.profile_stretches(cold_chain_segments, COMPRESSION, LONGEST_STRETCH))
        compression = max(fit.compression_for(parts, week_expected, COMPRESSION, QUANTISATION_AIM_PCT),
                          fit.compression_for(cold_chain_parts, cold_chain_expected, COMPRESSION, QUANTISATION_AIM_PCT))
        week = fit.profile_stretches(week_segments, compression, LONGEST_STRETCH)
        cold_chain = fit.profile_stretches(cold_chain_segments, compression, LONGEST_STRETCH)
        setting_laws = {setting: rate_law(values, setting) for setting in SETTINGS}
        setting_expected = {setting: fit.profile_count(week_segments, *law, 1.0)
                            for setting, law in setting_laws.items()}
        setting_compression = max(fit.compression_for(parts, expected, SETTING_COMPRESSION, QUANTISATION_AIM_PCT)
                                  for expected in setting_expected.values())
        setting_week = fit.profile_stretches(week_segments, setting_compression, LONGEST_STRETCH)
        times = ramp_times(values)
        transistor, ramp_cpu = transistor_slopes(folder, header, netlist, times)
        cpu.update(ramp_cpu)

        printed = fit.read_figures(run_model(folder, values, week, cold_chain, setting_week), MODEL_FIGURES,
                                   "the model")
        for name in ["ramp"] + PROFILE_RUNS:
            if printed[f"{name}_clip_events"]:
                raise BenchError(f"the model's v_d reached a clip level in the {name} run")
        for name, stretches in [("week", week), ("cold_chain", cold_chain)] + [
                (f"week_setting{setting}", setting_week) for setting in SETTINGS]:
            if printed[f"{name}_stretches"] != len(stretches):
                raise BenchError(f"the model ran {printed[name + '_stretches']:g} stretches of the {name} "
                                 f"profile, not {len(stretches)}")

        keys = list(post.TEMPERATURES)
        model_slopes = {key: printed[f"slope_{key}_v_per_s"] for key in keys}
        slope_error, _ = fit.worst_error_pct(model_slopes, transistor)
        week_error = fit.count_error_pct(printed["week_count_raw"], compression, week_expected)
        age_error = fit.count_error_pct(printed["cold_chain_count_raw"], compression, cold_chain_expected)
        week_quantisation = fit.quantisation_pct(len(week), printed["week_count_raw"])
        cold_chain_quantisation = fit.quantisation_pct(len(cold_chain), printed["cold_chain_count_raw"])
        if max(week_quantisation, cold_chain_quantisation) > QUANTISATION_LIMIT_PCT:
            raise BenchError(f"one packet a stretch is {max(week_quantisation, cold_chain_quantisation):.2f}% "
                             f"of a count, above {QUANTISATION_LIMIT_PCT:g}%")

        setting_weeks = {"setting_week_compression": setting_compression}
        for setting in SETTINGS:
            name = f"week_setting{setting}"
            raw = printed[f"{name}_count_raw"]
            setting_weeks.update({
                f"{name}_rate_energy_ev":   setting_laws[setting][0],
                f"{name}_count":            raw / setting_compression,
                f"{name}_expected":         setting_expected[setting],
                f"{name}_error_signed_pct": fit.count_error_pct(raw, setting_compression, setting_expected[setting]),
                f"{name}_quantisation_pct": fit.quantisation_pct(len(setting_week), raw),
            })
        energies = {f"energy_setting{setting}_ev": setting_energy(values, setting) for setting in (0,) + SETTINGS}
    except (BenchError, KeyError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "slope_error_pct":          slope_error,
        "week_error_pct":           abs(week_error),
        "week_error_signed_pct":    week_error,
        "age_error_pct":            abs(age_error),
        "age_error_signed_pct":     age_error,
        "rate_energy_ev":           energy,
        "rate_25_per_s":            rate_25,
        "compression":              compression,
        "week_stretches":           len(week),
        "week_count_raw":           printed["week_count_raw"],
        "week_count":               printed["week_count_raw"] / compression,
        "week_expected":            week_expected,
        "week_quantisation_pct":    week_quantisation,
        "cold_chain_stretches":     len(cold_chain),
        "cold_chain_count_raw":     printed["cold_chain_count_raw"],
        "cold_chain_count":         printed["cold_chain_count_raw"] / compression,
        "cold_chain_expected":      cold_chain_expected,
        "cold_chain_quantisation_pct": cold_chain_quantisation,
        "cf_pf":                    blocks["cf_25_pf"],
        "ota_gain_db":              20 * math.log10(blocks["ota_gain"]),
        "offset_mv":                blocks["offset_mv"],
        "offset_stray_decisions":   blocks["offset_stray_decisions"],
        **energies,
        **setting_weeks,
    }
    for key in keys:
        figures[f"idiv_{key}_pa"] = blocks[f"idiv_{key}_pa"]
        figures[f"q_snk_{key}_fc"] = blocks[f"q_snk_{key}_fc"]
        figures[f"cf_{key}_pf"] = blocks[f"cf_{key}_pf"]
        figures[f"ramp_time_{key}_ms"] = 1e3 * times[key]
        figures[f"slope_{key}_v_per_s"] = transistor[key]
        figures[f"model_slope_{key}_v_per_s"] = model_slopes[key]
        figures[f"slope_error_{key}_pct"] = 100 * (model_slopes[key] / transistor[key] - 1)
        for setting in SETTINGS:
            figures[f"idiv_setting{setting}_{key}_pa"] = blocks[f"idiv_setting{setting}_{key}_pa"]
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
