# ==============================================================================
# test_measure.py    Known-answer tests of the bench measurements
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_measure as measure  # noqa: E402

K = measure.BOLTZMANN_EV
POST = ROOT / "measure" / "post.py"


def arrhenius_rate(temp_c, energy_ev, prefactor=1e6):
    return prefactor * math.exp(-energy_ev / (K * (temp_c + 273.15)))


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp_rows(slope, duration=0.1, count=2001, curve=0.0):
    rows = []
    for index in range(count):
        time = duration * index / (count - 1)
        rows.append((time, -slope * time * (1 + curve * slope * time)))
    return rows


# ------------------------------------------------------------------------------
# Arrhenius fit and residual
# ------------------------------------------------------------------------------

def test_energy_known_answer():
    temps = [-20.0, 25.0, 70.0]
    rates = [arrhenius_rate(temp, 0.307) for temp in temps]
    assert measure.arrhenius_energy(temps, rates) == pytest.approx(0.307, rel=1e-9)


def test_energy_sign_and_order():
    temps = [-20.0, 25.0, 70.0]
    falling = [arrhenius_rate(temp, -0.2) for temp in temps]
    assert measure.arrhenius_energy(temps, falling) == pytest.approx(-0.2, rel=1e-9)
    reordered = [70.0, -20.0, 25.0]
    rates = [arrhenius_rate(temp, 0.5) for temp in reordered]
    assert measure.arrhenius_energy(reordered, rates) == pytest.approx(0.5, rel=1e-9)


def test_energy_is_not_halved_or_doubled_by_scale():
    temps = [-20.0, 70.0]
    rates = [arrhenius_rate(temp, 0.307, prefactor=3e-3) for temp in temps]
    assert measure.arrhenius_energy(temps, rates) == pytest.approx(0.307, rel=1e-9)


def test_residual_zero_on_line_and_known_off_line():
    temps = [-20.0, 25.0, 70.0]
    rates = [arrhenius_rate(temp, 0.307) for temp in temps]
    assert measure.line_residual_pct(temps, rates) == pytest.approx(0.0, abs=1e-9)
    high = [rates[0], rates[1] * 1.08, rates[2]]
    low = [rates[0], rates[1] / 1.08, rates[2]]
    assert measure.line_residual_pct(temps, high) == pytest.approx(8.0, rel=1e-6)
    assert measure.line_residual_pct(temps, low) == pytest.approx(100 * (1 - 1 / 1.08), rel=1e-6)


def test_residual_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.line_residual_pct([70.0, 25.0, -20.0], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.line_residual_pct([-20.0, 25.0, 70.0], [1.0, 0.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.arrhenius_energy([25.0], [1.0])


def test_change_both_orders():
    assert measure.change_pct(1.0, 1.04) == pytest.approx(4.0)
    assert measure.change_pct(1.04, 1.0) == pytest.approx(100 * (1 - 1 / 1.04))
    with pytest.raises(measure.MeasureError):
        measure.change_pct(0.0, 1.0)


def test_packet_rate_known_answer():
    assert measure.packet_rate(300e-12, 20e-9 / 32768) == pytest.approx(491.52, rel=1e-12)
    assert measure.packet_rate(150e-12, 10e-9 / 32768) == pytest.approx(491.52, rel=1e-12)
    for current, charge in ((0.0, 6e-13), (-3e-10, 6e-13), (3e-10, 0.0), (float("nan"), 6e-13)):
        with pytest.raises(measure.MeasureError):
            measure.packet_rate(current, charge)


# ------------------------------------------------------------------------------
# Ramps
# ------------------------------------------------------------------------------

def test_ramp_slope_known_answer_and_sign():
    rows = ramp_rows(10.0)
    times = [row[0] for row in rows]
    falling = [row[1] for row in rows]
    rising = [-value for value in falling]
    assert measure.ramp_slope(times, falling, 0.05, 0.3) == pytest.approx(10.0, rel=1e-6)
    assert measure.ramp_slope(times, rising, 0.05, 0.3) == pytest.approx(10.0, rel=1e-6)


def test_ramp_that_stops_short_fails():
    rows = ramp_rows(1.0)
    with pytest.raises(measure.MeasureError):
        measure.ramp_slope([row[0] for row in rows], [row[1] for row in rows], 0.05, 0.3)


def test_linearity_straight_and_bent():
    rows = ramp_rows(10.0)
    times = [row[0] for row in rows]
    assert measure.linearity_error_pct(times, [row[1] for row in rows]) == pytest.approx(0.0, abs=0.05)
    bent = ramp_rows(10.0, curve=0.2)
    error = measure.linearity_error_pct([row[0] for row in bent], [row[1] for row in bent])
    assert 8 < error < 20


def test_linearity_picks_worst_step_in_either_place():
    times = [index * 1e-4 for index in range(8001)]
    early = [-(0.5 * time if time < 0.1 else 0.05 + (time - 0.1)) for time in times]
    late = [-(time if time < 0.5 else 0.5 + 0.5 * (time - 0.5)) for time in times]
    assert measure.linearity_error_pct(times, early) > 20
    assert measure.linearity_error_pct(times, late) > 20


def test_linearity_through_zero_from_an_offset():
    times = [index * 1e-4 for index in range(8001)]
    straight = [0.0057 - time for time in times]
    assert measure.linearity_error_pct(times, straight) == pytest.approx(0.0, abs=0.05)
    bent = [0.0057 - time - (0.2 * (time - 0.0057) ** 2 if time > 0.0057 else 0.0) for time in times]
    assert 5 < measure.linearity_error_pct(times, bent) < 30
    with pytest.raises(measure.MeasureError):
        measure.linearity_error_pct(times, [0.0057 - 0.5 * time for time in times])


# ------------------------------------------------------------------------------
# Packets and idle slopes
# ------------------------------------------------------------------------------

def test_pulses_and_idle_slope():
    period = 30.52e-6
    times, vd, packet = [], [], []
    value = 0.0
    step = period / 20
    for index in range(20 * 400):
        time = index * step
        high = 100 * period <= time < 101 * period or 300 * period <= time < 301 * period
        value += (-2.0 + (40.0 if high else 0.0)) * step
        times.append(time)
        vd.append(value)
        packet.append(1.2 if high else 0.0)
    found = measure.pulses(times, packet, 0.6)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(period, rel=0.06)
    assert measure.idle_slope(times, vd, found, 0.0, 40e-6) == pytest.approx(2.0, rel=1e-3)


def test_idle_slope_with_no_idle_time_fails():
    times = [index * 1e-6 for index in range(10)]
    with pytest.raises(measure.MeasureError):
        measure.idle_slope(times, [0.0] * 10, [(2e-6, 8e-6)], 0.0, 40e-6)


def packet_run(step_volts, slope=-2.0, period=30.52e-6, starts=(100, 300), count=400):
    """v_d falling at slope with packets of one period that add step_volts each."""
    times, vd, packet = [], [], []
    value = 0.0
    resolution = period / 20
    for index in range(20 * count):
        time = index * resolution
        high = any(start * period <= time < (start + 1) * period for start in starts)
        value += (slope + (step_volts / period if high else 0.0)) * resolution
        times.append(time)
        vd.append(value)
        packet.append(1.2 if high else 0.0)
    return times, vd, measure.pulses(times, packet, 0.6)


def test_packet_step_known_answer_and_sign():
    times, vd, packets = packet_run(0.45)
    steps = measure.packet_steps(times, vd, packets, 0.0, 8e-6)
    assert [index for index, _ in steps] == [0, 1]
    for _, step in steps:
        assert step == pytest.approx(0.45, rel=0.01)
    times, vd, packets = packet_run(-0.2, slope=3.0)
    for _, step in measure.packet_steps(times, vd, packets, 0.0, 8e-6):
        assert step == pytest.approx(-0.2, rel=0.01)


def test_packet_step_skips_packets_without_idle_on_both_sides():
    times, vd, packets = packet_run(0.45, starts=(100, 102, 300))
    steps = measure.packet_steps(times, vd, packets, 0.0, 8e-6)
    assert [index for index, _ in steps] == [2]
    times, vd, packets = packet_run(0.45, starts=(100, 399))
    assert measure.packet_steps(times, vd, packets[:1] + [(packets[1][0], None)], 0.0, 8e-6)[0][0] == 0


def test_charge_known_answer_and_window():
    times = [index * 1e-6 for index in range(101)]
    current = [20e-9 if 10e-6 <= time < 40.5e-6 else 0.0 for time in times]
    assert measure.integral(times, [20e-9] * 101, 10e-6, 40.5e-6) == pytest.approx(0.61e-12, rel=1e-9)
    assert measure.integral(times, current, 5e-6, 60e-6) == pytest.approx(0.61e-12, rel=0.05)
    with pytest.raises(measure.MeasureError):
        measure.integral(times, current, 50e-6, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.integral(times, current, 50e-6, 200e-6)


# ------------------------------------------------------------------------------
# Tables and the command
# ------------------------------------------------------------------------------

def test_garbled_and_missing_tables_fail(tmp_path):
    good = tmp_path / "good.txt"
    write_table(good, ["time", "vd"], ramp_rows(10.0, count=11))
    assert len(measure.read_table(good)["vd"]) == 11
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vd\n0 0\n1e-3 nan\n2e-3 -0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time vd\n0 0\n1e-3\n2e-3 -0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time vd\n0 0\n2e-3 -0.1\n1e-3 -0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(backwards)


def test_repeated_time_point_keeps_the_later_row(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("time vd\n0 0\n1e-3 -0.1\n1e-3 -0.2\n2e-3 -0.3\n")
    table = measure.read_table(repeated)
    assert table["time"] == [0.0, 1e-3, 2e-3]
    assert table["vd"] == [0.0, -0.2, -0.3]


def test_post_arrhenius_prints_energy(tmp_path):
    for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
        slope = arrhenius_rate(temp, 0.307, prefactor=2e6)
        path = tmp_path / f"ramp_{key}.txt"
        ratio_table(path, slope, slope * 1.5e-12, 3e-12)
        # a glitch while clear is still high must not count as ramp
        lines = path.read_text().splitlines()
        fields = lines[11].split()
        fields[1] = "0.4"
        lines[11] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(POST), "arrhenius", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["energy_ev"]) == pytest.approx(0.307, rel=1e-3)
    assert float(figures["line_residual_pct"]) < 0.1
    assert float(figures["slope_ratio_error_pct"]) < 0.5


def test_post_arrhenius_needs_the_current_columns(tmp_path):
    for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
        slope = arrhenius_rate(temp, 0.307, prefactor=2e6)
        rows = [(time, value, 0.0) for time, value in ramp_rows(slope, duration=0.5 / slope)]
        write_table(tmp_path / f"ramp_{key}.txt", ["time", "vd", "clear"], rows)
    result = subprocess.run([sys.executable, str(POST), "arrhenius", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "energy_ev" not in result.stdout


def whole_tables(folder, columns=None):
    names = ["time", "vd", "packet", "clear", "outp", "outn", "sumcm", "vcmi", "vdd", "cf_current", "sink"]
    for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
        slope = arrhenius_rate(temp, 0.307, prefactor=2e6)
        times, vd, packets = packet_run(0.45, slope=-slope)
        def inside(time):
            return any(start <= time < end for start, end in packets)

        rows = []
        for time, value in zip(times, vd):
            clear = 1.2 if time < 50e-6 else 0.0
            rows.append((time, value, 1.2 if inside(time) else 0.0, clear, 0.6 + value / 2, 0.6 - value / 2,
                         0.6, 0.6, 1.2, 3e-12 * 1250 if 10e-6 <= time <= 90e-6 else 0.0, 22e-9 if inside(time) else 0.0))
        keep = columns or names
        write_table(folder / f"whole_{key}.txt", keep, [[row[names.index(name)] for name in keep] for row in rows])


def test_post_whole_prints_step_against_sink_charge(tmp_path):
    whole_tables(tmp_path)
    result = subprocess.run([sys.executable, str(POST), "whole", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["packets"] == 2
    assert figures["feedback_cap_25_pf"] == pytest.approx(3.0, rel=1e-6)
    assert figures["packet_step_25_v"] == pytest.approx(0.45, rel=0.01)
    # 22 nA for one period on 3 pF gives 2 Q / C = 0.4476 V
    assert figures["packet_step_expected_25_v"] == pytest.approx(0.4476, rel=0.01)
    assert abs(figures["packet_step_error_25_pct"]) < 1.5
    assert figures["line_residual_pct"] < 0.5


def test_post_whole_fails_without_the_sink_current(tmp_path):
    whole_tables(tmp_path, ["time", "vd", "packet", "clear", "outp", "outn", "sumcm", "vcmi", "vdd", "cf_current"])
    result = subprocess.run([sys.executable, str(POST), "whole", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "packets" not in result.stdout


def test_post_fails_without_a_table(tmp_path):
    result = subprocess.run([sys.executable, str(POST), "arrhenius", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "energy_ev" not in result.stdout


def charge_log(folder, charges):
    lines = ["Circuit: hebarr model bench"] + [f"q_snk_{key}_fc = {value}" for key, value in charges.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post_model_charge(folder):
    result = subprocess.run([sys.executable, str(POST), "model_charge", str(folder)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures


@pytest.mark.parametrize("charges", [{"m20": 573.2, "25": 598.1, "70": 646.5},
                                     {"m20": 646.5, "25": 598.1, "70": 573.2}])
def test_post_model_charge_range_in_both_orders(tmp_path, charges):
    charge_log(tmp_path, charges)
    status, figures = post_model_charge(tmp_path)
    assert status == 0
    assert figures == {"q_snk_min_fc": pytest.approx(573.2), "q_snk_max_fc": pytest.approx(646.5)}


@pytest.mark.parametrize("charges", [{"m20": 573.2, "25": 598.1}, {"m20": 573.2, "25": "nan", "70": 646.5},
                                     {"m20": 573.2, "25": "5.9.8", "70": 646.5}])
def test_post_model_charge_fails_a_missing_or_garbled_charge(tmp_path, charges):
    charge_log(tmp_path, charges)
    status, figures = post_model_charge(tmp_path)
    assert status != 0 and not figures


def test_post_model_charge_fails_without_a_log(tmp_path):
    status, figures = post_model_charge(tmp_path)
    assert status != 0 and not figures


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_settle_time_known_answer_and_direction():
    times = [index * 1e-5 for index in range(1001)]
    rising = [1 - math.exp(-time / 1e-3) for time in times]
    falling = [math.exp(-time / 1e-3) for time in times]
    expected = 1e-3 * math.log(1 / 0.02)
    assert measure.settle_time(times, rising, 0.02) == pytest.approx(expected, rel=0.01)
    assert measure.settle_time(times, falling, 0.02) == pytest.approx(expected, rel=0.01)


def test_settle_time_to_a_target():
    times = [index * 1e-5 for index in range(1001)]
    rising = [1 - math.exp(-time / 1e-3) for time in times]
    expected = -1e-3 * math.log(0.02)
    assert measure.settle_time(times, rising, 0.02, target=1.0) == pytest.approx(expected, rel=0.01)
    # settled to itself, but 5% off the target
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [0.95 * value for value in rising], 0.02, target=1.0)


def test_settle_time_that_never_settles_fails():
    times = [index * 1e-5 for index in range(1001)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [time * 100 for time in times], 0.02)


# ------------------------------------------------------------------------------
# Slope against 2 I_DIV / C_F
# ------------------------------------------------------------------------------

def test_integral_and_mean_known_answer():
    times = [index * 1e-3 for index in range(101)]
    values = [2.0 * time for time in times]
    assert measure.integral(times, values) == pytest.approx(0.01, rel=1e-9)
    assert measure.mean_value(times, values, 0.02, 0.06) == pytest.approx(0.08, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_value(times, values, 0.05, 0.2)


def test_capacitance_known_answer_and_sign():
    assert measure.capacitance([0.0, 0.1, 0.3], 0.9e-12) == pytest.approx(3e-12, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.capacitance([0.0, 0.3], -0.9e-12)
    with pytest.raises(measure.MeasureError):
        measure.capacitance([0.2, 0.2], 0.9e-12)


def test_slope_ratio_known_answer():
    assert measure.slope_ratio(100.0, 150e-12, 3e-12) == pytest.approx(1.0, rel=1e-9)
    assert measure.slope_ratio(110.0, 150e-12, 3e-12) == pytest.approx(1.1, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.slope_ratio(100.0, 0.0, 3e-12)


def ratio_table(path, slope, current, farad):
    """Ramp, clear, I_DIV and a reference capacitor ramped by 0.3 V."""
    rows = []
    for index, (time, value) in enumerate(ramp_rows(slope, duration=0.5 / slope)):
        volts = min(0.3, 0.3 * index / 100)
        rows.append((time, value if index >= 20 else 0.0, 1.2 if index < 20 else 0.0, current, volts,
                     farad * 0.3 / (100 * (time / index if index else 1)) if 0 < index <= 100 else 0.0))
    write_table(path, ["time", "vd", "clear", "idiv", "vcf", "icf"], rows)


# ------------------------------------------------------------------------------
# Untrimmed rate at 25 C
# ------------------------------------------------------------------------------

def post_figures(folder, bench):
    result = subprocess.run([sys.executable, str(POST), bench, str(folder)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures


@pytest.mark.parametrize("current_25, rate, error", [(330e-12, 540.672, 10.0), (270e-12, 442.368, 10.0),
                                                     (300e-12, 491.52, 0.0), (150e-12, 245.76, 50.0)])
def test_post_arrhenius_rate_against_the_nominal_both_sides(tmp_path, current_25, rate, error):
    farad = 3e-12
    for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
        slope = arrhenius_rate(temp, 0.307, prefactor=2e6)
        ratio_table(tmp_path / f"ramp_{key}.txt", slope, current_25 if key == "25" else slope * farad / 2, farad)
    status, figures = post_figures(tmp_path, "arrhenius")
    assert status == 0
    assert figures["rate_25_hz"] == pytest.approx(rate, rel=1e-5)
    assert figures["rate_error_pct"] == pytest.approx(error, abs=1e-4)


def test_post_arrhenius_rate_fails_a_garbled_current(tmp_path):
    farad = 3e-12
    for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
        slope = arrhenius_rate(temp, 0.307, prefactor=2e6)
        ratio_table(tmp_path / f"ramp_{key}.txt", slope, slope * farad / 2, farad)
    path = tmp_path / "ramp_25.txt"
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[3] = "3.0e-1O"
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures = post_figures(tmp_path, "arrhenius")
    assert status != 0 and not figures


# ------------------------------------------------------------------------------
# Energy settings
# ------------------------------------------------------------------------------

def setting_tables(folder, energies, skip=None, slope_25=400.0):
    for setting, energy in energies.items():
        for key, temp in (("m20", -20.0), ("25", 25.0), ("70", 70.0)):
            if (setting, key) == skip:
                continue
            slope = slope_25 * math.exp(-(energy / K) * (1 / (temp + 273.15) - 1 / 298.15))
            rows = [(time, value if index >= 20 else 0.0, 1.2 if index < 20 else 0.0)
                    for index, (time, value) in enumerate(ramp_rows(slope, duration=0.5 / slope))]
            write_table(folder / f"ramp_{setting}_{key}.txt", ["time", "vd", "clear"], rows)


@pytest.mark.parametrize("energies", [{1: 0.155, 2: 0.472}, {1: 0.472, 2: 0.155}])
def test_post_energy_setting_known_answer_in_both_orders(tmp_path, energies):
    setting_tables(tmp_path, energies)
    status, figures = post_figures(tmp_path, "energy_setting")
    assert status == 0
    for setting, energy in energies.items():
        assert figures[f"energy_{setting}_ev"] == pytest.approx(energy, rel=1e-3)
        assert figures[f"line_residual_{setting}_pct"] < 0.1
    assert figures["slope_1_25_v_per_s"] == pytest.approx(400.0, rel=1e-3)
    assert figures["slope_2_70_v_per_s"] > figures["slope_2_25_v_per_s"] > figures["slope_2_m20_v_per_s"]


def test_post_energy_setting_fails_a_missing_ramp(tmp_path):
    setting_tables(tmp_path, {1: 0.155, 2: 0.472}, skip=(2, "70"))
    status, figures = post_figures(tmp_path, "energy_setting")
    assert status != 0 and not figures


def test_post_energy_setting_fails_a_garbled_ramp(tmp_path):
    setting_tables(tmp_path, {1: 0.155, 2: 0.472})
    path = tmp_path / "ramp_1_m20.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan 0"
    path.write_text("\n".join(lines) + "\n")
    status, figures = post_figures(tmp_path, "energy_setting")
    assert status != 0 and not figures


def test_post_energy_setting_fails_a_ramp_that_stops_short(tmp_path):
    setting_tables(tmp_path, {1: 0.155, 2: 0.472})
    path = tmp_path / "ramp_2_m20.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    status, figures = post_figures(tmp_path, "energy_setting")
    assert status != 0 and not figures


def test_post_arrhenius_prints_worst_ratio(tmp_path):
    farad = 3e-12
    for key, temp, excess in (("m20", -20.0, 1.02), ("25", 25.0, 0.95), ("70", 70.0, 1.01)):
        slope = arrhenius_rate(temp, 0.307, prefactor=2e6)
        ratio_table(tmp_path / f"ramp_{key}.txt", slope, slope * farad / 2 / excess, farad)
    result = subprocess.run([sys.executable, str(POST), "arrhenius", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cf_25_pf"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["slope_ratio_m20"]) == pytest.approx(1.02, rel=2e-3)
    assert float(figures["slope_ratio_25"]) == pytest.approx(0.95, rel=2e-3)
    assert float(figures["slope_ratio_error_pct"]) == pytest.approx(5.0, rel=0.05)


# ------------------------------------------------------------------------------
# Start-up against a reference core
# ------------------------------------------------------------------------------

def startup_table(folder, offset_v, columns=None):
    names = ["time", "vrep", "vrep_ref", "vsh", "vsh_ref", "sumcm"]
    rows = [(index * 1e-5, 0.7 - offset_v * (1 - math.exp(-index * 1e-5 / 1e-3)) - 0.1 * math.exp(-index * 1e-5 / 1e-3),
             0.7 - offset_v, 1.0 - 0.2 * math.exp(-index * 1e-5 / 0.5e-3), 1.0, 0.6) for index in range(2501)]
    keep = columns or names
    write_table(folder / "startup.txt", keep, [[row[names.index(name)] for name in keep] for row in rows])


def startup(folder):
    return subprocess.run([sys.executable, str(POST), "startup", str(folder)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_TEMP": "25"})


def test_post_startup_known_answer(tmp_path):
    startup_table(tmp_path, 0.0)
    result = startup(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    # 0.1 V decaying with 1 ms into a band of 1.3 V_T ln(1.02)
    band = 1.3 * measure.BOLTZMANN_EV * 298.15 * math.log(1.02)
    assert figures["divider_settle_ms"] == pytest.approx(-math.log(band / 0.1), rel=0.02)
    # 0.2 V decaying with 0.5 ms into the same band
    assert figures["junction_settle_ms"] == pytest.approx(-0.5 * math.log(band / 0.2), rel=0.02)
    assert figures["settle_ms"] == pytest.approx(figures["divider_settle_ms"], rel=1e-9)
    assert figures["final_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_post_startup_fails_a_wrong_final_state(tmp_path):
    # the replica settles 10 mV away from the reference core, about 35% of current
    names = ["time", "vrep", "vrep_ref", "vsh", "vsh_ref", "sumcm"]
    rows = [(index * 1e-5, 0.69 - 0.1 * math.exp(-index * 1e-5 / 1e-3), 0.7, 1.0, 1.0, 0.6) for index in range(2501)]
    write_table(tmp_path / "startup.txt", names, rows)
    assert startup(tmp_path).returncode != 0


def test_post_startup_fails_without_the_reference(tmp_path):
    startup_table(tmp_path, 0.0, ["time", "vrep", "vsh", "vsh_ref", "sumcm"])
    assert startup(tmp_path).returncode != 0


def test_post_startup_fails_without_the_junction_reference(tmp_path):
    startup_table(tmp_path, 0.0, ["time", "vrep", "vrep_ref", "vsh", "sumcm"])
    assert startup(tmp_path).returncode != 0


def test_post_startup_fails_a_wrong_junction_state(tmp_path):
    # vsh settles 3 mV away from the reference core's, about 10% of I_DIV
    names = ["time", "vrep", "vrep_ref", "vsh", "vsh_ref", "sumcm"]
    rows = [(index * 1e-5, 0.7, 0.7, 0.997, 1.0, 0.6) for index in range(2501)]
    write_table(tmp_path / "startup.txt", names, rows)
    assert startup(tmp_path).returncode != 0
