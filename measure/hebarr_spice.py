# ==============================================================================
# hebarr_spice.py    Deck framing and log checks of the command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from hebarr_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
ANALOG = ROOT / "cells" / "hebarr_analog.sp"
COMPILED_SEQUENCER = ROOT / "build" / "rtl" / "hebarr_sequencer.vvp"

# A failed gmin stepping that source stepping rescues leaves 1 pS from every
# node to ground for the whole run, and a transient operating point leaves the
# latches metastable, so both void a run as an error does.
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|mismatched|"
                    r"unable to open|undefined parameter|no such command|"
                    r"gmin stepping failed|source stepping failed|transient op started", re.I | re.M)


def log_problems(text):
    """Lines of an ngspice log that void its run."""
    return [match.group(0).strip() for match in ERRORS.finditer(text)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def analog_netlist():
    """hebarr_analog without its includes, since the sign-off netlist holds its cells."""
    return "\n".join(line for line in ANALOG.read_text().split("\n") if not line.startswith(".include"))


def included(line):
    """Text of a bench include named as benches/include/NAME from the project's root."""
    path = ROOT / line.split()[1]
    if path.parent != ROOT / "benches" / "include":
        raise MeasureError(f"'{line}' does not name a file in benches/include")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    # ngspice lowercases a d_cosim sim_args path, so the compiled sequencer is
    # copied beside the deck and named without a folder.
    return text.replace("$ROOT/build/rtl/", "")


def frame(template, header, netlist, edit=None):
    """A bench template as a deck of the sign-off run.

    The title line stays first, the sign-off header and netlist follow it, the
    analog top level stands in for its include, other cell includes go, and
    bench includes are inlined. edit(line) may return a list of lines that
    replace a template line, or None to keep it.
    """
    lines = template.split("\n")
    body = []
    placed = False
    for line in lines[1:]:
        replaced = edit(line) if edit else None
        if replaced is not None:
            body += replaced
        elif line.startswith(".include ../cells/hebarr_analog.sp"):
            body.append(analog_netlist())
            placed = True
        elif line.startswith(".include ../cells/"):
            continue
        elif line.startswith(".include benches/include/"):
            body.append(included(line))
        else:
            body.append(line)
    if not placed and ".include ../cells/" in template:
        raise MeasureError("the template includes cells but not the analog top level")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body) + "\n"


def template(name):
    path = ROOT / "benches" / name
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def sign_off_files():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run the bench through signoff") from None


def copy_sequencer(folder):
    """The compiled sequencer beside the decks, for d_cosim."""
    if not COMPILED_SEQUENCER.exists():
        raise MeasureError(f"{COMPILED_SEQUENCER.relative_to(ROOT)} is missing; run make rtl")
    (Path(folder) / COMPILED_SEQUENCER.name).write_bytes(COMPILED_SEQUENCER.read_bytes())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Run:
    """One ngspice run in batch mode, started in folder with its deck and log named after it."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.name = name
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def finish(self):
        """(CPU seconds, log text); a non-zero exit or a voiding log line raises."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        text = self.log_path.read_text(errors="replace")
        problems = log_problems(text)
        if self.process.returncode or problems:
            raise MeasureError(f"the {self.name} run failed (exit {self.process.returncode}): "
                               f"{'; '.join(problems[:3]) or 'no error line'}, see {self.log_path}")
        return usage.ru_utime + usage.ru_stime, text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def run_all(folder, decks):
    """Start every deck of decks (name to text) at once, wait for all, and return their CPU seconds and logs.

    Every run is waited for, and the first failure is raised after the rest have ended.
    """
    runs = [Run(folder, name, text) for name, text in decks.items()]
    cpu, logs, failures = {}, {}, []
    for run in runs:
        try:
            cpu[run.name], logs[run.name] = run.finish()
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        raise MeasureError("; ".join(failures))
    return cpu, logs


# ------------------------------------------------------------------------------
# Deck benches
# ------------------------------------------------------------------------------

def main(arguments):
    """Fails a deck bench's run whose log holds a voiding line; for a post script."""
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        print(f"hebarr_spice.py: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    problems = log_problems(text)
    if problems:
        print(f"hebarr_spice.py: {log}: {'; '.join(problems[:3])}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
