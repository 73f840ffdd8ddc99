#!/usr/bin/env python3
# ==============================================================================
# whole.py    Whole-circuit bench at -20, 25 and 70 C
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import hebarr_spice as spice  # noqa: E402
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


# The -20 C decks start the junction reference from nothing. With its nodeset
# the fast_hot deck failed gmin stepping there, and without it the 25 C deck
# did, on the drawn core of this layout.
JUNCTION_NODESET = (".nodeset v(xdut.vsb)", "+        v(xdut.vsh)")
NO_JUNCTION_NODESET = {"m20"}


def edits(key):
    """Template lines that one temperature's deck changes."""
    temp = post.TEMPERATURES[key]

    def edit(line):
        if key in NO_JUNCTION_NODESET and line.startswith(JUNCTION_NODESET):
            return []
        if line.startswith("stop when"):
            return [line.replace("stop1", STOP_BIT[key])]
        if line.startswith("xdut ") and os.environ.get("HEBARR_IDIV_PLUS3SIGMA") == "1":
            return [line, PLUS3SIGMA]
        if line.startswith(".param bench_temp"):
            return [f".param bench_temp = {temp:g}"]
        if line.startswith(".control"):
            return [TIGHT_CORNERS.get(os.environ.get("SIGNOFF_CORNER"), ""), line, f"set temp = {temp:g}"]
        if "whole.txt" in line:
            return [line.replace("whole.txt", f"whole_{key}.txt")]
        return None
    return edit


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        header, netlist = spice.sign_off_files()
        template = spice.template("whole.sp")
        spice.copy_sequencer(folder)
        decks = {f"whole_{key}": spice.frame(template, header, netlist, edits(key)) for key in post.TEMPERATURES}
        cpu, _ = spice.run_all(folder, decks)
    except post.measure.MeasureError as error:
        print(f"whole.py: {error}", file=sys.stderr)
        return 1
    for key in post.TEMPERATURES:
        seconds = cpu[f"whole_{key}"]
        simulated = post.measure.read_table(folder / f"whole_{key}.txt")["time"][-1]
        print(f"cpu_{key}_s = {seconds:.4g}")
        print(f"cpu_per_period_{key}_ms = {1000 * seconds / (simulated * CLOCK_HZ):.4g}")
    return post.main(["whole", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
