import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "rtl" / "sar.sv"
BENCH = ROOT / "benches" / "sar_tb.sv"
RESET_TEST = ROOT / "benches" / "sar_reset_tb.sv"
TIME_LIMIT = 300  # s for each build or run


def fail(message):
    sys.exit(f"logic: {message}")


# Each tool's output goes to a log in the run folder. Only the testbenches' FAIL and UNKNOWN
# lines are repeated, because every "name = value" line that the bench prints is read as a figure.
def run(command, work, log, label):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        fail(f"{label} took more than {TIME_LIMIT} s")
    (work / log).write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    if result.returncode:
        fail(f"{label} stopped with status {result.returncode}; see {work / log}")
    return result.stdout


def count(output, name, label):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        fail(f"{label} printed {len(values)} lines of {name}, not one")
    return int(values[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set; run it through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    for tool in ["verilator", "iverilog", "vvp"]:
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # VERILATOR BENCH
    build = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--top-module", "sar_tb",
             "--Mdir", "verilator", "-j", "2", str(SEARCH), str(BENCH)]
    run(build, work, "verilator_build.log", "the Verilator build")
    output = run(["./verilator/Vsar_tb"], work, "verilator_bench.log", "the Verilator bench")
    if count(output, "checks", "the Verilator bench") == 0:
        fail("the Verilator bench made no checks")
    failures = count(output, "failures", "the Verilator bench")

    # ICARUS RESET TEST
    build = ["iverilog", "-g2012", "-o", "reset.vvp", str(SEARCH), str(RESET_TEST)]
    run(build, work, "icarus_build.log", "the Icarus build")
    output = run(["vvp", "-n", "reset.vvp"], work, "icarus_reset.log", "the Icarus reset test")
    if count(output, "checks", "the Icarus reset test") == 0:
        fail("the Icarus reset test made no checks")
    unknowns = count(output, "reset_unknowns", "the Icarus reset test")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
