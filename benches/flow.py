#!/usr/bin/env python3
# ==============================================================================
# flow.py    Routing violations and slack of the routed logic
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_flow as flow  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner a session, because OpenSTA mixes the latencies of several
# corners in one session. The derate is set again after the SDC, because the
# figures are defined at 5% whatever the SDC holds.
SESSION = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min -digits 4
"""

VIOLATIONS = """\
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category == "NULL" || $category == ""} {
  puts "markers DRC missing"
} else {
  puts "markers DRC [$category getMarkerCount]"
}
check_antennas
puts "clock gates [llength [get_cells -filter "ref_name == sg13g2_lgcp_1" *]]"
"""


def openroad(folder, name, script):
    path = folder / f"{name}.tcl"
    path.write_text(script + "exit\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode or "[ERROR" in text:
        raise MeasureError(f"openroad {name} failed (exit {result.returncode}), see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    odb, spef, lyrdb = flow.built_files(ROOT, [flow.FLOW_RESULTS / "6_final.odb",
                                               flow.FLOW_RESULTS / "6_final.spef",
                                               flow.FLOW_REPORTS / "6_drc.lyrdb"])
    for lib in CORNERS.values():
        if not lib.is_file():
            raise MeasureError(f"{lib} missing")

    setup, hold = {}, {}
    for corner, lib in CORNERS.items():
        script = SESSION.format(odb=odb, lib=lib, sdc=ROOT / "flow/constraint.sdc", spef=spef)
        if corner == "slow":
            script += VIOLATIONS
        text = openroad(folder, f"timing_{corner}", script)
        problems = flow.setup_problems(text)
        if problems:
            raise MeasureError(f"check_setup at {corner}: {'; '.join(problems[:3])}")
        setup[corner], hold[corner] = flow.worst_slacks(text)
        if corner == "slow":
            route = flow.marker_count(text, "DRC")
            antenna = flow.antenna_violations(text)
            # Synthesis must keep the count clock gate of the RTL
            if flow.single(text, r"^clock gates (\d+)\s*$", "clock gate count") != 1:
                raise MeasureError("the routed logic does not hold exactly one sg13g2_lgcp_1")

    rules, density = flow.klayout_items(lyrdb.read_text(errors="replace"))

    figures = {
        "route_drc": route,
        "antenna_violations": antenna,
        "klayout_rule_items": rules,
        "klayout_density_items": density,
        "violations": route + antenna + rules,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    figures["setup_slack_ns"] = flow.worst(setup)
    figures["hold_slack_ns"] = flow.worst(hold)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
