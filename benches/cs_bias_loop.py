import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from popbalun import MeasurementError, phase_margin, read_raw, tian_loop_gain  # noqa: E402

CODES = (0, 32, 63)


def main():
    plots = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "cs_bias_loop.raw")
    if len(plots) != 2 * len(CODES):
        sys.exit(f"cs_bias_loop: {len(plots)} plots, not {2 * len(CODES)}")

    results = []
    for index, code in enumerate(CODES):
        voltage_run, current_run = plots[2 * index], plots[2 * index + 1]
        try:
            gain = tian_loop_gain(*[(plot.vector("v(vbias)"), plot.vector("i(vprobe)"))
                                    for plot in (voltage_run, current_run)])
            margin, crossing = phase_margin(voltage_run.scale.real, gain)
        except MeasurementError as error:
            sys.exit(f"cs_bias_loop: code {code}: {error}")
        print(f"phase_margin_code{code}_deg = {margin:.2f}")
        print(f"unity_gain_code{code}_mhz = {crossing / 1e6:.3f}")
        results.append((margin, crossing))

    margin, crossing = min(results)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.3f}")


if __name__ == "__main__":
    main()
