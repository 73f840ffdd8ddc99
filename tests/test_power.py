# ==============================================================================
# test_power.py    Known-answer tests of the power window and Liberty choice
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_power as power  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

KIT_NAMES = [
    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sg13g2_stdcell_fast_1p65V_m40C.lib",
    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "sg13g2_stdcell_slow_1p35V_125C.lib",
    "sg13g2_stdcell_typ_1p20V_25C.lib",
    "sg13g2_stdcell_typ_1p50V_25C.lib",
]


def kit(tmp_path, names):
    for name in names:
        (tmp_path / name).write_text("library (x) {}\n")
    return tmp_path


# ------------------------------------------------------------------------------
# Liberty corner
# ------------------------------------------------------------------------------

def test_liberty_corner_known_answers():
    assert power.liberty_corner("sg13g2_stdcell_fast_1p32V_m40C.lib") == ("fast", 1.32, -40.0)
    assert power.liberty_corner("sg13g2_stdcell_slow_1p08V_125C.lib") == ("slow", 1.08, 125.0)
    assert power.liberty_corner("sg13g2_stdcell_typ_1p20V_25C.lib") == ("typ", 1.2, 25.0)


@pytest.mark.parametrize("name", [
    "sg13g2_stdcell_typ_1p20V_25C.db",
    "sg13g2_stdcell_ultra_1p20V_25C.lib",
    "sg13g2_stdcell_typ_1.20V_25C.lib",
    "sg13g2_stdcell_typ_1p20V_-40C.lib",
    "",
])
def test_liberty_corner_rejects(name):
    with pytest.raises(MeasureError):
        power.liberty_corner(name)


@pytest.mark.parametrize("process, vdd, temp, expected", [
    ("tt", 1.2, 25, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("ss", 1.08, -20, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("ff", 1.32, 70, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ("ff", 1.6, 70, "sg13g2_stdcell_fast_1p65V_m40C.lib"),
    ("tt", 1.45, 25, "sg13g2_stdcell_typ_1p50V_25C.lib"),
])
def test_nearest_liberty_of_the_kit(tmp_path, process, vdd, temp, expected):
    path, lib_vdd, lib_temp = power.nearest_liberty(kit(tmp_path, KIT_NAMES + ["README"]), process, vdd, temp)
    assert path == tmp_path / expected
    assert (lib_vdd, lib_temp) == power.liberty_corner(expected)[1:]


def test_nearest_liberty_supply_in_both_orders(tmp_path):
    folder = kit(tmp_path, ["sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p35V_125C.lib"])
    assert power.nearest_liberty(folder, "ss", 1.1, 125)[0].name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert power.nearest_liberty(folder, "ss", 1.3, 125)[0].name == "sg13g2_stdcell_slow_1p35V_125C.lib"


def test_nearest_liberty_temperature_after_supply(tmp_path):
    folder = kit(tmp_path, ["sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p32V_125C.lib",
                            "sg13g2_stdcell_fast_1p20V_70C.lib"])
    assert power.nearest_liberty(folder, "ff", 1.32, -20)[0].name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    assert power.nearest_liberty(folder, "ff", 1.32, 90)[0].name == "sg13g2_stdcell_fast_1p32V_125C.lib"


def test_nearest_liberty_rejects(tmp_path):
    folder = kit(tmp_path, ["sg13g2_stdcell_typ_1p20V_25C.lib", "notes.txt"])
    with pytest.raises(MeasureError, match="no slow"):
        power.nearest_liberty(folder, "ss", 1.08, -20)
    with pytest.raises(MeasureError, match="process"):
        power.nearest_liberty(folder, "sf", 1.2, 25)
    with pytest.raises(MeasureError, match="not a folder"):
        power.nearest_liberty(tmp_path / "missing", "tt", 1.2, 25)


# ------------------------------------------------------------------------------
# Averaging window
# ------------------------------------------------------------------------------

def test_rising_edges_interpolates_and_skips_falls():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 0, 1, 1, 0, 0.8]
    assert power.rising_edges(times, values, 0.5) == pytest.approx([1.5, 4.625])
    assert power.rising_edges(times, [1 - value for value in values], 0.5) == pytest.approx([3.5])


CLOCK = [10.0 * index for index in range(1, 11)]


def test_packet_window_starts_at_the_packet_edge():
    assert power.packet_window(CLOCK, [31.0, 71.0], 3, release=5.0) == (30.0, 60.0)
    assert power.packet_window(CLOCK, [31.0], 1, release=5.0) == (30.0, 40.0)


def test_packet_window_skips_packets_before_release():
    assert power.packet_window(CLOCK, [11.0, 51.0], 2, release=20.0) == (50.0, 70.0)


@pytest.mark.parametrize("packets, periods, release", [
    ([], 3, 5.0),
    ([11.0], 3, 20.0),
    ([81.0], 3, 5.0),
    ([5.0], 3, 1.0),
    ([31.0], 0, 5.0),
])
def test_packet_window_rejects(packets, periods, release):
    with pytest.raises(MeasureError):
        power.packet_window(CLOCK, packets, periods, release)


def test_largest_half_period_in_both_orders():
    times = [0, 10, 15, 15.001, 20, 25, 25.001, 30, 40]
    high_first = [1, 1, 1, 3, 3, 3, 1, 1, 1]
    assert power.largest_half_period(times, high_first, [10, 20, 30], 10, 30) == pytest.approx(3, rel=1e-3)
    high_late = [1, 1, 1, 1, 1, 1, 5, 5, 5]
    assert power.largest_half_period(times, high_late, [10, 20, 30], 10, 30) == pytest.approx(5, rel=1e-3)
    with pytest.raises(MeasureError):
        power.largest_half_period(times, high_first, [10], 10, 30)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

PERIOD = 30e-6
EDGE = 2e-9


def level(time, rises, falls, high):
    """A logic level, high from each rise to its fall, with linear edges of EDGE."""
    def ramp(start):
        return min(1.0, max(0.0, (time - start) / EDGE))
    return high * sum(ramp(rise) - ramp(fall) for rise, fall in zip(rises, falls))


def run_table(packet_periods=(7, 20), release_period=5, periods=40, idle=300e-9, during=276e-9, vdd=1.2):
    """A power record with clock, clear, packets of one period each, and a supply dip during each packet."""
    marks = set()
    for index in range(periods + 1):
        for offset in (0, EDGE, 2 * EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD / 4, 3 * PERIOD / 4):
            marks.add(index * PERIOD + offset)
    times = sorted(marks)
    clock_rises = [index * PERIOD for index in range(periods + 1)]
    clock_falls = [rise + PERIOD / 2 for rise in clock_rises]
    packet_rises = [index * PERIOD + EDGE for index in packet_periods]
    packet_falls = [rise + PERIOD for rise in packet_rises]
    table = {"time": times, "clk": [], "packet": [], "clear": [], "supply_w": [], "bias_w": []}
    for time in times:
        table["clk"].append(level(time, clock_rises, clock_falls, vdd))
        packet = level(time, packet_rises, packet_falls, vdd)
        table["packet"].append(packet)
        table["clear"].append(vdd - level(time, [release_period * PERIOD], [1.0], vdd))
        table["supply_w"].append(idle + (during - idle) * packet / vdd)
        table["bias_w"].append(24e-9)
    return table


def test_analog_power_known_answer():
    figures = power.analog_power(run_table(), 4, 0.6)
    assert figures["begin"] == pytest.approx(7 * PERIOD + EDGE / 2, abs=1e-12)
    assert figures["end"] == pytest.approx(11 * PERIOD + EDGE / 2, abs=1e-12)
    assert figures["packets"] == 1
    assert figures["supply"] == pytest.approx((3 * 300e-9 + 276e-9) / 4, rel=1e-4)
    assert figures["bias"] == pytest.approx(24e-9, rel=1e-9)
    assert figures["largest_half_period"] == pytest.approx(300e-9, rel=1e-4)


def test_analog_power_counts_every_packet_in_the_window():
    figures = power.analog_power(run_table(packet_periods=(7, 9, 11, 20)), 4, 0.6)
    assert figures["packets"] == 2
    assert figures["supply"] == pytest.approx((2 * 300e-9 + 2 * 276e-9) / 4, rel=1e-4)


def test_analog_power_rejects_missing_or_unreleased():
    table = run_table()
    del table["clk"]
    with pytest.raises(MeasureError, match="clk"):
        power.analog_power(table, 4, 0.6)
    table = run_table()
    table["clear"] = [1.2] * len(table["time"])
    with pytest.raises(MeasureError, match="released"):
        power.analog_power(table, 4, 0.6)
    with pytest.raises(MeasureError):
        power.analog_power(run_table(packet_periods=()), 4, 0.6)
    with pytest.raises(MeasureError, match="record ends"):
        power.analog_power(run_table(packet_periods=(30,)), 12, 0.6)
