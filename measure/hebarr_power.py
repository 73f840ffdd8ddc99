# ==============================================================================
# hebarr_power.py    Power window and Liberty choice of the power bench
# ==============================================================================

import re
from pathlib import Path

import hebarr_measure as measure
from hebarr_measure import MeasureError

# Liberty process of each SPICE process
LIBERTY_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}

LIBERTY_NAME = re.compile(r"^sg13g2_stdcell_(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib$")


# ------------------------------------------------------------------------------
# Liberty corner
# ------------------------------------------------------------------------------

def liberty_corner(name):
    """(process, volts, degrees C) of a kit Liberty file name."""
    found = LIBERTY_NAME.match(name)
    if not found:
        raise MeasureError(f"'{name}' is not a Liberty name of the kit's standard cells")
    process, whole, fraction, minus, degrees = found.groups()
    return process, float(f"{whole}.{fraction}"), -float(degrees) if minus else float(degrees)


def nearest_liberty(folder, process, vdd, temp):
    """The kit Liberty of the same process nearest in supply, then in temperature.

    Returns (path, volts, degrees C) of the file. Files whose names are not
    Liberty corners are passed over.
    """
    if process not in LIBERTY_PROCESS:
        raise MeasureError(f"no Liberty process for SPICE process '{process}'")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    candidates = []
    for path in sorted(folder.iterdir()):
        if not LIBERTY_NAME.match(path.name):
            continue
        lib_process, lib_vdd, lib_temp = liberty_corner(path.name)
        if lib_process == LIBERTY_PROCESS[process]:
            candidates.append((abs(lib_vdd - vdd), abs(lib_temp - temp), path.name, path, lib_vdd, lib_temp))
    if not candidates:
        raise MeasureError(f"{folder} holds no {LIBERTY_PROCESS[process]} Liberty")
    _, _, _, path, lib_vdd, lib_temp = min(candidates)
    return path, lib_vdd, lib_temp


# ------------------------------------------------------------------------------
# Averaging window
# ------------------------------------------------------------------------------

def rising_edges(times, values, threshold):
    """Interpolated times at which values rise through threshold."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def packet_window(clock_edges, packet_edges, periods, release):
    """(begin, end) of periods whole clock periods from the clock edge that starts the first packet after release."""
    if periods < 1:
        raise MeasureError("the window needs at least one period")
    starts = [edge for edge in packet_edges if edge > release]
    if not starts:
        raise MeasureError("no packet after the release of clear")
    before = [index for index, edge in enumerate(clock_edges) if edge <= starts[0]]
    if not before:
        raise MeasureError("no clock edge before the first packet")
    first = before[-1]
    if first + periods >= len(clock_edges):
        raise MeasureError(f"the record ends within {periods} periods of the first packet")
    return clock_edges[first], clock_edges[first + periods]


def largest_half_period(times, values, clock_edges, begin, end):
    """Largest mean of values over a half clock period between begin and end."""
    edges = [edge for edge in clock_edges if begin <= edge <= end]
    if len(edges) < 2:
        raise MeasureError("the window holds no whole clock period")
    largest = None
    for left, right in zip(edges, edges[1:]):
        middle = (left + right) / 2
        for low, high in ((left, middle), (middle, right)):
            mean = measure.mean_value(times, values, low, high)
            largest = mean if largest is None else max(largest, mean)
    return largest


def analog_power(table, periods, threshold):
    """Figures of one power run: window, packets in it, and mean supply and bias power (W)."""
    times = measure.column(table, "time")
    clock_edges = rising_edges(times, measure.column(table, "clk"), threshold)
    packet_edges = rising_edges(times, measure.column(table, "packet"), threshold)
    clear = measure.column(table, "clear")
    releases = rising_edges(times, [-value for value in clear], -threshold)
    if clear[0] < threshold or not releases:
        raise MeasureError("clear is never released")
    begin, end = packet_window(clock_edges, packet_edges, periods, releases[0])
    supply = measure.column(table, "supply_w")
    return {
        "begin": begin,
        "end": end,
        "packets": sum(1 for edge in packet_edges if begin <= edge < end),
        "supply": measure.mean_value(times, supply, begin, end),
        "bias": measure.mean_value(times, measure.column(table, "bias_w"), begin, end),
        "largest_half_period": largest_half_period(times, supply, clock_edges, begin, end),
    }
