# ==============================================================================
# test_model.py    Known-answer tests of the model and its bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import hebarr_model_fit as fit  # noqa: E402
import model as bench  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

K = fit.BOLTZMANN_EV
TEMPS = [-20.0, 25.0, 70.0]
PROFILE = ROOT / "tests" / "cases" / "week_profile.txt"

# Block figures off an Arrhenius line, so interpolation and a fit differ
PARAMETERS = {
    "I_DIV_M20_A":          20e-12,
    "I_DIV_25_A":           190e-12,
    "I_DIV_70_A":           900e-12,
    "I_DIV_SETTING1_M20_A": 110e-12,
    "I_DIV_SETTING1_25_A":  330e-12,
    "I_DIV_SETTING1_70_A":  760e-12,
    "I_DIV_SETTING2_M20_A": 9e-12,
    "I_DIV_SETTING2_25_A":  120e-12,
    "I_DIV_SETTING2_70_A":  1300e-12,
    "Q_SNK_M20_C": 0.58e-12,
    "Q_SNK_25_C":  0.596e-12,
    "Q_SNK_70_C":  0.61e-12,
    "C_F_F":       3e-12,
    "OTA_GAIN":    1000.0,
    "OFFSET_V":    -2e-3,
    "V_D_LOW_V":   -1.1,
    "V_D_HIGH_V":  1.1,
    "CLOCK_HZ":    32768.0,
}
GAIN_FACTOR = 1000.0 / 1001.0


def interpolated(temp_c, cold, room, hot):
    """ln of the value piecewise linear in 1/T through -20, 25 and 70 C, extrapolated at the ends."""
    inverse = [1 / (temp + 273.15) for temp in TEMPS]
    x = 1 / (temp_c + 273.15)
    far, value = (cold, inverse[0]) if x >= inverse[1] else (hot, inverse[2])
    return math.exp(math.log(room) + (x - inverse[1]) / (value - inverse[1]) * (math.log(far) - math.log(room)))


def parameter_rate(temp_c, parameters=PARAMETERS, setting=0):
    names = [bench.current_name(setting, key) for key in ("m20", "25", "70")]
    return (interpolated(temp_c, *(parameters[name] for name in names))
            / interpolated(temp_c, parameters["Q_SNK_M20_C"], parameters["Q_SNK_25_C"], parameters["Q_SNK_70_C"]))


def current(temp_c, energy_ev=0.307, current_25=200e-12):
    return current_25 * math.exp(-(energy_ev / K) * (1 / (temp_c + 273.15) - 1 / 298.15))


# ------------------------------------------------------------------------------
# Arrhenius fit
# ------------------------------------------------------------------------------

def test_fit_known_answer():
    energy, at_25 = fit.arrhenius_fit(TEMPS, [current(temp) for temp in TEMPS])
    assert energy == pytest.approx(0.307, rel=1e-9)
    assert at_25 == pytest.approx(200e-12, rel=1e-9)


def test_fit_sign_scale_and_order():
    energy, at_25 = fit.arrhenius_fit(TEMPS, [current(temp, -0.2, 400e-12) for temp in TEMPS])
    assert energy == pytest.approx(-0.2, rel=1e-9)
    assert at_25 == pytest.approx(400e-12, rel=1e-9)
    shuffled = [70.0, -20.0, 25.0]
    energy, at_25 = fit.arrhenius_fit(shuffled, [current(temp) for temp in shuffled])
    assert energy == pytest.approx(0.307, rel=1e-9)
    assert at_25 == pytest.approx(200e-12, rel=1e-9)


def test_fit_off_the_line_is_least_squares():
    # Raising the middle point by 6% moves the 25 C value of the fit by a third of that in ln
    currents = [current(-20.0), 1.06 * current(25.0), current(70.0)]
    energy, at_25 = fit.arrhenius_fit(TEMPS, currents)
    x = [1 / (K * (temp + 273.15)) - 1 / (K * 298.15) for temp in TEMPS]
    mean_x = sum(x) / 3
    assert math.log(at_25 / 200e-12) == pytest.approx(math.log(1.06) * (1 / 3 - mean_x * (x[1] - mean_x)
                                                                       / sum((v - mean_x) ** 2 for v in x)), rel=1e-6)
    assert energy != pytest.approx(0.307, rel=1e-3)


def test_fit_refuses_bad_input():
    with pytest.raises(MeasureError):
        fit.arrhenius_fit([25.0], [1e-10])
    with pytest.raises(MeasureError):
        fit.arrhenius_fit(TEMPS, [1e-10, 0.0, 3e-10])
    with pytest.raises(MeasureError):
        fit.arrhenius_fit([25.0, 25.0, 70.0], [1e-10, 2e-10, 3e-10])
    with pytest.raises(MeasureError):
        fit.arrhenius_fit(TEMPS, [1e-10, 2e-10])


def test_worst_error_both_orders():
    reference = {"m20": 10.0, "25": 100.0, "70": 500.0}
    early = {"m20": 10.4, "25": 101.0, "70": 495.0}
    late = {"m20": 10.1, "25": 99.0, "70": 520.0}
    assert fit.worst_error_pct(early, reference) == pytest.approx((4.0, "m20"))
    assert fit.worst_error_pct(late, reference) == pytest.approx((4.0, "70"))
    low = {"m20": 9.0, "25": 100.0, "70": 500.0}
    assert fit.worst_error_pct(low, reference)[0] == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        fit.worst_error_pct({"m20": 1.0, "25": 1.0}, reference)
    with pytest.raises(MeasureError):
        fit.worst_error_pct(reference, {"m20": 0.0, "25": 1.0, "70": 1.0})


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

def comparator_record(threshold, levels, period=30.5e-6, points=40, glitch=None, inverted=False):
    """Clock, input and below of a comparator whose input steps a quarter period after each rising edge.

    below changes a microsecond after each rising edge to the decision on the input there. A read
    of the input at the falling edge would see the next level.
    """
    times, clock, inputs, below = [], [], [], []
    decision = 0.0
    for index, level in enumerate(levels):
        for point in range(points):
            time = (index + point / points) * period
            high = point < points // 2
            if point == 1:
                decision = 1.2 if (level < threshold) != inverted else 0.0
                if glitch == index or (isinstance(glitch, set) and index in glitch):
                    decision = 1.2 - decision
            following = levels[index + 1] if index + 1 < len(levels) else level
            times.append(time)
            clock.append(1.2 if high else 0.0)
            inputs.append(level if point < points // 4 else following)
            below.append(decision)
    return times, clock, inputs, below


def ramp_levels(span=4e-3, steps=32):
    up = [-span + 2 * span * index / steps for index in range(steps + 1)]
    return up + up[-2::-1]


def test_offset_known_answer_and_sign():
    for threshold in (1.3e-3, -1.3e-3):
        offset, inconsistent = fit.comparator_offset(*comparator_record(threshold, ramp_levels()), 1.2)
        assert offset == pytest.approx(-threshold, abs=0.13e-3)
        assert inconsistent == 0


def test_offset_reads_the_input_at_the_rising_edge():
    # Steps of 1 mV so that the level seen at the falling edge is a whole step away
    levels = [-5e-3 + 1e-3 * index for index in range(11)]
    offset, _ = fit.comparator_offset(*comparator_record(0.4e-3, levels), 1.2)
    assert offset == pytest.approx(-0.5e-3, abs=1e-9)


def test_offset_counts_a_stray_decision():
    offset, inconsistent = fit.comparator_offset(*comparator_record(0.0, ramp_levels(), glitch=20), 1.2)
    assert inconsistent == 1
    assert abs(offset) < 0.4e-3


def test_offset_refuses_an_inverted_comparator():
    with pytest.raises(MeasureError, match="disagree"):
        fit.comparator_offset(*comparator_record(0.0, ramp_levels(), inverted=True), 1.2)
    with pytest.raises(MeasureError, match="disagree"):
        fit.comparator_offset(*comparator_record(1.4e-3, ramp_levels(), inverted=True), 1.2)


def test_offset_stray_decisions_up_to_a_quarter():
    # 65 decisions: 16 stray ones pass, 17 do not
    levels = ramp_levels()
    spread = list(range(0, 64, 4))
    offset, inconsistent = fit.comparator_offset(*comparator_record(0.0, levels, glitch=set(spread)), 1.2)
    assert inconsistent <= 16
    with pytest.raises(MeasureError):
        fit.comparator_offset(*comparator_record(0.0, levels, glitch=set(range(0, 65, 2))), 1.2)


def test_offset_outside_the_ramp_fails():
    with pytest.raises(MeasureError):
        fit.comparator_offset(*comparator_record(10e-3, ramp_levels()), 1.2)
    with pytest.raises(MeasureError):
        fit.comparator_offset(*comparator_record(-10e-3, ramp_levels()), 1.2)
    with pytest.raises(MeasureError):
        fit.comparator_offset(*comparator_record(0.0, [-1e-3, 1e-3]), 1.2)


# ------------------------------------------------------------------------------
# Clipping level
# ------------------------------------------------------------------------------

def clipped_ramp(rail, slope, duration=30e-3, count=3001):
    times = [duration * index / (count - 1) for index in range(count)]
    return times, [max(rail, -slope * time) if rail < 0 else min(rail, slope * time) for time in times]


def test_rail_known_answer_both_signs():
    assert fit.rail_level(*clipped_ramp(-1.1, 120.0)) == pytest.approx(-1.1, rel=1e-9)
    assert fit.rail_level(*clipped_ramp(0.9, 120.0)) == pytest.approx(0.9, rel=1e-9)


def test_rail_not_reached_fails():
    with pytest.raises(MeasureError):
        fit.rail_level(*clipped_ramp(-5.0, 120.0))
    with pytest.raises(MeasureError):
        fit.rail_level([0.0, 1.0], [0.0, -1.0])


# ------------------------------------------------------------------------------
# Temperature profile and its closed form
# ------------------------------------------------------------------------------

def test_profile_file_reads():
    segments = fit.read_profile(PROFILE)
    assert sum(seconds for seconds, _, _ in segments) == pytest.approx(7 * 24 * 3600)
    temps = [temp for _, first, last in segments for temp in (first, last)]
    assert min(temps) == -20.0 and max(temps) == 40.0


@pytest.mark.parametrize("text", ["1.0 25.0\n", "1.0 25.0 abc\n", "-1.0 25.0 25.0\n", "1.0 nan 25.0\n",
                                  "1.0 -300 25.0\n", "# nothing\n"])
def test_garbled_profile_fails(tmp_path, text):
    path = tmp_path / "profile.txt"
    path.write_text("2.0 4.0 4.0\n" + text if "nothing" not in text else text)
    with pytest.raises(MeasureError):
        fit.read_profile(path)


def test_missing_profile_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_profile(tmp_path / "none.txt")


def test_constant_segment_known_answer():
    # one hour at 25 C, 200 pA into 0.6 pC packets
    assert fit.profile_count([(3600.0, 25.0, 25.0)], 0.307, 200e-12, 0.6e-12) == pytest.approx(1.2e6, rel=1e-12)
    assert fit.profile_count([(3600.0, 25.0, 25.0)], 0.307, 200e-12, 0.3e-12) == pytest.approx(2.4e6, rel=1e-12)
    hot = fit.profile_count([(3600.0, 70.0, 70.0)], 0.307, 200e-12, 0.6e-12)
    assert hot == pytest.approx(1.2e6 * current(70.0) / 200e-12, rel=1e-12)


def test_inverse_temperature_segment_against_sum_both_directions():
    seconds = 4 * 3600.0
    for first, last in ((-20.0, 40.0), (40.0, -20.0)):
        steps = 20000
        inverse = [1 / (first + 273.15) + (1 / (last + 273.15) - 1 / (first + 273.15)) * (index + 0.5) / steps
                   for index in range(steps)]
        total = sum(current(1 / value - 273.15) for value in inverse) * seconds / steps
        assert fit.segment_charge(seconds, first, last, 0.307, 200e-12) == pytest.approx(total, rel=1e-7)


def test_packet_charge_must_be_positive():
    with pytest.raises(MeasureError):
        fit.profile_count([(3600.0, 25.0, 25.0)], 0.307, 200e-12, 0.0)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_read():
    text = "noise\npacket_fc = 6.25e+02\n  step_v = -0.41\nother = 3\n"
    assert fit.read_figures(text, ["packet_fc", "step_v"], "run") == {"packet_fc": 625.0, "step_v": -0.41}


@pytest.mark.parametrize("text", ["step_v = 1\n", "packet_fc = abc\n", "packet_fc = nan\n",
                                  "packet_fc = 1\npacket_fc = 2\n", ""])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        fit.read_figures(text, ["packet_fc"], "run")




# ------------------------------------------------------------------------------
# Clocked ramps
# ------------------------------------------------------------------------------

PERIOD = 1 / 32768
EDGE = 7.62939453125e-6


def kicked_ramp(slope, duration=1.2e-3, kick=3e-3, start=0.0):
    """A ramp with a kick of kick volts for a microsecond after each clock edge, sampled every 2 ns there."""
    times = {index * 1e-6 for index in range(int(duration / 1e-6) + 1)}
    edge = EDGE
    while edge < duration:
        times |= {edge - 1e-9} | {edge + index * 2e-9 for index in range(501)}
        edge += PERIOD / 2
    times = sorted(time for time in times if 0 <= time <= duration)
    values = [start + slope * time + (kick if 0 <= (time - EDGE) % (PERIOD / 2) < 1e-6 else 0.0) for time in times]
    return times, values


def test_clocked_slope_known_answer_both_signs():
    for slope in (-4.4, 1700.0 / 8, -125.0):
        times, values = kicked_ramp(slope)
        assert fit.clocked_slope(times, values, 0.3e-3, 1.1e-3, EDGE, PERIOD) == pytest.approx(slope, rel=1e-9)


def test_clocked_slope_leaves_out_the_kickback():
    times, values = kicked_ramp(-4.4)
    begin = EDGE + 20 * PERIOD
    end = begin + 2.3 * PERIOD
    inside = [(time, value) for time, value in zip(times, values) if begin <= time <= end]
    raw = fit.fit_slope([time for time, _ in inside], [value for _, value in inside])
    assert abs(raw / -4.4 - 1) > 0.1
    assert fit.clocked_slope(times, values, begin, end, EDGE, PERIOD) == pytest.approx(-4.4, rel=1e-9)


def test_clocked_slope_refuses_clipping_and_short_or_outside_stretches():
    times, values = kicked_ramp(-1000.0)
    with pytest.raises(MeasureError, match="linear range"):
        fit.clocked_slope(times, values, 0.3e-3, 1.1e-3, EDGE, PERIOD)
    times, values = kicked_ramp(-4.4)
    with pytest.raises(MeasureError):
        fit.clocked_slope(times, values, 0.3e-3, 0.33e-3, EDGE, PERIOD)
    with pytest.raises(MeasureError):
        fit.clocked_slope(times, values, 0.3e-3, 1.3e-3, EDGE, PERIOD)
    with pytest.raises(MeasureError):
        fit.clocked_slope([], [], 0.3e-3, 1.1e-3, EDGE, PERIOD)


def test_ramp_window_known_answer():
    begin, end = fit.ramp_window(30e-6, 1.5e-3, PERIOD, 1 / 3)
    assert (begin, end) == pytest.approx((1.03e-3, 1.53e-3), rel=1e-12)
    begin, end = fit.ramp_window(30e-6, 0.1e-3, PERIOD, 1 / 3)
    assert end - begin == pytest.approx(2 * PERIOD, rel=1e-12)
    with pytest.raises(MeasureError):
        fit.ramp_window(30e-6, 50e-6, PERIOD, 1 / 3)
    with pytest.raises(MeasureError):
        fit.ramp_window(30e-6, 1e-3, PERIOD, 0.0)


def test_ramp_times_follow_the_expected_slope():
    times = bench.ramp_times(PARAMETERS)
    assert times["m20"] == pytest.approx(1.5e-3)
    assert times["25"] == pytest.approx(1.4e-3)
    assert times["70"] == pytest.approx(0.35 / (2 * 900e-12 / 3e-12), rel=1e-12)


# ------------------------------------------------------------------------------
# Profile stretches and counts
# ------------------------------------------------------------------------------

def test_stretches_hold_and_split_ramps():
    segments = [(7200.0, 4.0, 4.0), (5400.0, 4.0, 40.0), (3600.0, 40.0, -20.0)]
    stretches = fit.profile_stretches(segments, 0.5 / 3600, 1800.0)
    assert len(stretches) == 1 + 3 + 2
    assert stretches[0] == pytest.approx((1.0, 4.0))
    assert sum(seconds for seconds, _ in stretches) == pytest.approx(0.5 * 16200 / 3600)
    middle = 1 / (0.5 * (1 / 277.15 + 1 / 313.15)) - 273.15
    assert stretches[2][1] == pytest.approx(middle, rel=1e-12)
    assert stretches[1][1] < stretches[2][1] < stretches[3][1]
    assert stretches[4][1] > stretches[5][1]
    assert stretches[4][1] == pytest.approx(1 / (1 / 313.15 + 0.25 * (1 / 253.15 - 1 / 313.15)) - 273.15)


def test_stretches_refuse_bad_settings():
    with pytest.raises(MeasureError):
        fit.profile_stretches([(3600.0, 4.0, 4.0)], 0.0, 1800.0)
    with pytest.raises(MeasureError):
        fit.profile_stretches([(3600.0, 4.0, 4.0)], 2.0, 1800.0)
    with pytest.raises(MeasureError):
        fit.profile_stretches([], 0.5 / 3600, 1800.0)


def test_count_error_known_answer_and_sign():
    assert fit.count_error_pct(1030, 1e-3, 1.0e6) == pytest.approx(3.0)
    assert fit.count_error_pct(485, 0.5e-3, 1.0e6) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        fit.count_error_pct(1000, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        fit.count_error_pct(-1, 1e-3, 1.0e6)
    assert fit.quantisation_pct(38, 3800) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        fit.quantisation_pct(38, 0)


def test_sink_charge_range_both_orders():
    assert fit.sink_charge_range({"q_snk_m20_fc": 584.0, "q_snk_25_fc": 596.0, "q_snk_70_fc": 608.0}) == (584.0, 608.0)
    assert fit.sink_charge_range({"q_snk_m20_fc": 608.0, "q_snk_25_fc": 596.0, "q_snk_70_fc": 584.0}) == (584.0, 608.0)
    with pytest.raises(KeyError):
        fit.sink_charge_range({"q_snk_m20_fc": 608.0, "q_snk_25_fc": 596.0})


def test_references_fit_the_rate_and_calibrate_at_25c():
    on_line = dict(PARAMETERS, I_DIV_M20_A=current(-20.0), I_DIV_25_A=current(25.0), I_DIV_70_A=current(70.0),
                   Q_SNK_M20_C=0.6e-12, Q_SNK_25_C=0.6e-12, Q_SNK_70_C=0.6e-12)
    segments = fit.read_profile(PROFILE)
    energy, rate_25, week, cold_chain = bench.references(on_line, segments, segments)
    assert energy == pytest.approx(0.307, rel=1e-9)
    assert rate_25 == pytest.approx(200e-12 / 0.6e-12, rel=1e-9)
    assert week == pytest.approx(fit.profile_count(segments, 0.307, 200e-12, 0.6e-12), rel=1e-9)
    assert cold_chain == pytest.approx(week, rel=1e-9)
    # a sink charge that doubles from -20 C to 70 C lowers the fitted energy, not the calibrated one
    rising = dict(on_line, Q_SNK_M20_C=0.4e-12, Q_SNK_70_C=0.8e-12)
    energy, _, week, cold_chain = bench.references(rising, segments, segments)
    assert energy < 0.307 - 0.05
    assert cold_chain == pytest.approx(fit.profile_count(segments, 0.307, 200e-12, 0.6e-12), rel=1e-9)


def test_cold_chain_profile_reads():
    segments = fit.read_profile(ROOT / "tests" / "cases" / "cold_chain_profile.txt")
    assert sum(seconds for seconds, _, _ in segments) == pytest.approx(7 * 24 * 3600)
    held = [first for _, first, last in segments if first == last]
    assert min(held) == 2.0 and sorted(held)[-2] == 14.0 and max(held) == 25.0


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def run(folder, parameters=PARAMETERS, week=((2.0, 25.0),), cold_chain=((1.0, 47.5), (1.0, 90.0), (4.0, -10.0)),
        setting_week=None):
    output = bench.run_model(folder, parameters, list(week), list(cold_chain),
                             None if setting_week is None else list(setting_week))
    return fit.read_figures(output, bench.MODEL_FIGURES, "the model")


def test_model_slopes_and_counts(tmp_path):
    figures = run(tmp_path)
    for key, temp, name in (("m20", -20.0, "I_DIV_M20_A"), ("25", 25.0, "I_DIV_25_A"), ("70", 70.0, "I_DIV_70_A")):
        expected = 2 * PARAMETERS[name] / 3e-12 * GAIN_FACTOR
        assert figures[f"slope_{key}_v_per_s"] == pytest.approx(expected, rel=1e-6)
    assert figures["week_stretches"] == 1 and figures["cold_chain_stretches"] == 3
    assert abs(figures["week_count_raw"] - 2.0 * parameter_rate(25.0)) <= 2
    # interpolated at 47.5 C, extrapolated at 90 C and -10 C, with the charge carried between stretches
    expected = parameter_rate(47.5) + parameter_rate(90.0) + 4.0 * parameter_rate(-10.0)
    assert abs(figures["cold_chain_count_raw"] - expected) <= 2
    assert figures["ramp_clip_events"] == figures["week_clip_events"] == figures["cold_chain_clip_events"] == 0


def test_model_weeks_follow_each_setting(tmp_path):
    figures = run(tmp_path, week=((1.0, 25.0), (1.0, 47.5)), cold_chain=((0.01, 25.0),),
                  setting_week=((0.5, 25.0), (0.5, 47.5), (0.5, 47.5)))
    expected = parameter_rate(25.0) + parameter_rate(47.5)
    assert figures["week_stretches"] == 2
    assert abs(figures["week_count_raw"] - expected) <= 2
    for setting in (1, 2):
        name = f"week_setting{setting}"
        expected = 0.5 * (parameter_rate(25.0, setting=setting) + 2 * parameter_rate(47.5, setting=setting))
        assert figures[f"{name}_stretches"] == 3
        assert abs(figures[f"{name}_count_raw"] - expected) <= 2, name
        assert figures[f"{name}_clip_events"] == 0
    # the settings' counts differ by more than the tolerance, so a swap would show
    assert figures["week_setting1_count_raw"] > 1.2 * figures["week_setting2_count_raw"] + 100


def test_model_count_follows_the_sink_charge(tmp_path):
    halved = dict(PARAMETERS, Q_SNK_M20_C=0.29e-12, Q_SNK_25_C=0.298e-12, Q_SNK_70_C=0.305e-12)
    (tmp_path / "full").mkdir()
    (tmp_path / "half").mkdir()
    full = run(tmp_path / "full")
    half = run(tmp_path / "half", halved)
    assert abs(half["week_count_raw"] - 2 * full["week_count_raw"]) <= 3
    assert half["slope_25_v_per_s"] == pytest.approx(full["slope_25_v_per_s"], rel=1e-12)


def test_model_slope_follows_the_gain(tmp_path):
    low = run(tmp_path, dict(PARAMETERS, OTA_GAIN=9.0), week=((0.01, 25.0),), cold_chain=((0.01, 25.0),))
    assert low["slope_25_v_per_s"] == pytest.approx(2 * 190e-12 / 3e-12 * 0.9, rel=1e-6)


def test_model_reports_clipping(tmp_path):
    figures = run(tmp_path, dict(PARAMETERS, V_D_LOW_V=-0.1, V_D_HIGH_V=0.1), week=((0.2, 70.0),),
                  cold_chain=((0.01, 25.0),))
    assert figures["week_clip_events"] > 0


@pytest.mark.parametrize("name", ["I_DIV_70_A", "Q_SNK_M20_C", "C_F_F", "OTA_GAIN", "OFFSET_V", "V_D_LOW_V",
                                  "CLOCK_HZ", "I_DIV_SETTING1_25_A", "I_DIV_SETTING2_M20_A"])
def test_model_stops_on_a_missing_parameter(tmp_path, name):
    partial = {key: value for key, value in PARAMETERS.items() if key != name}
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, partial, [(0.01, 25.0)], [(0.01, 25.0)])


def test_model_stops_on_a_garbled_stretch(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, PARAMETERS, [(0.0, 25.0)], [(0.01, 25.0)])
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, PARAMETERS, [(0.01, 25.0)], [])


LOOP_BENCH = """
`timescale 1ns / 1ps
module loop_bench;
  logic clk = 0, rst_n = 0, below, packet, clear, packet_start;
  hebarr_model #(.I_DIV_M20_A(20e-12), .I_DIV_25_A(190e-12), .I_DIV_70_A(900e-12), .Q_SNK_M20_C(0.58e-12),
                 .Q_SNK_25_C(0.596e-12), .Q_SNK_70_C(0.61e-12), .C_F_F(3e-12), .OTA_GAIN(30.0),
                 .OFFSET_V(@OFFSET@), .V_D_LOW_V(-1.1), .V_D_HIGH_V(1.1))
      model (.clk, .packet, .clear, .below);
  hebarr_sequencer sequencer (.clk, .rst_n, .below, .packet, .clear, .packet_start);
  always #(0.5e9 / 32768.0) clk = ~clk;
  real low = 0.0, high = 0.0;
  always @(negedge clk) if (!clear) begin
    if (model.v_d < low) low = model.v_d;
    if (model.v_d > high) high = model.v_d;
  end
  initial begin
    model.set_temperature(@TEMPERATURE@);
    #100000 rst_n = 1;
    repeat (32768) @(posedge clk);
    $display("packets = %0d", model.packet_periods);
    $display("low = %g", low);
    $display("high = %g", high);
    $finish;
  end
endmodule
"""


def run_loop(folder, temperature, offset):
    import subprocess
    source = folder / "loop_bench.sv"
    source.write_text(LOOP_BENCH.replace("@TEMPERATURE@", repr(temperature)).replace("@OFFSET@", repr(offset)))
    compiled = folder / "loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(source), str(ROOT / "model" / "hebarr_model.sv"),
                    str(ROOT / "rtl" / "hebarr_sequencer.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    return fit.read_figures(result.stdout, ["packets", "low", "high"], "the loop bench")


def test_model_loop_counts_the_ramp_charge(tmp_path):
    # Clocked one period at a time, the loop removes the charge of I_DIV, because the
    # gain factor scales the packet's step as it scales the ramp. The offset moves the
    # window, not the count. A gain of 30 makes the factor 0.968.
    factor = 30.0 / 31.0
    for temperature, name, charge in ((25.0, "I_DIV_25_A", 0.596e-12), (70.0, "I_DIV_70_A", 0.61e-12)):
        for offset in (0.0, 20e-3):
            figures = run_loop(tmp_path, temperature, offset)
            expected = PARAMETERS[name] / charge
            per_period = 2 * factor * PARAMETERS[name] / 3e-12 / 32768
            assert abs(figures["packets"] - expected) <= 2
            assert -offset - 2.5 * per_period < figures["low"] < -offset
            assert figures["high"] < -offset + factor * 2 * charge / 3e-12 + per_period


SELECT_BENCH = """
`timescale 1ns / 1ps
module select_bench;
  logic clk = 0, packet = 0, clear = 1, below;
  logic [2:0] sel_n = 3'b110;
  hebarr_model #(.I_DIV_M20_A(20e-12), .I_DIV_25_A(200e-12), .I_DIV_70_A(900e-12),
                 .I_DIV_SETTING1_M20_A(100e-12), .I_DIV_SETTING1_25_A(300e-12), .I_DIV_SETTING1_70_A(700e-12),
                 .I_DIV_SETTING2_M20_A(5e-12), .I_DIV_SETTING2_25_A(150e-12), .I_DIV_SETTING2_70_A(2e-9),
                 .Q_SNK_M20_C(0.625e-12), .Q_SNK_25_C(0.625e-12), .Q_SNK_70_C(0.625e-12), .C_F_F(3e-12),
                 .OTA_GAIN(1e12), .OFFSET_V(0.0), .V_D_LOW_V(-1.1), .V_D_HIGH_V(1.1))
      model (.clk, .packet, .clear, .sel_n, .below);
  always #(0.5e9 / 32768.0) clk = ~clk;
  real start;
  task automatic hold(input logic [2:0] lines, input int index);
    sel_n = lines;
    @(posedge clk);
    #1 start = model.v_d;
    repeat (32) @(posedge clk);
    #1 $display("slope_%0d = %.9e", index, (start - model.v_d) * 32768.0 / 32);
  endtask
  initial begin
    model.temperature_c = 25.0;
    #1000 clear = 0;
@STEPS@
    $finish;
  end
endmodule
"""


def run_select(folder, lines):
    """Holds each value of sel_n for 33 clock periods in turn and prints the slope of v_d over the last 32."""
    import subprocess
    source = folder / "select_bench.sv"
    steps = "\n".join(f"    hold({value}, {index});" for index, value in enumerate(lines))
    source.write_text(SELECT_BENCH.replace("@STEPS@", steps))
    compiled = folder / "select.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(source), str(ROOT / "model" / "hebarr_model.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)


def test_model_slope_follows_the_select_lines(tmp_path):
    # default, 1, 2 and back to the default, on the 25 C currents of each setting
    result = run_select(tmp_path, ["3'b110", "3'b101", "3'b011", "3'b110"])
    assert result.returncode == 0, result.stdout + result.stderr
    figures = fit.read_figures(result.stdout, [f"slope_{index}" for index in range(4)], "the select bench")
    for index, current_25 in enumerate((200e-12, 300e-12, 150e-12, 200e-12)):
        assert figures[f"slope_{index}"] == pytest.approx(2 * current_25 / 3e-12, rel=1e-6)


@pytest.mark.parametrize("lines", ["3'b111", "3'b100", "3'b010", "3'bx10"])
def test_model_stops_on_lines_that_select_no_single_setting(tmp_path, lines):
    result = run_select(tmp_path, ["3'b110", lines])
    assert "selects no single setting" in result.stdout + result.stderr
    assert "slope_1" not in result.stdout


CLEAR_BENCH = """
`timescale 1ns / 1ps
module clear_bench;
  logic clk = 0, packet = 0, clear = 1, below;
  hebarr_model #(.I_DIV_M20_A(20e-12), .I_DIV_25_A(200e-12), .I_DIV_70_A(900e-12), .Q_SNK_M20_C(0.625e-12),
                 .Q_SNK_25_C(0.625e-12), .Q_SNK_70_C(0.625e-12), .C_F_F(3e-12), .OTA_GAIN(1e12),
                 .OFFSET_V(0.0), .V_D_LOW_V(-0.05), .V_D_HIGH_V(1.1))
      model (.clk, .packet, .clear, .below);
  always #(0.5e9 / 32768.0) clk = ~clk;
  initial begin
    model.temperature_c = 25.0;
    #100000 $display("held = %g", model.v_d);
    clear = 0;
    repeat (3) @(posedge clk);
    #1 $display("ramp = %g", model.v_d);
    repeat (40) @(posedge clk);
    #1 $display("clipped = %g", model.v_d);
    packet = 1;
    @(posedge clk);
    #1 $display("packet = %g", model.v_d);
    $finish;
  end
endmodule
"""


def test_model_holds_clears_clips_and_steps(tmp_path):
    import subprocess
    source = tmp_path / "clear_bench.sv"
    source.write_text(CLEAR_BENCH)
    compiled = tmp_path / "clear.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(source), str(ROOT / "model" / "hebarr_model.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    figures = fit.read_figures(result.stdout, ["held", "ramp", "clipped", "packet"], "the clear bench")
    slope = 2 * 200e-12 / 3e-12
    # clear is high from time zero, which raises no event
    assert figures["held"] == 0.0
    assert -figures["ramp"] > 2 * slope / 32768 and -figures["ramp"] < 3 * slope / 32768
    assert figures["clipped"] == pytest.approx(-0.05, abs=1e-12)
    assert figures["packet"] == pytest.approx(-0.05 + (2 * 0.625e-12 / 3e-12) - slope / 32768, rel=1e-3)


# ------------------------------------------------------------------------------
# Block figures and parameters
# ------------------------------------------------------------------------------

BLOCKS = {"idiv_m20_pa": 24.1, "idiv_25_pa": 188.3, "idiv_70_pa": 907.4, "q_snk_m20_fc": 584.0,
          "q_snk_25_fc": 595.7, "q_snk_70_fc": 608.4, "cf_m20_pf": 3.0, "cf_25_pf": 3.0043, "cf_70_pf": 3.01,
          "ota_gain": 1481.5, "offset_mv": -0.13, "offset_stray_decisions": 0}


SETTING_BLOCKS = {"idiv_setting1_m20_pa": 118.9, "idiv_setting1_25_pa": 347.2, "idiv_setting1_70_pa": 764.5,
                  "idiv_setting2_m20_pa": 10.7, "idiv_setting2_25_pa": 282.1, "idiv_setting2_70_pa": 3140.0}
BLOCKS.update(SETTING_BLOCKS)


def test_parameters_known_answer():
    values = bench.parameters(BLOCKS, 1.2)
    assert values["I_DIV_M20_A"] == pytest.approx(24.1e-12)
    assert values["I_DIV_70_A"] == pytest.approx(907.4e-12)
    assert values["I_DIV_SETTING1_M20_A"] == pytest.approx(118.9e-12)
    assert values["I_DIV_SETTING2_25_A"] == pytest.approx(282.1e-12)
    assert values["I_DIV_SETTING2_70_A"] == pytest.approx(3.14e-9)
    assert values["Q_SNK_25_C"] == pytest.approx(595.7e-15)
    assert values["C_F_F"] == pytest.approx(3.0043e-12)
    assert values["OTA_GAIN"] == pytest.approx(1481.5)
    assert values["OFFSET_V"] == pytest.approx(-0.13e-3)
    assert (values["V_D_LOW_V"], values["V_D_HIGH_V"]) == (-1.2, 1.2)


def test_setting_energies_known_answer():
    values = dict(PARAMETERS)
    for setting, energy, current_25 in ((0, 0.307, 300e-12), (1, 0.155, 347e-12), (2, 0.472, 282e-12)):
        for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
            values[bench.current_name(setting, key)] = current(temp, energy, current_25)
    assert [bench.setting_energy(values, setting) for setting in (0, 1, 2)] == pytest.approx([0.307, 0.155, 0.472],
                                                                                             rel=1e-9)
    flat = dict(values, Q_SNK_M20_C=0.6e-12, Q_SNK_25_C=0.6e-12, Q_SNK_70_C=0.6e-12)
    energy, rate_25 = bench.rate_law(flat, 2)
    assert energy == pytest.approx(0.472, rel=1e-9)
    assert rate_25 == pytest.approx(282e-12 / 0.6e-12, rel=1e-9)


def test_block_figures_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    settings = "".join(f"{name} = {value}\n" for name, value in SETTING_BLOCKS.items() if name != "idiv_setting2_70_pa")
    logs = {"model_core": "idiv_m20_pa = 24.1\nidiv_25_pa = 188.3\n" + settings,
            "model_packet": "".join(f"q_snk_{key}_fc = 590\ncf_{key}_pf = 3.0\n" for key in ("m20", "25", "70")),
            "model_ota": "ota_gain = 1481.5\n"}
    with pytest.raises(MeasureError, match="idiv_70_pa, idiv_setting2_70_pa"):
        bench.block_figures(tmp_path, logs)
    logs["model_core"] += "idiv_70_pa = 907.4\nidiv_setting2_70_pa = 3l40\n"
    with pytest.raises(MeasureError, match="idiv_setting2_70_pa"):
        bench.block_figures(tmp_path, logs)
    logs["model_core"] = logs["model_core"].replace("3l40", "3140")
    with pytest.raises(MeasureError, match="offset.txt"):
        bench.block_figures(tmp_path, logs)


# ------------------------------------------------------------------------------
# Compression of the profile runs
# ------------------------------------------------------------------------------

def test_compression_holds_its_least_share_where_counts_are_ample():
    # 38 stretches against 1e8 packets need far less than half a second an hour
    assert fit.compression_for(38, 1.0e8, 0.5 / 3600, 0.5) == pytest.approx(0.5 / 3600)


def test_compression_grows_where_counts_are_few():
    # 38 stretches at 0.5% need 7600 packets in compressed time
    assert fit.compression_for(38, 3.0e7, 0.5 / 3600, 0.5) == pytest.approx(7600 / 3.0e7)
    assert fit.compression_for(38, 2.0e7, 0.5 / 3600, 1.0) == pytest.approx(3800 / 2.0e7)


@pytest.mark.parametrize("arguments", [(0, 1e8, 1e-4, 0.5), (38, 0.0, 1e-4, 0.5), (38, 1e8, 0.0, 0.5),
                                       (38, 1e8, 1e-4, 0.0), (38, 1000.0, 1e-4, 0.5)])
def test_compression_refuses_what_it_cannot_meet(arguments):
    with pytest.raises(MeasureError):
        fit.compression_for(*arguments)
