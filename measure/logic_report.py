# ==============================================================================
# logic_report.py    Results of the logic testbenches from their logs
# ==============================================================================

import re


class ReportError(ValueError):
    pass


CHECK = re.compile(r"^logic_tb: check (\S+) runs (\S+) failures (\S+)\s*$")
SUMMARY = re.compile(r"^logic_tb: summary checks (\S+) failures (\S+)\s*$")
PACKETS = re.compile(r"^logic_tb: packets (\S+) saturated_packets (\S+)\s*$")
RESET = re.compile(r"^reset_tb: summary samples (\S+) known_at_start (\S+) unknown_outputs (\S+)\s*$")

# Outputs of hebarr_logic: packet, clear, sel_n, count, alarm, overflow
LOGIC_OUTPUTS = 6


def count_field(word, what):
    if not re.fullmatch(r"\d+", word):
        raise ReportError(f"{what} is '{word}', not a count")
    return int(word)


def matches(pattern, text):
    return [found for found in (pattern.match(line) for line in text.splitlines()) if found]


def only(pattern, text, what):
    found = matches(pattern, text)
    if len(found) != 1:
        raise ReportError(f"the log holds {len(found)} {what} lines, not one")
    return found[0]


# ------------------------------------------------------------------------------
# Self-checking bench
# ------------------------------------------------------------------------------

def read_logic(text):
    """Checks, failures and packets of one run of hebarr_logic_tb."""
    checks = {}
    for found in matches(CHECK, text):
        name = found.group(1)
        if name in checks:
            raise ReportError(f"check {name} is reported twice")
        runs = count_field(found.group(2), f"the run count of {name}")
        failures = count_field(found.group(3), f"the failure count of {name}")
        # A check that never ran is reported as one failure
        if runs == 0 and failures == 0:
            raise ReportError(f"check {name} never ran and is not counted as failed")
        if failures > max(runs, 1):
            raise ReportError(f"check {name} failed {failures} times in {runs} runs")
        checks[name] = (runs, failures)
    if not checks:
        raise ReportError("the log reports no checks")

    summary = only(SUMMARY, text, "summary")
    total = count_field(summary.group(1), "the check total")
    failed = count_field(summary.group(2), "the failure total")
    if total != sum(runs for runs, _ in checks.values()):
        raise ReportError(f"the summary counts {total} checks, the check lines {sum(r for r, _ in checks.values())}")
    if failed != sum(failures for _, failures in checks.values()):
        raise ReportError(f"the summary counts {failed} failures, the check lines "
                          f"{sum(f for _, f in checks.values())}")
    if total == 0:
        raise ReportError("no check ran")

    packets = only(PACKETS, text, "packet")
    return {
        "checks": total,
        "failures": failed,
        "by_check": checks,
        "packets": count_field(packets.group(1), "the packet count"),
        "saturated_packets": count_field(packets.group(2), "the saturated packet count"),
    }


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def read_reset(text):
    """Samples and unknown outputs of one run of hebarr_logic_reset_tb."""
    summary = only(RESET, text, "reset summary")
    samples = count_field(summary.group(1), "the sample count")
    known = count_field(summary.group(2), "the count of registers known at the start")
    unknown = count_field(summary.group(3), "the unknown output count")
    if samples == 0:
        raise ReportError("the reset test sampled no clock edge")
    if known:
        raise ReportError(f"{known} registers start known, so the reset test cannot show their reset")
    if unknown > LOGIC_OUTPUTS:
        raise ReportError(f"{unknown} unknown outputs, but hebarr_logic has {LOGIC_OUTPUTS}")
    return {"samples": samples, "unknown_outputs": unknown}


def total(results, key):
    """Sum of one figure over the cases' results."""
    if not results:
        raise ReportError("no case was run")
    return sum(result[key] for result in results)
