import math
import subprocess
from pathlib import Path

from .checks import MeasurementError


def simulate(folder, name, text, outputs=()):
    """Writes NAME.sp in folder, removes the outputs it will write, runs ngspice in batch and returns the log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise MeasurementError(f"ngspice failed in {name}.sp, see {folder / name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasurementError(f"{name}.sp wrote no {', '.join(missing)}, see {folder / name}.log")
    return log


def echo(tag, name, expression):
    """Control lines that print an expression as 'TAG NAME VALUE'."""
    return [f"let {name} = {expression}", f'echo "{tag} {name} $&{name}"']


def echoed(log, tag):
    """Every value that echo printed under tag, by name."""
    values = {}
    for line in log.splitlines():
        if not line.startswith(tag + " "):
            continue
        words = line.split()
        if len(words) != 3:
            raise MeasurementError(f"'{line}' is not a name and a value")
        try:
            number = float(words[2])
        except ValueError:
            raise MeasurementError(f"'{words[2]}' for {words[1]} is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{words[1]} is {number}")
        if words[1] in values:
            raise MeasurementError(f"{words[1]} is printed twice")
        values[words[1]] = number
    return values
