import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import plots  # noqa: E402
from popbalun import testbench  # noqa: E402
from popbalun import CODES, MID_CODE, search  # noqa: E402

CORNER = "tt"


def main():
    output_path = plots.output_path("plot_trim.py")
    figures = plots.figures("response", CORNER)
    amplitude_p, amplitude_n = testbench.tone_amplitudes(plots.run_folder("response", CORNER))

    # The search is replayed on the same amplitudes with the offset that the run measured.
    result = search(amplitude_p, amplitude_n, figures["offset_mv"] / 1e3)
    if result.code != figures["code"]:
        plots.fail(f"the replayed search reaches code {result.code}, the run printed {figures['code']:.0f}")

    codes = np.arange(CODES)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(codes, 1e3 * amplitude_p, color="tab:blue", marker=".", markersize=3, label="outp (CG path)")
    axes.plot(codes, 1e3 * amplitude_n, color="tab:red", marker=".", markersize=3, label="outn (CS path)")
    axes.plot(result.trials, 1e3 * amplitude_n[list(result.trials)], color="k", marker="o", fillstyle="none",
              linestyle="none", label="codes tried by the search")
    axes.axvline(result.code, color="0.4", linestyle="--",
                 label=f"reached code {result.code}, {result.imbalance_db:.2f} dB apart")
    axes.axvline(MID_CODE, color="0.75", linestyle=":", label=f"code {MID_CODE}, {result.imbalance_untrimmed_db:.2f} dB apart")

    axes.set_title(plots.CORNERS[CORNER][0], fontsize=9)
    axes.set_xlim(0, CODES - 1)
    axes.set_xticks(range(0, CODES, 8))
    axes.set_xlabel("trim code")
    axes.set_ylabel("300 MHz amplitude, .ac at -20 dBm (mV peak)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8, loc="lower right")
    plots.save(figure, output_path)


if __name__ == "__main__":
    main()
