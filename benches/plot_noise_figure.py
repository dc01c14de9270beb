import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import plots  # noqa: E402
from popbalun import testbench  # noqa: E402
from popbalun import noise_figure_from_spectra, read_plot  # noqa: E402

def main():
    output_path = plots.output_path("plot_noise_figure.py")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))

    for corner, colour, figures, folder in plots.response_runs("sweep_nf_1ghz_db", "nf_db", "noise figure at 1 GHz"):
        label, temperature, _ = plots.CORNERS[corner]
        plot = read_plot(folder / "response_noise.raw", "noise spectral")
        frequency = plot.scale.real
        output = plot.vector("onoise_spectrum").real
        source = plot.vector("inoise_spectrum").real
        noise_figure = [noise_figure_from_spectra(output[index], source[index], testbench.SOURCE_RESISTANCE,
                                                  temperature + 273.15) for index in range(frequency.size)]
        axes.plot(frequency / 1e9, noise_figure, color=colour, label=f"{label}, code {figures['code']:.0f}")

    # LIMITS
    axes.plot([1.0], [5.0], marker="v", color="k", linestyle="none", label="limit at 1 GHz, at most 5 dB")
    axes.plot([1.0], [3.5], marker="v", color="0.5", linestyle="none", label="stretch at 1 GHz, tt, 3.5 dB")

    axes.set_xscale("log")
    axes.set_xlim(0.2, 2.0)
    axes.set_xticks([0.2, 0.3, 0.5, 1.0, 1.5, 2.0], ["0.2", "0.3", "0.5", "1", "1.5", "2"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure, 290 K source (dB)")
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=8)
    plots.save(figure, output_path)


if __name__ == "__main__":
    main()
