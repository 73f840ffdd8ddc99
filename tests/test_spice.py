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


def test_clock_bound_is_gated_to_near_balanced_decisions():
    # a 50 ns window from each rising edge, and an oscillator of 1.8 ns with
    # 0.45 ns edges, whose corners fall every 0.45 ns
    text = (ROOT / "benches" / "include" / "clock.inc").read_text()
    assert "pulse(0 1 7.62939453125u 0.1n 0.1n 50n 30.517578125u)" in text
    assert "abs(v(edge_input)) < 10m" in text
    model = text[text.index(".model edge_oscillator"):].replace("\n+", " ")
    frequency = float(model.split("freq_array=[")[1].split("]")[0].split()[1])
    corner = 1 / frequency / 4
    assert corner == pytest.approx(0.45e-9, rel=1e-6)
    assert "rise_time=0.45n fall_time=0.45n" in model and "duty_cycle=0.5" in model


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
