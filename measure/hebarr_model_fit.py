# ==============================================================================
# hebarr_model_fit.py    Model parameters and the model's figures
# ==============================================================================

import bisect
import math
import re

from hebarr_measure import BOLTZMANN_EV, KELVIN, MeasureError, fit_slope, pulses

T_25_K = 25.0 + KELVIN


# ------------------------------------------------------------------------------
# Arrhenius law of I_DIV
# ------------------------------------------------------------------------------

def arrhenius_fit(temps_c, currents):
    """(energy in eV, current at 25 C) of the least-squares line of ln(I) against 1/kT."""
    if len(temps_c) != len(currents) or len(currents) < 2:
        raise MeasureError("an Arrhenius fit needs a current at each of two or more temperatures")
    if len(set(temps_c)) != len(temps_c):
        raise MeasureError("an Arrhenius fit needs distinct temperatures")
    if any(not current > 0 for current in currents):
        raise MeasureError("currents must be positive")
    x = [1 / (BOLTZMANN_EV * (temp + KELVIN)) - 1 / (BOLTZMANN_EV * T_25_K) for temp in temps_c]
    y = [math.log(current) for current in currents]
    slope = fit_slope(x, y)
    intercept = sum(y) / len(y) - slope * sum(x) / len(x)
    return -slope, math.exp(intercept)


def arrhenius_current(temp_c, energy_ev, current_25):
    return current_25 * math.exp(-(energy_ev / BOLTZMANN_EV) * (1 / (temp_c + KELVIN) - 1 / T_25_K))


def worst_error_pct(model, reference):
    """Largest magnitude of model / reference - 1 over the keys of reference, in percent, with its key."""
    if not reference or set(model) != set(reference):
        raise MeasureError(f"the model gives {sorted(model)} where the reference has {sorted(reference)}")
    if any(not value > 0 for value in reference.values()):
        raise MeasureError("reference values must be positive")
    errors = {key: 100 * abs(model[key] / reference[key] - 1) for key in reference}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

def value_before(times, values, moment):
    """Value at the last sample before moment."""
    index = max((index for index, time in enumerate(times) if time < moment), default=None)
    if index is None:
        raise MeasureError(f"no sample before {moment:g} s")
    return values[index]


def comparator_offset(times, clock, inputs, decisions, high, settle=20e-9, read_ahead=1e-6):
    """Offset and count of inconsistent decisions from a ramp of the differential input.

    Each rising clock edge pairs the input just before it with the decision read just before the
    falling edge that follows. below is high for an input under the switching level, and that
    level is placed so that as many inputs lie under it as decisions were high. The model's
    decision is v_d + offset < 0, so the offset is minus the switching level.
    """
    edges = [(start, end) for start, end in pulses(times, clock, high / 2) if end is not None]
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} complete clock periods in the record")
    pairs = [(value_before(times, inputs, start - settle), value_before(times, decisions, end - read_ahead) > high / 2)
             for start, end in edges]
    lows = sum(1 for _, below in pairs if below)
    if lows in (0, len(pairs)):
        raise MeasureError("the decisions never change over the ramp, so the offset is outside it")
    levels = sorted(level for level, _ in pairs)
    switching = (levels[lows - 1] + levels[lows]) / 2
    inconsistent = sum(1 for level, below in pairs if below != (level < switching))
    # An inverted comparator still yields a level near the middle of the ramp,
    # so a record that the level explains poorly is refused.
    if inconsistent > len(pairs) / 4:
        raise MeasureError(f"{inconsistent} of {len(pairs)} decisions disagree with the switching level")
    return -switching, inconsistent


# ------------------------------------------------------------------------------
# Clocked ramps
# ------------------------------------------------------------------------------

def ramp_window(release, run_time, period, fit_share):
    """(begin, end) of the fitted stretch: the last fit_share of the run after release, two periods at least."""
    if not (run_time > 0 and period > 0 and 0 < fit_share <= 1):
        raise MeasureError("the ramp needs a positive run time, period and fitted share")
    if run_time < 2 * period:
        raise MeasureError(f"a run of {run_time:g} s holds fewer than two clock periods")
    return release + min(run_time - 2 * period, (1 - fit_share) * run_time), release + run_time


def clocked_slope(times, values, begin, end, first_edge, period, guard=5e-6, step=0.5e-6, limit=0.45):
    """Least-squares slope of values from begin to end, sampled every step seconds.

    Samples within guard seconds after a rising or falling clock edge are left out, because the
    comparator's kickback moves v_d there for about a microsecond, and the time steps crowd at the
    edges, so a fit to the raw points would weigh the kickback most. A sample whose magnitude passes
    limit stops the measurement, since the ramp has then left the integrator's linear range.
    """
    if not (period > 0 and 0 <= guard < period / 2 and step > 0):
        raise MeasureError("the clock period, guard and step do not fit together")
    if not times or not times[0] <= begin < end <= times[-1]:
        raise MeasureError(f"the stretch {begin:g} s to {end:g} s is not inside the record")
    if end - begin < 2 * period:
        raise MeasureError("the stretch holds fewer than two clock periods")
    samples, moments = [], []
    count = int((end - begin) / step) + 1
    for index in range(count):
        moment = begin + index * step
        if (moment - first_edge) % (period / 2) < guard:
            continue
        place = min(max(bisect.bisect_right(times, moment), 1), len(times) - 1)
        left, right = times[place - 1], times[place]
        value = values[place - 1] + (values[place] - values[place - 1]) * (moment - left) / (right - left)
        if abs(value) > limit:
            raise MeasureError(f"v_d reaches {value:.3f} V at {moment:g} s, past the {limit:g} V of the linear range")
        moments.append(moment)
        samples.append(value)
    if len(samples) < 3:
        raise MeasureError("the stretch holds too few samples away from the clock edges")
    return fit_slope(moments, samples)


# ------------------------------------------------------------------------------
# Clipping of v_d
# ------------------------------------------------------------------------------

def rail_level(times, values, share=0.1, flat=0.02):
    """Level at which a ramp that runs into a rail ends: the mean over the last share of the record.

    The ramp must have flattened there, to less than flat times its mean slope before it.
    """
    if len(times) < 10:
        raise MeasureError("the ramp has too few points for its rail")
    start = times[-1] - share * (times[-1] - times[0])
    tail = [(time, value) for time, value in zip(times, values) if time >= start]
    if len(tail) < 3:
        raise MeasureError("the end of the ramp has too few points")
    tail_slope = fit_slope([time for time, _ in tail], [value for _, value in tail])
    mean_slope = (tail[0][1] - values[0]) / (tail[0][0] - times[0])
    if mean_slope == 0 or abs(tail_slope) > flat * abs(mean_slope):
        raise MeasureError("the ramp does not flatten at a rail before the end of the record")
    return sum(value for _, value in tail) / len(tail)


# ------------------------------------------------------------------------------
# Temperature profile
# ------------------------------------------------------------------------------

def read_profile(path):
    """Segments (seconds, first C, last C) of a profile file: hours, first and last temperature a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    segments = []
    for number, line in enumerate(lines, start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not 3")
        try:
            hours, first, last = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path} line {number} is not three numbers") from None
        if not all(math.isfinite(value) for value in (hours, first, last)) or hours <= 0:
            raise MeasureError(f"{path} line {number} needs a positive duration and finite temperatures")
        if min(first, last) <= -KELVIN:
            raise MeasureError(f"{path} line {number} is below absolute zero")
        segments.append((3600 * hours, first, last))
    if not segments:
        raise MeasureError(f"{path} holds no segment")
    return segments


def segment_charge(seconds, first_c, last_c, energy_ev, current_25):
    """Closed-form charge of the Arrhenius current over a segment linear in 1/T."""
    scale = energy_ev / BOLTZMANN_EV
    first, last = 1 / (first_c + KELVIN), 1 / (last_c + KELVIN)
    exponent = scale * (last - first)
    start = arrhenius_current(first_c, energy_ev, current_25)
    if abs(exponent) < 1e-9:
        return seconds * start * (1 - exponent / 2)
    return seconds * start * -math.expm1(-exponent) / exponent


def profile_count(segments, energy_ev, current_25, packet_charge):
    """Packets that the closed-form charge of the whole profile makes."""
    if not packet_charge > 0:
        raise MeasureError("the packet charge must be positive")
    return sum(segment_charge(*segment, energy_ev, current_25) for segment in segments) / packet_charge


def inverse_midpoint(first_c, last_c, share):
    """Temperature at share of the way from first to last, linear in 1/T."""
    first, last = 1 / (first_c + KELVIN), 1 / (last_c + KELVIN)
    return 1 / (first + share * (last - first)) - KELVIN


def profile_stretches(segments, compression, longest):
    """(compressed seconds, C) of each stretch that the clocked model runs.

    A held segment is one stretch. A ramp is split into equal parts of at most longest seconds,
    each at the temperature of its midpoint in 1/T.
    """
    if not (0 < compression <= 1 and longest > 0):
        raise MeasureError("the compression must lie in (0, 1] and the longest stretch be positive")
    if not segments:
        raise MeasureError("the profile holds no segment")
    stretches = []
    for seconds, first, last in segments:
        parts = 1 if first == last else math.ceil(seconds / longest)
        for part in range(parts):
            stretches.append((compression * seconds / parts, inverse_midpoint(first, last, (part + 0.5) / parts)))
    return stretches


def count_error_pct(raw_count, compression, expected):
    """Signed error of a count taken in compressed time against the expected count, in percent."""
    if not (0 < compression <= 1 and expected > 0):
        raise MeasureError("the compression must lie in (0, 1] and the expected count be positive")
    if raw_count < 0:
        raise MeasureError("a count cannot be negative")
    return 100 * (raw_count / compression / expected - 1)


def compression_for(stretches, expected_count, least, aim_pct):
    """Simulated share of profile time at which one packet a stretch is aim_pct of the count, or least."""
    if not (stretches > 0 and expected_count > 0 and 0 < least <= 1 and aim_pct > 0):
        raise MeasureError("a compression needs stretches, an expected count, a share in (0, 1] and an aim")
    needed = 100 * stretches / (aim_pct * expected_count)
    if needed > 1:
        raise MeasureError(f"the profile's count of {expected_count:g} is too small for {stretches} stretches")
    return max(least, needed)


def quantisation_pct(stretches, raw_count):
    """Bound of the count's quantisation, one packet a stretch, in percent of the count."""
    if raw_count <= 0:
        raise MeasureError("the model counted no packet")
    return 100 * stretches / raw_count


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def sink_charge_range(figures):
    """Smallest and largest of the sump sink's charges at -20, 25 and 70 C."""
    charges = [figures[f"q_snk_{key}_fc"] for key in ("m20", "25", "70")]
    return min(charges), max(charges)


def read_figures(text, names, source):
    """The "name = number" lines of text whose names are asked for; each must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasureError(f"{source} prints {match.group(1)} twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: {match.group(1)} = '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source} does not print {', '.join(missing)}")
    return found
