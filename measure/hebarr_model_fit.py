# ==============================================================================
# hebarr_model_fit.py    Model parameters and the model's figures
# ==============================================================================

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
    return -switching, inconsistent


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


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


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
