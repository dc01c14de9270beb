import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from popbalun import MeasurementError, drift_percent, imbalance_db, read_plot, tone_amplitude  # noqa: E402

TONE = 300e6
SETTLE_AFTER_DONE = 150e-9

# M2's current is read as the drop on its load, averaged over ten tone periods
DRIFT_SPAN = 50e-9
DRIFT_PERIODS = 10


def rising_edge(time, signal, level):
    above = np.flatnonzero(signal >= level)
    if above.size == 0 or above[0] == 0:
        sys.exit("startup: no rising edge found")
    index = above[0]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = read_plot(folder / "startup.raw", "transient")
    time = plot.scale.real

    enable = rising_edge(time, plot.vector("v(en)").real, vdd / 2)
    done = rising_edge(time, plot.vector("v(done)").real, vdd / 2)
    after_enable = time > enable
    first_strobe = rising_edge(time[after_enable], plot.vector("v(xdut.strobe)").real[after_enable], vdd / 2)
    start, stop = done + SETTLE_AFTER_DONE, time[-1]
    if stop - start < 30 / TONE:
        sys.exit("startup: fewer than 30 tone periods after done")

    def amplitude(signal):
        return tone_amplitude(time, signal, TONE, start, stop)

    outp = plot.vector("v(outp)").real
    outn = plot.vector("v(outn)").real
    rfin = plot.vector("v(rfin)").real
    window = (time >= start) & (time <= stop)
    supply_current = -plot.vector("i(vdd)").real
    power = np.trapezoid(vdd * supply_current[window], time[window]) / (time[window][-1] - time[window][0])
    bits = [plot.vector(f"v(xdut.code{bit})").real[-1] > vdd / 2 for bit in range(6)]
    load_drop = plot.vector("v(vdd)").real - plot.vector("v(xdut.xanalog.xcs)").real
    try:
        drift = drift_percent(time, load_drop, TONE, first_strobe, DRIFT_SPAN, DRIFT_PERIODS)
    except MeasurementError as error:
        sys.exit(f"startup: M2's current before the bit-5 strobe: {error}")

    print(f"cal_time_us = {(done - enable) * 1e6:.4f}")
    print(f"code = {sum(int(bit) << index for index, bit in enumerate(bits))}")
    print(f"imbalance_db = {imbalance_db(amplitude(outp), amplitude(outn)):.4f}")
    print(f"gain_db = {20 * np.log10(amplitude(outp - outn) / amplitude(rfin)):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"strobe_us = {(first_strobe - enable) * 1e6:.4f}")
    print(f"cs_drift_pct = {abs(drift):.4f}")


if __name__ == "__main__":
    main()
