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

PARAMETERS = {
    "ENERGY_EV":   0.307,
    "I_DIV_25C_A": 200e-12,
    "C_F_F":       3e-12,
    "SLOPE_GAIN":  1.03,
    "Q_PACKET_C":  0.625e-12,
    "OFFSET_V":    -2e-3,
    "V_D_LOW_V":   -1.1,
    "V_D_HIGH_V":  1.1,
    "CLOCK_HZ":    32768.0,
}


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

def comparator_record(threshold, levels, period=30.5e-6, points=40, glitch=None):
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
                decision = 1.2 if level < threshold else 0.0
                if glitch == index:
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
# Model in Icarus
# ------------------------------------------------------------------------------

def figures_of(output):
    return fit.read_figures(output, ["slope_m20_v_per_s", "slope_25_v_per_s", "slope_70_v_per_s",
                                     "week_segments", "week_count"], "the model")


def test_model_slopes_and_week(tmp_path):
    figures = figures_of(bench.run_model(tmp_path, PARAMETERS))
    for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
        expected = 1.03 * 2 * current(temp) / 3e-12
        assert figures[f"slope_{key}_v_per_s"] == pytest.approx(expected, rel=1e-6)
    segments = fit.read_profile(PROFILE)
    assert figures["week_segments"] == len(segments)
    count = fit.profile_count(segments, 0.307, 200e-12, 0.625e-12)
    assert abs(figures["week_count"] - count) < 1e-5 * count


def test_model_week_follows_the_packet_charge(tmp_path):
    halved = dict(PARAMETERS, Q_PACKET_C=0.3125e-12)
    (tmp_path / "full").mkdir()
    (tmp_path / "half").mkdir()
    full = figures_of(bench.run_model(tmp_path / "full", PARAMETERS))["week_count"]
    half = figures_of(bench.run_model(tmp_path / "half", halved))["week_count"]
    assert half == pytest.approx(2 * full, rel=1e-6)


@pytest.mark.parametrize("name", ["ENERGY_EV", "C_F_F", "Q_PACKET_C", "OFFSET_V", "V_D_LOW_V", "CLOCK_HZ"])
def test_model_stops_on_a_missing_parameter(tmp_path, name):
    partial = {key: value for key, value in PARAMETERS.items() if key != name}
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, partial)


LOOP_BENCH = """
`timescale 1ns / 1ps
module loop_bench;
  logic clk = 0, rst_n = 0, below, packet, clear, packet_start;
  hebarr_model #(.ENERGY_EV(0.307), .I_DIV_25C_A(200e-12), .C_F_F(3e-12), .SLOPE_GAIN(1.03),
                 .Q_PACKET_C(0.625e-12), .OFFSET_V(@OFFSET@), .V_D_LOW_V(-1.1), .V_D_HIGH_V(1.1))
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
    # slope gain scales the packet's step as it scales the ramp. The offset moves the
    # window, not the count.
    for temperature in (25.0, 70.0):
        for offset in (0.0, 20e-3):
            figures = run_loop(tmp_path, temperature, offset)
            expected = current(temperature) / 0.625e-12
            per_period = 2 * 1.03 * current(temperature) / 3e-12 / 32768
            assert abs(figures["packets"] - expected) <= 2
            assert -offset - 2.5 * per_period < figures["low"] < -offset
            assert figures["high"] < -offset + 1.03 * 2 * 0.625e-12 / 3e-12 + per_period


CLEAR_BENCH = """
`timescale 1ns / 1ps
module clear_bench;
  logic clk = 0, packet = 0, clear = 1, below;
  hebarr_model #(.ENERGY_EV(0.307), .I_DIV_25C_A(200e-12), .C_F_F(3e-12), .SLOPE_GAIN(1.0),
                 .Q_PACKET_C(0.625e-12), .OFFSET_V(0.0), .V_D_LOW_V(-0.05), .V_D_HIGH_V(1.1))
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
