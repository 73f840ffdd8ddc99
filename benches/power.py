#!/usr/bin/env python3
# ==============================================================================
# power.py    Analog power with the loop running, plus routed logic
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_flow as flow  # noqa: E402
import hebarr_measure as measure  # noqa: E402
import hebarr_power as power  # noqa: E402
import hebarr_spice as spice  # noqa: E402
from hebarr_measure import MeasureError  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# Whole clock periods averaged, from the clock edge that starts the first
# packet after clear falls, so that the window holds a packet at every corner
WINDOW_PERIODS = 32

# ------------------------------------------------------------------------------
# Logic activity
# ------------------------------------------------------------------------------

# One packet in 8 periods at every corner, at or above the loop's own rate
# (about one in 100 periods at typical and one in 8 or 9 at fast_hot), which
# keeps the typical figure comparable with earlier runs. Activities are
# transitions a clk period. clk itself toggles twice a period from its clock
# definition. below is high for one period in 8, and the gated count clock
# pulses once in 8 periods, high for half a period. Count bit k toggles once in
# 2^k packets. limit, ea_sel and rst_n are static, ea_sel at the default code.
# Every other net takes what OpenSTA propagates from these.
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
set_power_activity -input_ports {{ea_sel[*]}} -activity 0 -duty 0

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


def analog_power(folder, vdd):
    header, netlist = spice.sign_off_files()
    spice.copy_sequencer(folder)
    cpu, _ = spice.run_all(folder, {"power": spice.frame(spice.template("power.sp"), header, netlist)})
    table = measure.read_table(folder / "power.txt")
    figures = power.analog_power(table, WINDOW_PERIODS, vdd / 2)
    figures["cpu"] = cpu["power"]
    return figures


def logic_power(folder, lib):
    odb, spef = flow.built_files(ROOT, [flow.FLOW_RESULTS / "6_final.odb", flow.FLOW_RESULTS / "6_final.spef"])
    script = folder / "logic_power.tcl"
    script.write_text(LOGIC.format(odb=odb, lib=lib, sdc=ROOT / "flow/constraint.sdc", spef=spef,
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


def corner():
    try:
        return (os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run the bench through signoff") from None
    except ValueError as error:
        raise MeasureError(f"corner supply or temperature unreadable: {error}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    process, vdd, temp = corner()
    lib, lib_vdd, lib_temp = power.nearest_liberty(KIT_LIB, process, vdd, temp)
    analog = analog_power(folder, vdd)
    groups, fill_power, fill_cells = logic_power(folder, lib)
    internal, switching, leakage, total = (1e9 * value for value in groups["Total"])
    analog_nw = 1e9 * (analog["supply"] + analog["bias"])
    print(f"logic Liberty {lib.name}")
    figures = {
        "window_begin_us": 1e6 * analog["begin"],
        "window_periods": WINDOW_PERIODS,
        "packets_in_window": analog["packets"],
        "analog_cpu_s": analog["cpu"],
        "supply_nw": 1e9 * analog["supply"],
        "largest_half_period_nw": 1e9 * analog["largest_half_period"],
        "bias_nw": 1e9 * analog["bias"],
        "analog_nw": analog_nw,
        "liberty_vdd": lib_vdd,
        "liberty_temp_c": lib_temp,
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
