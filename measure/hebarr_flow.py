# ==============================================================================
# hebarr_flow.py    Figures from the routed logic's reports
# ==============================================================================

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from hebarr_measure import MeasureError

FLOW_RESULTS = Path("build/flow/results/ihp-sg13g2/hebarr_logic/base")
FLOW_REPORTS = Path("build/flow/reports/ihp-sg13g2/hebarr_logic/base")

# Files that the routed database is built from, relative to the project root
FLOW_SOURCES = ["rtl/hebarr_sequencer.sv", "rtl/hebarr_counter.sv", "rtl/hebarr_select.sv", "rtl/hebarr_logic.sv",
                "flow/config.mk", "flow/constraint.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl"]

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|INF|nan|NaN)"

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def finite(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {word}, so nothing was timed or measured")
    return value


def single(text, pattern, what):
    """The one value that a pattern with one group finds in a log."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise MeasureError(f"no {what} in the log")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} values of {what} in the log, not one")
    return finite(found[0], what)


# ------------------------------------------------------------------------------
# Built database
# ------------------------------------------------------------------------------

def built_files(root, names):
    """Paths of the flow's outputs, each present and newer than every source."""
    root = Path(root)
    paths = [root / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing; run make flow")
    oldest = min(path.stat().st_mtime for path in paths)
    for source in FLOW_SOURCES:
        if not (root / source).is_file():
            raise MeasureError(f"{source} missing")
        if (root / source).stat().st_mtime > oldest:
            raise MeasureError(f"{source} is newer than the routed database; run make flow")
    return paths


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def worst_slacks(text):
    """Setup and hold slack (ns) from report_worst_slack -max and -min."""
    setup = single(text, rf"^worst slack max {NUMBER}\s*$", "setup slack")
    hold = single(text, rf"^worst slack min {NUMBER}\s*$", "hold slack")
    return setup, hold


def setup_problems(text, begin="check_setup begin", end="check_setup end"):
    """Lines that check_setup printed between two markers; none is clean."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError("the check_setup markers are missing from the log")
    inside = text[text.index(begin) + len(begin):text.index(end)]
    return [line.strip() for line in inside.splitlines() if line.strip()]


def worst(values):
    """The lowest value over corners, of a dictionary that holds at least two."""
    if len(values) < 2:
        raise MeasureError(f"only {len(values)} corner(s) to compare")
    return min(values.values())


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def marker_count(text, category="DRC"):
    """Markers of one category that the detailed router left in the database."""
    if re.search(rf"^markers {category} missing\s*$", text, re.M):
        raise MeasureError(f"the database holds no {category} markers, so it was never checked")
    return int(single(text, rf"^markers {category} (\d+)\s*$", f"{category} marker count"))


def antenna_violations(text):
    """Net plus pin violations from check_antennas."""
    nets = single(text, rf"ANT-0002\] Found {NUMBER} net violations", "antenna net violations")
    pins = single(text, rf"ANT-0001\] Found {NUMBER} pin violations", "antenna pin violations")
    return int(nets + pins)


def klayout_items(text):
    """Rule items and density items of a KLayout report database.

    Density and coverage rules hold for the assembled chip with its fill, so
    they are counted apart from the rules that a block must meet.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"the KLayout report cannot be read: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise MeasureError("the KLayout report holds no categories or items")

    descriptions = {}

    def collect(node, prefix):
        for category in node.findall("category"):
            name = prefix + (category.findtext("name") or "")
            descriptions[name] = category.findtext("description") or ""
            children = category.find("categories")
            if children is not None:
                collect(children, name + ".")

    collect(categories, "")
    rules = density = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise MeasureError(f"item of unknown rule '{name}' in the KLayout report")
        if re.search(r"density|coverage", descriptions[name], re.I):
            density += 1
        else:
            rules += 1
    return rules, density


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power_groups(text):
    """Internal, switching, leakage and total power (W) of each group of report_power."""
    rows = {}
    for group in POWER_GROUPS + ("Total",):
        found = re.findall(rf"^{group}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} rows of group {group} in the power report, not one")
        rows[group] = [finite(word, f"{group} power") for word in found[0]]
    for group, (internal, switching, leakage, total) in rows.items():
        if min(internal, switching, leakage) < 0 or not math.isclose(internal + switching + leakage, total,
                                                                    rel_tol=0.01, abs_tol=1e-13):
            raise MeasureError(f"the {group} row of the power report does not add up")
    for column in range(4):
        parts = sum(rows[group][column] for group in POWER_GROUPS)
        if not math.isclose(parts, rows["Total"][column], rel_tol=0.01, abs_tol=1e-13):
            raise MeasureError("the groups of the power report do not add up to its total")
    return rows


def instance_power(text, pattern):
    """Summed internal, switching, leakage and total power (W) of the instances that
    a report_power -instances table lists, and their number; every name must match."""
    rows = re.findall(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)\s*$", text, re.M)
    if not rows:
        raise MeasureError("the instance power report lists no instance")
    sums = [0.0] * 4
    for row in rows:
        if not re.fullmatch(pattern, row[4]):
            raise MeasureError(f"instance {row[4]} in the report is not of the kind asked for")
        for column in range(4):
            sums[column] += finite(row[column], f"power of {row[4]}")
    return sums, len(rows)
