# ==============================================================================
# test_spice.py    Deck framing and log checks of the command benches
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_spice as spice  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

CLEAN = """Circuit: bench
Note: Starting dynamic gmin stepping
Dynamic gmin stepping completed
Initial Transient Solution
"""


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

def test_clean_log_passes():
    assert spice.log_problems(CLEAN) == []


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: Transient op failed, timestep too small",
    "Error on line 12 or its substitute:",
])
def test_voiding_lines_are_found(line):
    assert spice.log_problems(CLEAN + line + "\n")


def test_completed_source_stepping_alone_passes():
    # Source stepping after a clean gmin stepping is never reached, so this
    # line alone says nothing; its failed gmin line is what voids a run.
    assert spice.log_problems(CLEAN + "Source stepping completed\n") == []


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

TEMPLATE = """Hebarr test bench
.include ../cells/hebarr_analog.sp
.include ../cells/hebarr_comparator.sp
.include benches/include/clock.inc
Vdd vdd 0 {vdd}
.end
"""


def test_frame_orders_header_netlist_and_analog():
    deck = spice.frame(TEMPLATE, "/h/header.spice", "/h/net.spice").split("\n")
    assert deck[0] == "Hebarr test bench"
    assert deck[1] == '.include "/h/header.spice"'
    assert deck[2] == '.include "/h/net.spice"'
    text = "\n".join(deck)
    assert ".subckt hebarr_analog" in text
    assert ".include ../cells/" not in text and "hebarr_core.sp" not in text
    assert "Aedge_steps" in text and "Vclk" in text


def test_frame_applies_edits():
    deck = spice.frame(TEMPLATE, "h", "n", lambda line: ["Vdd vdd 0 1.0"] if line.startswith("Vdd") else None)
    assert "Vdd vdd 0 1.0" in deck and "Vdd vdd 0 {vdd}" not in deck


def test_frame_refuses_cells_without_the_top_level():
    with pytest.raises(MeasureError):
        spice.frame("title\n.include ../cells/hebarr_core.sp\n.end\n", "h", "n")


def test_frame_refuses_an_include_outside_the_bench_folder():
    with pytest.raises(MeasureError):
        spice.frame("title\n.include benches/include/../whole.sp\n.end\n", "h", "n")


def test_frame_refuses_a_missing_include():
    with pytest.raises(MeasureError):
        spice.frame("title\n.include benches/include/missing.inc\n.end\n", "h", "n")


CLOCK_DECK = """clock step bound test
.param vdd=1.2
.include {include}
Rload clk 0 1G
Bedge_input edge_input 0 v = pwl(time, 0, 0, 68u, 0, 68.001u, 20m, 100u, 20m, 100.001u, -5m, 200u, -5m)
.control
tran 1u 130u 0
wrdata steps.txt v(clk)
.endc
.end
"""

CLOCK_PERIOD = 2.0 ** -15
FIRST_EDGE = 7.62939453125e-6


def longest_steps(times, begin, end):
    """Longest time step that starts within each period's stretch [edge + begin, edge + end)."""
    longest = {}
    for here, after in zip(times, times[1:]):
        period, phase = divmod(here - FIRST_EDGE, CLOCK_PERIOD)
        if here >= FIRST_EDGE and begin <= phase < end:
            longest[int(period)] = max(longest.get(int(period), 0.0), after - here)
    return longest


def test_clock_bound_holds_short_steps_only_at_near_balanced_decisions(tmp_path):
    # edge_input is 0 for the first two rising edges, 20 mV for the next two and
    # -5 mV for the fifth
    (tmp_path / "clock.sp").write_text(CLOCK_DECK.format(include=ROOT / "benches" / "include" / "clock.inc"))
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    times = [float(line.split()[0]) for line in (tmp_path / "steps.txt").read_text().splitlines()]
    inside = longest_steps(times, 0.0, 50e-9)
    assert sorted(inside) == [0, 1, 2, 3, 4]
    for period in (0, 1, 4):
        assert inside[period] <= 0.5e-9, period
    for period in (2, 3):
        assert inside[period] > 5e-9, period
    after = longest_steps(times, 60e-9, 1e-6)
    for period in (0, 1, 4):
        assert after[period] > 5e-9, period


def test_clocked_benches_define_the_bound_input():
    for name in ("whole.sp", "power.sp", "comparator.sp", "model_offset.sp", "model_ramp.sp"):
        text = (ROOT / "benches" / name).read_text()
        assert ".include benches/include/clock.inc" in text, name
        assert "Bedge_input edge_input 0 v =" in text, name


# ------------------------------------------------------------------------------
# Deck-bench post check
# ------------------------------------------------------------------------------

def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "hebarr_spice.py"), str(folder)],
                          capture_output=True, text=True)


def test_post_passes_a_clean_run(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    assert post(tmp_path).returncode == 0


def test_post_fails_a_failed_stepping(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN + "Warning: Dynamic gmin stepping failed\nSource stepping completed\n")
    result = post(tmp_path)
    assert result.returncode == 1 and "gmin stepping failed" in result.stderr


def test_post_fails_a_missing_log(tmp_path):
    assert post(tmp_path).returncode == 1
