# ==============================================================================
# hebarr_measure.py    Figures from the benches' waveform tables
# ==============================================================================

import math

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tables written by ngspice wrdata
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: '{word}' is not finite")
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints; the later row stands
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] != time[index]]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column '{name}' (only {', '.join(table)})")
    return table[name]


# ------------------------------------------------------------------------------
# Ramps
# ------------------------------------------------------------------------------

def fit_slope(times, values):
    """Least-squares slope of values against times."""
    count = len(times)
    if count < 2:
        raise MeasureError("a slope needs at least two points")
    mean_time = sum(times) / count
    mean_value = sum(values) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread == 0:
        raise MeasureError("all points are at one time")
    return sum((time - mean_time) * (value - mean_value) for time, value in zip(times, values)) / spread


def crossing_time(times, values, level):
    """First time at which the magnitude of values reaches level, interpolated."""
    for index in range(1, len(times)):
        before, after = abs(values[index - 1]), abs(values[index])
        if before < level <= after:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the ramp never reaches {level:g} V")


def ramp_slope(times, values, start, stop):
    """Magnitude of the mean slope while the magnitude of values runs from start to stop volts."""
    begin = crossing_time(times, values, start)
    end = crossing_time(times, values, stop)
    if end <= begin:
        raise MeasureError("the ramp does not run from its start level to its stop level")
    return (stop - start) / (end - begin)


def linearity_error_pct(times, values, start=0.0, stop=0.6, step=0.05):
    """Largest deviation of the local slope over each step from the mean slope, in percent."""
    count = int(round((stop - start) / step))
    if count < 2:
        raise MeasureError("linearity needs at least two steps")
    levels = [start + index * step for index in range(count + 1)]
    if levels[0] <= 0:
        # An offset of the other sign at the release takes |v_d| through zero
        # first, so the ramp is taken from its smallest magnitude on.
        if not values:
            raise MeasureError("the ramp has no points")
        lowest = min(range(len(values)), key=lambda index: abs(values[index]))
        times, values = times[lowest:], values[lowest:]
        levels[0] = abs(values[0]) + 1e-9
        if levels[0] >= levels[1]:
            raise MeasureError("the ramp does not start below its first step")
        levels[0] = max(levels[0], 1e-4)
    moments = [crossing_time(times, values, level) for level in levels]
    mean = (levels[-1] - levels[0]) / (moments[-1] - moments[0])
    worst = 0.0
    for index in range(count):
        local = (levels[index + 1] - levels[index]) / (moments[index + 1] - moments[index])
        worst = max(worst, abs(local / mean - 1))
    return 100 * worst


def integral(times, values, begin=None, end=None):
    """Trapezoidal integral of values over time, from begin to end (the whole record by default)."""
    begin = times[0] if begin is None else begin
    end = times[-1] if end is None else end
    if not times[0] <= begin < end <= times[-1]:
        raise MeasureError(f"the interval {begin:g} s to {end:g} s is not inside the record")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], begin), min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def mean_value(times, values, begin, end):
    """Time-weighted mean of values from begin to end."""
    return integral(times, values, begin, end) / (end - begin)


def capacitance(volts, charge):
    """Capacitance from the charge that moved while the voltage across it went from its first to its last value."""
    change = volts[-1] - volts[0]
    if abs(change) < 1e-3:
        raise MeasureError("the capacitor voltage does not move, so no capacitance can be taken")
    value = charge / change
    if value <= 0:
        raise MeasureError("the capacitor charge and voltage change have opposite signs")
    return value


def slope_ratio(slope, current, capacitance_farad):
    """Ramp slope over the ideal 2 I / C of the fully differential integrator."""
    if current <= 0 or capacitance_farad <= 0:
        raise MeasureError("I_DIV and C_F must be positive")
    return slope / (2 * current / capacitance_farad)


# ------------------------------------------------------------------------------
# Arrhenius fit
# ------------------------------------------------------------------------------

def inverse_kt(temp_c):
    return 1 / (BOLTZMANN_EV * (temp_c + KELVIN))


def arrhenius_energy(temps_c, rates):
    """Activation energy in eV: minus the least-squares slope of ln(rate) against 1/kT."""
    if len(temps_c) != len(rates) or len(rates) < 2:
        raise MeasureError("an Arrhenius fit needs a rate at each of two or more temperatures")
    if len(set(temps_c)) != len(temps_c):
        raise MeasureError("an Arrhenius fit needs distinct temperatures")
    if any(rate <= 0 for rate in rates):
        raise MeasureError("rates must be positive")
    return -fit_slope([inverse_kt(temp) for temp in temps_c], [math.log(rate) for rate in rates])


def line_residual_pct(temps_c, rates, middle=25.0):
    """Distance of the middle temperature's rate from the Arrhenius line through the two outer ones, in percent."""
    if sorted(temps_c) != list(temps_c) or len(temps_c) != 3 or len(rates) != 3:
        raise MeasureError("the residual needs three rates at rising temperatures")
    if temps_c[1] != middle:
        raise MeasureError(f"the middle temperature is {temps_c[1]:g} C, not {middle:g} C")
    if any(rate <= 0 for rate in rates):
        raise MeasureError("rates must be positive")
    x = [inverse_kt(temp) for temp in temps_c]
    y = [math.log(rate) for rate in rates]
    predicted = y[0] + (y[2] - y[0]) * (x[1] - x[0]) / (x[2] - x[0])
    return 100 * abs(math.exp(y[1] - predicted) - 1)


def change_pct(reference, other):
    """Magnitude of the change from reference to other, in percent of reference."""
    if not (reference > 0 and other > 0):
        raise MeasureError("both values must be positive")
    return 100 * abs(other / reference - 1)


def packet_rate(current, charge):
    """Packets a second that a current removes in packets of the given charge."""
    if not (current > 0 and charge > 0):
        raise MeasureError("the current and the packet charge must be positive")
    return current / charge


# ------------------------------------------------------------------------------
# Charge-packet runs
# ------------------------------------------------------------------------------

def pulses(times, logic, threshold):
    """(start, end) of each high pulse of a logic waveform; a pulse still high at the end has end None."""
    found = []
    start = None
    for index in range(1, len(times)):
        if logic[index - 1] < threshold <= logic[index]:
            start = times[index]
        elif logic[index - 1] >= threshold > logic[index] and start is not None:
            found.append((start, times[index]))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def idle_stretches(times, packets, begin):
    """(left, right) of the idle time before each packet and after the last complete one."""
    stretches = []
    left = begin
    for start, end in packets:
        stretches.append((left, start))
        if end is None:
            return stretches
        left = end
    stretches.append((left, times[-1]))
    return stretches


def idle_slope(times, values, packets, begin, guard):
    """Magnitude of the slope of values over the idle stretches between packets, each trimmed by guard seconds."""
    total_change = total_time = 0.0
    for left, right in idle_stretches(times, packets, begin):
        left, right = left + guard, right - guard
        if right - left < 2 * guard:
            continue
        inside = [(time, value) for time, value in zip(times, values) if left <= time <= right]
        if len(inside) < 3:
            continue
        slope = fit_slope([time for time, _ in inside], [value for _, value in inside])
        total_change += slope * (right - left)
        total_time += right - left
    if total_time == 0:
        raise MeasureError("no idle stretch between packets is long enough for a slope")
    return abs(total_change / total_time)


def settled_line(times, values, left, right, guard):
    """Line fitted to the later half of an idle stretch, as (slope, mean time, mean value), or None if too short."""
    left = max(left + guard, (left + right) / 2)
    right -= guard
    inside = [(time, value) for time, value in zip(times, values) if left <= time <= right]
    if right - left < guard or len(inside) < 3:
        return None
    slope = fit_slope([time for time, _ in inside], [value for _, value in inside])
    return slope, sum(time for time, _ in inside) / len(inside), sum(value for _, value in inside) / len(inside)


def packet_steps(times, values, packets, begin, guard):
    """Settled jump of values across each complete packet that has idle stretches on both sides, as
    (packet index, step). Lines fitted to the later half of each stretch are taken to the packet's middle."""
    stretches = idle_stretches(times, packets, begin)
    steps = []
    for index, (start, end) in enumerate(packets):
        if end is None or index + 1 >= len(stretches):
            break
        before = settled_line(times, values, *stretches[index], guard)
        after = settled_line(times, values, *stretches[index + 1], guard)
        if before is None or after is None:
            continue
        middle = (start + end) / 2
        levels = [value + slope * (middle - time) for slope, time, value in (before, after)]
        steps.append((index, levels[1] - levels[0]))
    return steps


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def settle_time(times, values, tolerance, begin=0.0, target=None):
    """Last time after begin at which values lie outside tolerance of target, by default their final value."""
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    final = values[-1] if target is None else target
    last = begin
    for time, value in zip(times, values):
        if time >= begin and abs(value - final) > tolerance:
            last = time
    if last > begin + 0.8 * (times[-1] - begin):
        raise MeasureError("the signal does not settle within the first 80% of the run")
    return last - begin
