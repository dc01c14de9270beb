import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from popbalun import read_plot, tone_amplitude  # noqa: E402

INPUT_DBM = -30.0  # available power of each tone
TONES = (1.0e9, 1.01e9)
PRODUCTS = (0.99e9, 1.02e9)
WINDOW = (300e-9, 400e-9)  # one period of the 10 MHz spacing, after the couplings settle


def main():
    plot = read_plot(Path(os.environ["SIGNOFF_DIR"]) / "iip3.raw", "transient")
    time = plot.scale.real
    output = plot.vector("v(outp)").real - plot.vector("v(outn)").real

    def level_db(frequency):
        return 20 * np.log10(tone_amplitude(time, output, frequency, *WINDOW))

    fundamental = np.mean([level_db(frequency) for frequency in TONES])
    product = max(level_db(frequency) for frequency in PRODUCTS)
    print(f"fundamental_dbv = {fundamental:.3f}")
    print(f"product_dbv = {product:.3f}")
    print(f"iip3_dbm = {INPUT_DBM + (fundamental - product) / 2:.3f}")


if __name__ == "__main__":
    main()
