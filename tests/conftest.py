import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode and return the path of its raw file, which a deck with its own
    control section need not write (raw=False)."""

    def run(deck, name="deck", ascii=False, settings=(), raw_file=True):
        executable = shutil.which("ngspice")
        assert executable, "ngspice is not on PATH"
        (tmp_path / ".spiceinit").write_text("\n".join(["set num_threads=1", *settings]) + "\n")
        (tmp_path / f"{name}.sp").write_text(deck)
        raw = tmp_path / f"{name}.raw"
        environment = dict(os.environ)
        environment.pop("SPICE_ASCIIRAWFILE", None)
        if ascii:
            environment["SPICE_ASCIIRAWFILE"] = "1"
        command = [executable, "-b", "-r", raw.name, f"{name}.sp"] if raw_file else [executable, "-b", f"{name}.sp"]
        result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
        log = result.stdout + result.stderr
        assert result.returncode == 0 and (raw.is_file() or not raw_file), log
        assert "error" not in log.lower(), log
        return raw

    return run


@pytest.fixture
def pad_deck():
    """Deck text for the 6 dB pad with the given analysis lines."""

    def deck(analyses, temperature_celsius=27.0):
        return "\n".join([
            "pad_6db test deck",
            f'.include "{CASES / "pad_6db.cir"}"',
            f".temp {temperature_celsius}",
            *analyses,
            ".end",
            "",
        ])

    return deck
