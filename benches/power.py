#!/usr/bin/env python3
# ==============================================================================
# power.py    Analog transient power plus routed logic power
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_flow as flow  # noqa: E402
import hebarr_spice as spice  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

TYPICAL_LIB = (Path(os.environ.get("PDK_ROOT", "/nonexistent"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# ------------------------------------------------------------------------------
# Logic activity
# ------------------------------------------------------------------------------

# One packet in 8 periods. Activities are transitions a clk period. clk itself
# toggles twice a period from its clock definition. below is high for one
# period in 8, and the gated count clock pulses once in 8 periods, high for
# half a period. Count bit k toggles once in 2^k packets. limit and rst_n are
# static. Every other net takes what OpenSTA propagates from these.
PACKET_PERIODS = 8

LOGIC = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

set_power_activity -input_ports below      -activity {below} -duty {below_duty}
set_power_activity -input_ports rst_n      -activity 0 -duty 1
set_power_activity -input_ports {{limit[*]}} -activity 0 -duty 0.5

set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
puts "clock gates [llength $gates]"
set_power_activity -pins [get_pins -of_objects $gates -filter "direction == output"] \\
  -activity {below} -duty {gated_duty}

set registers 0
foreach cell [get_cells *] {{
  if {{[regexp {{^counter\\.count\\[([0-9]+)\\]}} [get_full_name $cell] -> bit]}} {{
    set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \\
      -activity [expr {{{packet} / pow(2, $bit)}}] -duty 0.5
    incr registers
  }}
}}
puts "count registers $registers"

report_power -digits 6
puts "fill begin"
report_power -instances [get_cells -filter "ref_name =~ sg13g2_fill*" *] -digits 6
puts "fill end"
exit
"""


def analog_power(folder):
    header, netlist = spice.sign_off_files()
    _, logs = spice.run_all(folder, {"power": spice.frame(spice.template("power.sp"), header, netlist)})
    text = logs["power"]
    return (flow.single(text, rf"^analog_nw\s*=\s*{flow.NUMBER}\s*$", "analog_nw"),
            flow.single(text, rf"^bias_nw\s*=\s*{flow.NUMBER}\s*$", "bias_nw"))


def logic_power(folder):
    odb, spef = flow.built_files(ROOT, [flow.FLOW_RESULTS / "6_final.odb", flow.FLOW_RESULTS / "6_final.spef"])
    if not TYPICAL_LIB.is_file():
        raise MeasureError(f"{TYPICAL_LIB} missing")
    script = folder / "logic_power.tcl"
    script.write_text(LOGIC.format(odb=odb, lib=TYPICAL_LIB, sdc=ROOT / "flow/constraint.sdc", spef=spef,
                                   below=2 / PACKET_PERIODS, below_duty=1 / PACKET_PERIODS,
                                   gated_duty=0.5 / PACKET_PERIODS, packet=1 / PACKET_PERIODS))
    log = folder / "logic_power.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode or "[ERROR" in text:
        raise MeasureError(f"openroad failed (exit {result.returncode}), see {log}")
    if flow.single(text, r"^clock gates (\d+)\s*$", "clock gate count") != 1:
        raise MeasureError("the routed logic does not hold exactly one sg13g2_lgcp_1")
    if flow.single(text, r"^count registers (\d+)\s*$", "count register count") != 40:
        raise MeasureError("the routed logic does not hold 40 count registers")
    if text.count("fill begin") != 1 or text.count("fill end") != 1:
        raise MeasureError("the fill report is missing from the log")
    summary, fill = text.split("fill begin")
    fill = fill.split("fill end")[0]
    groups = flow.power_groups(summary)
    fill_power, fill_cells = flow.instance_power(fill, r"FILLER_\S+")
    return groups, fill_power, fill_cells


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    analog_nw, bias_nw = analog_power(folder)
    groups, fill_power, fill_cells = logic_power(folder)
    internal, switching, leakage, total = (1e9 * value for value in groups["Total"])
    figures = {
        "analog_nw": analog_nw,
        "bias_nw": bias_nw,
        "logic_internal_nw": internal,
        "logic_switching_nw": switching,
        "logic_leakage_nw": leakage,
        "logic_clock_nw": 1e9 * groups["Clock"][3],
        "logic_fill_nw": 1e9 * fill_power[3],
        "fill_cells": fill_cells,
        "logic_nw": total,
        "total_nw": analog_nw + total,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        sys.exit(1)
