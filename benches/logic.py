# ------------------------------------------------------------------------------
# logic.py   Icarus testbench and reset test of the phase logic
# ------------------------------------------------------------------------------
"""Run as `python3 benches/logic.py [RTL ...]` from the project root.

Prints failures (self-checking testbench) and unknowns (reset test) as
"name = number", and exits non-zero when either cannot be run or read.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "phases.sv")]
TESTBENCHES = {
    "failures": os.path.join(ROOT, "benches", "logic", "phases_tb.sv"),
    "unknowns": os.path.join(ROOT, "benches", "logic", "reset_tb.sv"),
}
END_MARK = "end of testbench"


class LogicError(Exception):
    pass


def read_figure(output, name):
    """Return the one integer printed as "name = N" by a finished testbench."""
    if END_MARK not in output.splitlines():
        raise LogicError(f"testbench for {name} did not reach its end")
    values = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def run_testbench(testbench, sources, workdir, timeout=300):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for path in [testbench] + sources:
        if not os.path.isfile(path):
            raise LogicError(f"missing source {path}")

    image = os.path.join(workdir, os.path.basename(testbench) + ".vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", image, testbench] + sources,
        capture_output=True, text=True, timeout=timeout)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on {testbench}:\n{compile_run.stderr}")

    simulation = subprocess.run(["vvp", "-n", image], capture_output=True,
                                text=True, timeout=timeout, cwd=workdir)
    log = os.path.join(workdir, os.path.basename(testbench) + ".log")
    with open(log, "w") as handle:
        handle.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"vvp failed on {testbench}, see {log}")
    return simulation.stdout


def main(argv):
    sources = [os.path.abspath(path) for path in argv] or RTL
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic.")
    figures = {}
    try:
        for name, testbench in TESTBENCHES.items():
            output = run_testbench(testbench, sources, workdir)
            figures[name] = read_figure(output, name)
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
