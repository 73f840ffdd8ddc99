# ==============================================================================
# test_flow.py    Known-answer tests of the routed logic's figures
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_flow as flow  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

SLACKS = """\
[INFO ORD-0030] Using 1 thread(s).
worst slack max 10258.6934
worst slack min -0.0412
"""


def test_worst_slacks_known_answer():
    assert flow.worst_slacks(SLACKS) == (10258.6934, -0.0412)


def test_worst_slacks_keeps_sign():
    setup, hold = flow.worst_slacks(SLACKS.replace("-0.0412", "0.0412"))
    assert hold == 0.0412


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max INF\nworst slack min 0.2\n",
    "worst slack max 1.0\nworst slack min nan\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.2\n",
    "worst slack max 1.0x\nworst slack min 0.2\n",
    "",
])
def test_worst_slacks_rejects(text):
    with pytest.raises(MeasureError):
        flow.worst_slacks(text)


def test_worst_takes_lowest_in_both_orders():
    assert flow.worst({"slow": 0.30, "fast": 0.13}) == 0.13
    assert flow.worst({"slow": 0.13, "fast": 0.30}) == 0.13
    assert flow.worst({"slow": -0.2, "fast": 0.1}) == -0.2
    assert flow.worst({"slow": 0.1, "fast": -0.2}) == -0.2


def test_worst_needs_two_corners():
    with pytest.raises(MeasureError):
        flow.worst({"slow": 0.3})


def test_setup_problems():
    clean = "read_db x\ncheck_setup begin\ncheck_setup end\nworst slack max 1\n"
    assert flow.setup_problems(clean) == []
    dirty = "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n\ncheck_setup end\n"
    assert flow.setup_problems(dirty) == ["Warning: There are 2 unconstrained endpoints."]
    for text in ["check_setup begin\n", "check_setup end\ncheck_setup begin\n", ""]:
        with pytest.raises(MeasureError):
            flow.setup_problems(text)


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_marker_count():
    assert flow.marker_count("x\nmarkers DRC 3\n") == 3
    assert flow.marker_count("markers DRC 0\n") == 0
    for text in ["markers DRC missing\n", "no markers here\n", "markers DRC 1\nmarkers DRC 2\n"]:
        with pytest.raises(MeasureError):
            flow.marker_count(text)


ANTENNA = """\
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def test_antenna_violations():
    assert flow.antenna_violations(ANTENNA) == 5
    with pytest.raises(MeasureError):
        flow.antenna_violations(ANTENNA.split("\n")[0])
    with pytest.raises(MeasureError):
        flow.antenna_violations(ANTENNA.split("\n")[1])


def lyrdb(items, categories=None):
    categories = categories or """
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description><categories>
    <category><name>inner</name><description>Min. Metal1 notch</description></category>
  </categories></category>
  <category><name>M2.j/k</name><description>Global Metal2 density [%] = 35.00 .. 60.00</description></category>
  <category><name>AFil.g2/g3</name><description>Activ coverage ratio for any 800 x 800 um2</description></category>
"""
    rows = "".join(f"<item><category>'{name}'</category><values><value>box</value></values></item>" for name in items)
    return (f"<?xml version='1.0'?><report-database><categories>{categories}</categories>"
            f"<items>{rows}</items></report-database>")


def test_klayout_items_splits_density():
    assert flow.klayout_items(lyrdb(["M1.b", "M2.j/k", "M1.b.inner", "AFil.g2/g3"])) == (2, 2)
    assert flow.klayout_items(lyrdb(["M2.j/k"])) == (0, 1)
    assert flow.klayout_items(lyrdb([])) == (0, 0)


def test_klayout_items_rejects():
    with pytest.raises(MeasureError):
        flow.klayout_items(lyrdb(["M3.a"]))
    with pytest.raises(MeasureError):
        flow.klayout_items(lyrdb(["M1.b"])[:-40])
    with pytest.raises(MeasureError):
        flow.klayout_items("<report-database><categories/></report-database>")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.0000e-08 1.0000e-10 2.5000e-08 4.5100e-08  50.0%
Combinational        1.0000e-09 5.0000e-10 3.0000e-08 3.1500e-08  30.0%
Clock                8.0000e-09 5.0000e-09 4.0000e-09 1.7000e-08  20.0%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                2.9000e-08 5.6000e-09 5.9000e-08 9.3600e-08 100.0%
                          31.0%       6.0%      63.0%
"""


def test_power_groups_known_answer():
    groups = flow.power_groups(POWER)
    assert groups["Total"] == pytest.approx([29e-9, 5.6e-9, 59e-9, 93.6e-9], rel=1e-6)
    assert groups["Clock"] == pytest.approx([8e-9, 5e-9, 4e-9, 17e-9], rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("Total                2.9000e-08", "Total                5.8000e-08"),
    ("9.3600e-08 100.0%", "4.6800e-08 100.0%"),
    ("Clock                8.0000e-09", "Clock               -8.0000e-09"),
    ("Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%\n", ""),
    ("Sequential           2.0000e-08", "Sequential           nan"),
])
def test_power_groups_rejects(old, new):
    assert old in POWER
    with pytest.raises(MeasureError):
        flow.power_groups(POWER.replace(old, new))


FILL = """\
   Internal  Switching    Leakage      Total
      Power      Power      Power      Power (Watts)
--------------------------------------------
 0.0000e+00 0.0000e+00 1.0000e-12 1.0000e-12 FILLER_0_1
 0.0000e+00 0.0000e+00 2.0000e-12 2.0000e-12 FILLER_0_3
"""


def test_instance_power_sums():
    sums, count = flow.instance_power(FILL, r"FILLER_\S+")
    assert count == 2
    assert sums == pytest.approx([0, 0, 3e-12, 3e-12])


def test_instance_power_rejects():
    with pytest.raises(MeasureError):
        flow.instance_power(FILL.replace("FILLER_0_3", "hold12"), r"FILLER_\S+")
    with pytest.raises(MeasureError):
        flow.instance_power(FILL.split("---")[0], r"FILLER_\S+")


# ------------------------------------------------------------------------------
# Built database
# ------------------------------------------------------------------------------

def project(tmp_path):
    for source in flow.FLOW_SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("x")
        os.utime(tmp_path / source, (1000, 1000))
    built = tmp_path / "build" / "6_final.odb"
    built.parent.mkdir(parents=True)
    built.write_text("db")
    os.utime(built, (2000, 2000))
    return built


def test_built_files_fresh(tmp_path):
    built = project(tmp_path)
    assert flow.built_files(tmp_path, ["build/6_final.odb"]) == [built]


def test_built_files_stale_or_missing(tmp_path):
    project(tmp_path)
    os.utime(tmp_path / "rtl/hebarr_counter.sv", (3000, 3000))
    with pytest.raises(MeasureError, match="newer"):
        flow.built_files(tmp_path, ["build/6_final.odb"])
    with pytest.raises(MeasureError, match="missing"):
        flow.built_files(tmp_path, ["build/6_final.spef"])
