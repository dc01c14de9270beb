import io
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG = "benches/plots.toml"
RUNS = Path("build") / "check" / "plots"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LARGEST_PNG = 100_000  # bytes

# bench: the log that holds its figures, and the figures a plot needs
FIGURES = {
    "response": ("command.log", ["code", "gain_db", "s11_db", "nf_db", "sweep_gain_1ghz_db", "sweep_nf_1ghz_db"]),
    "startup": ("post.log", ["code", "cal_time_us", "imbalance_db", "gain_db"]),
}
# corner: label, temperature (C) and supply (V)
CORNERS = {
    "tt": ("tt, 1.8 V, 27 C", 27.0, 1.8),
    "ss_hot": ("ss_hot, 1.62 V, 85 C", 85.0, 1.62),
}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red"}
RUN_NOTE = "signoff sim benches/plots.toml, every analog block extracted"


def fail(message):
    sys.exit(f"plots: {message}")


def run_folder(bench, corner):
    return ROOT / RUNS / f"{bench}-{corner}" / "spec" / bench / corner


def figures(bench, corner):
    """The figures that the bench printed in its run, each exactly once."""
    log_name, names = FIGURES[bench]
    path = run_folder(bench, corner) / log_name
    if not path.is_file():
        fail(f"{path} is missing; run make plots")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                fail(f"{path} prints {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path}: '{line.strip()}' is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return found


def simulate(bench, corner):
    out = RUNS / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "-j", "2", "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(text)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}, see {out / 'sim.log'}")
    figures(bench, corner)
    print(f"plots: {bench} at {corner} in {out}")


def agree(figures, swept, searched, tolerance, what):
    if abs(figures[swept] - figures[searched]) > tolerance:
        fail(f"the sweep's {what} ({figures[swept]:g}) differs from trim's ({figures[searched]:g})")


def output_path(script):
    if len(sys.argv) != 2:
        fail(f"usage: {script} OUTPUT.png")
    return sys.argv[1]


def response_runs(swept, searched, what):
    """Each corner's response run with its colour, once its sweep agrees with trim's own figure."""
    for corner, colour in COLOURS.items():
        found = figures("response", corner)
        agree(found, swept, searched, 0.01, what)
        yield corner, colour, found, run_folder("response", corner)


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.005, RUN_NOTE, ha="right", va="bottom", fontsize=7, color="0.4")
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=100)
    if image.tell() > LARGEST_PNG:
        fail(f"{path} would be {image.tell()} bytes, over {LARGEST_PNG}")
    Path(path).write_bytes(image.getvalue())


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in FIGURES or sys.argv[2] not in CORNERS:
        fail(f"usage: python3 -m popbalun.plots {'|'.join(FIGURES)} {'|'.join(CORNERS)}")
    simulate(*sys.argv[1:])
