import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import MeasurementError  # noqa: E402
from popbalun import testbench  # noqa: E402


def peak_memory_mb():
    """Largest resident set of any finished child (ru_maxrss is in kB on Linux)."""
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    if peak <= 0:
        raise MeasurementError("no finished ngspice run to take the peak memory from")
    return peak


def main():
    env = testbench.environment()
    figures = testbench.run_trim(env)
    figures["peak_memory_mb"] = peak_memory_mb()
    return figures


if __name__ == "__main__":
    testbench.run_bench("trim", main)
