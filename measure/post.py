#!/usr/bin/env python3
# ==============================================================================
# post.py    Bench figures from ngspice waveform tables
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hebarr_measure as measure  # noqa: E402
import hebarr_model_fit as fit  # noqa: E402

TEMPERATURES = {"m20": -20.0, "25": 25.0, "70": 70.0}

# Ramp window of |v_d|, inside the linear range of the integrator
RAMP_START = 0.05
RAMP_STOP = 0.30

# Subthreshold slope factor of the replica diode
STARTUP_ETA = 1.3

# The bench's copy of C_F is ramped at 1250 V/s from 10 us to 90 us
CF_RAMP = 1250.0
CF_WINDOW = (30e-6, 80e-6)

# Sink charge is taken from just before a packet to just after it, past the
# switch edges
SINK_MARGIN = (1e-6, 2e-6)

# Time trimmed from each idle stretch around a packet edge, a quarter period,
# short enough to leave a stretch between packets that come every other period
PACKET_GUARD = 8e-6

# Nominal packet, 20 nA for one clock period, and the rate that the typical
# design value of I_DIV at 25 C, 300 pA, gives with it (491.52 Hz)
PACKET_CHARGE = 20e-9 / 32768
RATE_NOMINAL_HZ = 300e-12 / PACKET_CHARGE

# Energy settings of the setting bench besides the default
SETTINGS = (1, 2)


def table(folder, name):
    return measure.read_table(Path(folder, name))


def release_time(data, high, where=""):
    """First fall of clear through half of its high level."""
    times = measure.column(data, "time")
    release = measure.pulses(times, [high - value for value in measure.column(data, "clear")], high / 2)
    if not release:
        raise measure.MeasureError(f"clear is never released{where}")
    return release[0][0]


def after_release(data):
    """Time and v_d from the release of clear on; the power-up glitch before it is no ramp."""
    times = measure.column(data, "time")
    start = times.index(release_time(data, max(measure.column(data, "clear"))))
    return times[start:], measure.column(data, "vd")[start:]


def ramp(folder, name):
    return measure.ramp_slope(*after_release(table(folder, name)), RAMP_START, RAMP_STOP)


def slope_check(data, slope):
    """I_DIV over the ramp window, C_F from the reference capacitor, and the slope over 2 I_DIV / C_F."""
    times, values = after_release(data)
    begin = measure.crossing_time(times, values, RAMP_START)
    end = measure.crossing_time(times, values, RAMP_STOP)
    current = measure.mean_value(measure.column(data, "time"), measure.column(data, "idiv"), begin, end)
    volts = measure.column(data, "vcf")
    charge = measure.integral(measure.column(data, "time"), measure.column(data, "icf"))
    farad = measure.capacitance(volts, charge)
    return current, farad, measure.slope_ratio(slope, current, farad)


def arrhenius(folder):
    tables = {key: table(folder, f"ramp_{key}.txt") for key in TEMPERATURES}
    slopes = {key: measure.ramp_slope(*after_release(data), RAMP_START, RAMP_STOP) for key, data in tables.items()}
    temps = list(TEMPERATURES.values())
    rates = [slopes[key] for key in TEMPERATURES]
    figures = {f"slope_{key}_v_per_s": slope for key, slope in slopes.items()}
    errors = []
    for key, data in tables.items():
        current, farad, ratio = slope_check(data, slopes[key])
        figures[f"idiv_{key}_pa"] = 1e12 * current
        figures[f"cf_{key}_pf"] = 1e12 * farad
        figures[f"slope_ratio_{key}"] = ratio
        errors.append(100 * abs(ratio - 1))
    figures["slope_ratio_error_pct"] = max(errors)
    figures["energy_ev"] = measure.arrhenius_energy(temps, rates)
    figures["line_residual_pct"] = measure.line_residual_pct(temps, rates)
    figures["rate_25_hz"] = measure.packet_rate(1e-12 * figures["idiv_25_pa"], PACKET_CHARGE)
    figures["rate_error_pct"] = measure.change_pct(RATE_NOMINAL_HZ, figures["rate_25_hz"])
    return figures


def energy_setting(folder):
    temps = list(TEMPERATURES.values())
    figures = {}
    for setting in SETTINGS:
        rates = [ramp(folder, f"ramp_{setting}_{key}.txt") for key in TEMPERATURES]
        for key, rate in zip(TEMPERATURES, rates):
            figures[f"slope_{setting}_{key}_v_per_s"] = rate
        figures[f"energy_{setting}_ev"] = measure.arrhenius_energy(temps, rates)
        figures[f"line_residual_{setting}_pct"] = measure.line_residual_pct(temps, rates)
    return figures


def supply(folder):
    low = ramp(folder, "ramp_low.txt")
    high = ramp(folder, "ramp_high.txt")
    return {"slope_low_v_per_s": low, "slope_high_v_per_s": high, "slope_change_pct": measure.change_pct(low, high)}


def linearity(folder):
    times, values = after_release(table(folder, "ramp.txt"))
    return {"error_pct": measure.linearity_error_pct(times, values),
            "slope_v_per_s": measure.ramp_slope(times, values, RAMP_START, RAMP_STOP)}


def feedback_capacitance(times, current):
    inside = [value for time, value in zip(times, current) if CF_WINDOW[0] <= time <= CF_WINDOW[1]]
    if len(inside) < 3:
        raise measure.MeasureError("the reference capacitor's ramp is not in the table")
    return sum(inside) / len(inside) / CF_RAMP


def whole(folder):
    figures = {}
    slopes = {}
    steps = {}
    for key in TEMPERATURES:
        data = table(folder, f"whole_{key}.txt")
        times = measure.column(data, "time")
        supply_volts = max(measure.column(data, "vdd"))
        packets = measure.pulses(times, measure.column(data, "packet"), supply_volts / 2)
        begin = release_time(data, supply_volts, f" at {key}")
        slopes[key] = measure.idle_slope(times, measure.column(data, "vd"), packets, begin, PACKET_GUARD)
        after = [index for index, time in enumerate(times) if time >= begin]
        headroom = min(min(output[index], supply_volts - output[index])
                       for output in (measure.column(data, "outp"), measure.column(data, "outn")) for index in after)
        common, reference = measure.column(data, "sumcm"), measure.column(data, "vcmi")
        excursion = max(abs(common[index] - reference[index]) for index in after)
        figures[f"packets_{key}"] = len(packets)
        figures[f"slope_{key}_v_per_s"] = slopes[key]
        figures[f"headroom_{key}_mv"] = 1000 * headroom
        figures[f"cm_excursion_{key}_mv"] = 1000 * excursion

        # settled packet step against the sump sink's own charge
        capacitance = feedback_capacitance(times, measure.column(data, "cf_current"))
        sink = measure.column(data, "sink")
        measured = measure.packet_steps(times, measure.column(data, "vd"), packets, begin, PACKET_GUARD)
        if measured:
            step = sum(value for _, value in measured) / len(measured)
            sink_charge = sum(measure.integral(times, sink, packets[index][0] - SINK_MARGIN[0],
                                             packets[index][1] + SINK_MARGIN[1]) for index, _ in measured) / len(measured)
            expected = 2 * sink_charge / capacitance
            steps[key] = step
            figures[f"packet_step_{key}_v"] = step
            figures[f"packet_step_expected_{key}_v"] = expected
            figures[f"packet_step_error_{key}_pct"] = 100 * (step / expected - 1)
        figures[f"feedback_cap_{key}_pf"] = 1e12 * capacitance
    if not steps:
        raise measure.MeasureError("no packet has a settled idle stretch on both sides at any temperature")
    temps = list(TEMPERATURES.values())
    rates = [slopes[key] for key in TEMPERATURES]
    figures["packets"] = min(figures[f"packets_{key}"] for key in TEMPERATURES)
    figures["headroom_mv"] = min(figures[f"headroom_{key}_mv"] for key in TEMPERATURES)
    figures["cm_excursion_mv"] = max(figures[f"cm_excursion_{key}_mv"] for key in TEMPERATURES)
    figures["line_residual_pct"] = measure.line_residual_pct(temps, rates)
    figures["energy_ev"] = measure.arrhenius_energy(temps, rates)
    return figures


def startup(folder):
    """Settling from the supply ramp: I_DIV and the anti-log's source shift within 2%, and the
    summing-node common mode within 20 mV."""
    data = table(folder, "startup.txt")
    times = measure.column(data, "time")
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set, so the 2% band of the replica diode is unknown")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    # I_DIV is read from the replica diode's gate, whose voltage moves by eta V_T ln(1.02) for 2%
    tolerance = STARTUP_ETA * measure.BOLTZMANN_EV * (temp_c + measure.KELVIN) * math.log(1.02)
    # The replica node settles to the level of a reference core powered from the start.
    replica, reference = measure.column(data, "vrep"), measure.column(data, "vrep_ref")[-1]
    divider = measure.settle_time(times, replica, tolerance, target=reference)
    # The anti-log's source node vsh moves I_DIV by the same law as the replica's gate.
    shift = measure.settle_time(times, measure.column(data, "vsh"), tolerance,
                                target=measure.column(data, "vsh_ref")[-1])
    common = measure.settle_time(times, measure.column(data, "sumcm"), 0.020)
    final_error = math.expm1(abs(replica[-1] - reference) * math.log(1.02) / tolerance)
    return {"divider_settle_ms": 1000 * divider, "junction_settle_ms": 1000 * shift, "cm_settle_ms": 1000 * common,
            "settle_ms": 1000 * max(divider, shift, common), "final_error_pct": 100 * final_error}


def model_charge(folder):
    """Range of the sump sink's charge over the three temperatures of the model's packet run."""
    log = Path(folder, "run.log")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {log}: {error.strerror}") from None
    names = [f"q_snk_{key}_fc" for key in TEMPERATURES]
    smallest, largest = fit.sink_charge_range(fit.read_figures(text, names, "the packet run"))
    return {"q_snk_min_fc": smallest, "q_snk_max_fc": largest}


BENCHES = {"arrhenius": arrhenius, "energy_setting": energy_setting, "supply": supply, "linearity": linearity,
           "whole": whole, "startup": startup, "model_charge": model_charge}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except measure.MeasureError as error:
        print(f"post.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
