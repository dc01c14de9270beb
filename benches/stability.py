import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from popbalun import differential_two_port, mu_min, read_raw  # noqa: E402

CODES = (0, 32, 63)


def main():
    plots = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "stability.raw")
    if len(plots) != len(CODES):
        sys.exit(f"stability: {len(plots)} S-parameter plots, not {len(CODES)}")

    least = []
    for code, plot in zip(CODES, plots):
        frequency = plot.scale.real
        s = np.empty((frequency.size, 3, 3), dtype=complex)
        for row in range(3):
            for column in range(3):
                s[:, row, column] = plot.vector(f"s_{row + 1}_{column + 1}")
        value = mu_min(differential_two_port(frequency, s))
        print(f"mu_min_code{code} = {value:.4f}")
        least.append(value)
    print(f"mu_min = {min(least):.4f}")


if __name__ == "__main__":
    main()
