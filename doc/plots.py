#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet curves from bench runs
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import hebarr_measure as measure  # noqa: E402
import hebarr_model_fit as fit  # noqa: E402
import model  # noqa: E402
import post  # noqa: E402

CORNERS = ["slow_cold", "typical", "fast_hot"]
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 110, "font.size": 8, "axes.grid": True,
         "grid.alpha": 0.3}


def run_folder(base, bench, corner):
    """The one run folder of a bench at a corner under a signoff sim --out folder."""
    found = sorted(path for path in Path(base, "spec", bench).glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise measure.MeasureError(f"{base}: expected one {bench} run at {corner}, found {len(found)}")
    return found[0]


# ------------------------------------------------------------------------------
# Arrhenius line
# ------------------------------------------------------------------------------

def arrhenius_plot(runs, target):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        folder = run_folder(Path(runs, f"arrhenius_{corner}"), "arrhenius", corner)
        temps = list(post.TEMPERATURES.values())
        slopes = [post.ramp(folder, f"ramp_{key}.txt") for key in post.TEMPERATURES]
        energy = measure.arrhenius_energy(temps, slopes)
        x = [measure.inverse_kt(temp) for temp in temps]
        y = [math.log(slope) for slope in slopes]
        fit = measure.fit_slope(x, y)
        middle_x, middle_y = sum(x) / len(x), sum(y) / len(y)
        line = axes.plot(x, y, "o", label=f"{corner}, {energy:.3f} eV")[0]
        axes.plot(x, [middle_y + fit * (value - middle_x) for value in x], "-", color=line.get_color(), lw=0.8)
    axes.set_xlabel("1/kT (1/eV)")
    axes.set_ylabel("ln(ramp slope / (V/s))")
    axes.set_title("Integrator ramp slope at -20, 25 and 70 C, 1.2 V")
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Whole circuit at 25 C
# ------------------------------------------------------------------------------

def whole_plot(runs, target):
    folder = run_folder(Path(runs, "whole_typical"), "whole", "typical")
    data = measure.read_table(folder / "whole_25.txt")
    times = [1e3 * value for value in measure.column(data, "time")]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(times, measure.column(data, "vd"), lw=0.8)
    top.set_ylabel("v_d (V)")
    top.set_title("Whole circuit at typical and 25 C")
    bottom.plot(times, measure.column(data, "packet"), lw=0.8, label="packet")
    bottom.plot(times, measure.column(data, "clear"), lw=0.8, label="clear")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Week profile on the model
# ------------------------------------------------------------------------------

def model_parameters(folder):
    """The model's parameters from the command file that the model bench wrote."""
    values = {}
    for line in Path(folder, "model_parameters.cf").read_text().split():
        key, _, value = line.partition("=")
        values[key.rpartition(".")[2]] = float(value)
    return values


def week_parts(segments):
    """The profile's segments as the model runs them: ramps split into parts that stay linear in 1/T."""
    parts = []
    for seconds, first, last in segments:
        count = 1 if first == last else math.ceil(seconds / model.LONGEST_STRETCH)
        for index in range(count):
            parts.append((seconds / count, fit.inverse_midpoint(first, last, index / count),
                          fit.inverse_midpoint(first, last, (index + 1) / count)))
    return parts


def week_plot(runs, target):
    folder = run_folder(Path(runs, "model_typical"), "model", "typical")
    values = model_parameters(folder)
    segments = fit.read_profile(ROOT / "tests" / "cases" / "week_profile.txt")
    parts = week_parts(segments)
    energy, rate_25, _, _ = model.references(values, segments, segments)
    log = Path(folder, "vvp.log").read_text()
    names = [f"week_count_after_{index + 1}" for index in range(len(parts))]
    printed = fit.read_figures(log, names, "the model bench")
    hours, temps, model_counts, closed_counts = [0.0], [segments[0][1]], [0.0], [0.0]
    for index, (seconds, _, last_c) in enumerate(parts):
        hours.append(hours[-1] + seconds / 3600)
        temps.append(last_c)
        model_counts.append(printed[names[index]] / model.COMPRESSION)
        closed_counts.append(fit.profile_count(parts[:index + 1], energy, rate_25, 1.0))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    top.plot(hours, temps, lw=0.8)
    top.set_ylabel("T (C)")
    top.set_title("Week profile at typical, clocked model against the closed form")
    bottom.plot(hours, [1e-6 * count for count in closed_counts], "-", lw=0.8, label="closed form, fitted rate")
    bottom.plot(hours, [1e-6 * count for count in model_counts], "o", ms=3, label="model")
    bottom.set_ylabel("count (millions)")
    bottom.set_xlabel("time (h)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


PLOTS = {"arrhenius": arrhenius_plot, "whole": whole_plot, "week": week_plot}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder that holds the signoff sim --out folders")
    parser.add_argument("doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    plt.rcParams.update(STYLE)
    for name, plot in PLOTS.items():
        target = Path(arguments.doc, f"{name}.png")
        try:
            plot(arguments.runs, target)
        except measure.MeasureError as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
