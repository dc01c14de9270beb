import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import plots  # noqa: E402
from popbalun import read_plot, s11_db  # noqa: E402

def main():
    output_path = plots.output_path("plot_gain_s11.py")
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))

    for corner, colour, figures, folder in plots.response_runs("sweep_gain_1ghz_db", "gain_db", "gain at 1 GHz"):
        plot = read_plot(folder / "response.raw", "ac")
        frequency = plot.scale.real / 1e9
        output = plot.vector("v(outp)") - plot.vector("v(outn)")
        gain_db = 20 * np.log10(np.abs(output) / np.abs(plot.vector("v(rfin)")))
        reflection_db = s11_db(plot.vector("v(source)"), plot.vector("v(port)"))
        label = f"{plots.CORNERS[corner][0]}, code {figures['code']:.0f}"
        gain_axes.plot(frequency, gain_db, color=colour, label=label)
        s11_axes.plot(frequency, reflection_db, color=colour, label=label)

    # LIMITS
    gain_axes.plot([1.0], [14.0], marker="^", color="k", linestyle="none", label="limit at 1 GHz, at least 14 dB")
    s11_axes.plot([0.3, 1.5], [-8.0, -8.0], color="k", linestyle="--", label="limit 0.3 to 1.5 GHz, at most -8 dB")

    gain_axes.set_ylabel("gain, rfin to outp - outn (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("frequency (GHz)")
    s11_axes.set_xscale("log")
    s11_axes.set_xlim(0.1, 3.0)
    s11_axes.set_xticks([0.1, 0.2, 0.3, 0.5, 1.0, 1.5, 2.0, 3.0], ["0.1", "0.2", "0.3", "0.5", "1", "1.5", "2", "3"])
    s11_axes.xaxis.set_minor_formatter(NullFormatter())
    for axes in (gain_axes, s11_axes):
        axes.grid(True, which="both", color="0.85")
        axes.legend(fontsize=8)
    plots.save(figure, output_path)


if __name__ == "__main__":
    main()
