import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import plots  # noqa: E402
from popbalun import read_plot  # noqa: E402

CORNER = "tt"
ZOOM = 10e-3  # us


def main():
    output_path = plots.output_path("plot_startup.py")
    figures = plots.figures("startup", CORNER)
    label, _, vdd = plots.CORNERS[CORNER]
    plot = read_plot(plots.run_folder("startup", CORNER) / "startup.raw", "transient")
    time = plot.scale.real * 1e6

    bits = [plot.vector(f"v(xdut.code{bit})").real > vdd / 2 for bit in range(6)]
    code = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    if code[-1] != figures["code"]:
        plots.fail(f"the final code in the raw file is {code[-1]}, the run printed {figures['code']:.0f}")
    done = plot.vector("v(done)").real
    enable = plot.vector("v(en)").real
    high = np.flatnonzero(done > vdd / 2)
    if high.size == 0:
        plots.fail("done never rises in the raw file")
    done_time = time[high[0]]

    figure, (logic_axes, code_axes, output_axes, zoom_axes) = plt.subplots(
        4, 1, figsize=(6.4, 7.6), gridspec_kw={"height_ratios": [1, 1.4, 2, 1.4]})
    logic_axes.sharex(output_axes)
    code_axes.sharex(output_axes)
    logic_axes.tick_params(labelbottom=False)
    code_axes.tick_params(labelbottom=False)

    logic_axes.plot(time, enable, color="0.4", label="en")
    logic_axes.plot(time, done, color="k", label="done")
    logic_axes.set_ylabel("V")
    logic_axes.legend(fontsize=8, loc="center right")

    code_axes.step(time, code, where="post", color="tab:green")
    code_axes.set_ylabel("code")
    code_axes.set_ylim(0, 63)
    code_axes.set_yticks([0, 16, 32, 48, 63])
    code_axes.annotate(f"code {figures['code']:.0f}", (time[-1], figures["code"]), xytext=(-50, 8),
                       textcoords="offset points", fontsize=8)

    outp = plot.vector("v(outp)").real
    outn = plot.vector("v(outn)").real
    output_axes.plot(time, outn, color="tab:red", linewidth=0.3, label="outn")
    output_axes.plot(time, outp, color="tab:blue", linewidth=0.3, alpha=0.6, label="outp")
    output_axes.set_ylabel("output (V)")
    output_axes.set_xlabel("time (us)")
    output_axes.set_xlim(time[0], time[-1])
    legend = output_axes.legend(fontsize=8, loc="upper right")
    for line in legend.get_lines():
        line.set_linewidth(1.5)

    # last 10 ns, where both outputs carry the tone at equal amplitude
    window = time >= time[-1] - ZOOM
    zoom_axes.plot(1e3 * (time[window] - time[-1]), outn[window], color="tab:red", linewidth=0.8)
    zoom_axes.plot(1e3 * (time[window] - time[-1]), outp[window], color="tab:blue", linewidth=0.8)
    zoom_axes.set_xlabel("time before the end of the record (ns)")
    zoom_axes.set_ylabel("output (V)")
    zoom_axes.set_xlim(-1e3 * ZOOM, 0)
    zoom_axes.grid(True, color="0.9")

    for axes in (logic_axes, code_axes, output_axes):
        axes.axvline(done_time, color="0.6", linestyle="--", linewidth=0.8)
        axes.grid(True, color="0.9")
    logic_axes.set_title(f"{label}: done {figures['cal_time_us']:.2f} us after en, "
                         f"{figures['imbalance_db']:.2f} dB imbalance", fontsize=9)
    plots.save(figure, output_path)


if __name__ == "__main__":
    main()
