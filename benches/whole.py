#!/usr/bin/env python3
# ==============================================================================
# whole.py    Whole-circuit bench at -20, 25 and 70 C
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import post  # noqa: E402

CLOCK_HZ = 32768

# Count bit that ends each run: two packets in the cold, four where they come fast
STOP_BIT = {"m20": "stop1", "25": "stop2", "70": "stop2"}

# I_DIV at about +3 sigma of divider mismatch (6.5% sigma/mean), for a run
# outside CI with HEBARR_IDIV_PLUS3SIGMA=1. A 0.2/8 um copy of the 2/8 um output
# device adds 20.2% of I_DIV on sump at fast_hot and 70 C, twice its width
# ratio because of the narrow-width effect.
PLUS3SIGMA = """
Xplus_source  plus_drain xdut.xcore.xdivider.g1 vdd        vdd        sg13_lv_pmos w=0.2u  l=8u   as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xplus_cascode xdut.sump  xdut.xcore.xdivider.g1 plus_drain plus_drain sg13_lv_pmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
"""

# At fast_hot the packet sink outruns the integrator OTA, the summing nodes leave
# virtual ground during each packet, and under the default reltol the run
# stalls a few microseconds after the packet ends. Those runs keep reltol 1e-4.
TIGHT_CORNERS = {"fast_hot": ".option reltol=1e-4"}

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|mismatched|"
                    r"unable to open|undefined parameter|no such command", re.I | re.M)


def deck(template, analog, header, netlist, key):
    """One temperature's deck: the sign-off header and cells, then the bench."""
    lines = template.split("\n")
    body = []
    for line in lines[1:]:
        if line.startswith(".include ../cells/"):
            body.append(analog)
        elif line.startswith(".include include/"):
            # ngspice lowercases the sim_args path, so the compiled sequencer is
            # copied beside the deck and named without a folder.
            included = (ROOT / "benches" / line.split()[1]).read_text()
            body.append(included.replace("$ROOT/build/rtl/", ""))
        elif line.startswith("stop when"):
            body.append(line.replace("stop1", STOP_BIT[key]))
        elif line.startswith("xdut ") and os.environ.get("HEBARR_IDIV_PLUS3SIGMA") == "1":
            body += [line, PLUS3SIGMA]
        elif line.startswith(".param bench_temp"):
            body.append(f".param bench_temp = {post.TEMPERATURES[key]:g}")
        elif line.startswith(".control"):
            body += [TIGHT_CORNERS.get(os.environ.get("SIGNOFF_CORNER"), ""), line, f"set temp = {post.TEMPERATURES[key]:g}"]
        else:
            body.append(line.replace("whole.txt", f"whole_{key}.txt"))
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    template = (ROOT / "benches" / "whole.sp").read_text()
    analog = "\n".join(line for line in (ROOT / "cells" / "hebarr_analog.sp").read_text().split("\n")
                       if not line.startswith(".include"))
    compiled = ROOT / "build" / "rtl" / "hebarr_sequencer.vvp"
    if not compiled.exists():
        print("whole.py: build/rtl/hebarr_sequencer.vvp is missing; run make rtl", file=sys.stderr)
        return 1
    shutil.copy(compiled, folder / compiled.name)

    runs = {}
    for key in post.TEMPERATURES:
        path = folder / f"whole_{key}.sp"
        path.write_text(deck(template, analog, header, netlist, key))
        log = open(folder / f"whole_{key}.log", "w")
        runs[key] = (subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)

    failed = False
    cpu = {}
    for key, (process, log) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[key] = usage.ru_utime + usage.ru_stime
        text = (folder / f"whole_{key}.log").read_text(errors="replace")
        problems = [match.group(0) for match in ERRORS.finditer(text)]
        if process.returncode or problems:
            print(f"whole.py: the run at {key} failed (exit {process.returncode}): {'; '.join(problems[:3])}", file=sys.stderr)
            failed = True
        print(f"cpu_{key}_s = {cpu[key]:.4g}")
    if failed:
        return 1
    for key in post.TEMPERATURES:
        simulated = post.measure.read_table(folder / f"whole_{key}.txt")["time"][-1]
        print(f"cpu_per_period_{key}_ms = {1000 * cpu[key] / (simulated * CLOCK_HZ):.4g}")
    return post.main(["whole", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
