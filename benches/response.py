import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import MeasurementError, noise_figure_from_spectra, read_plot, testbench, worst_s11_db  # noqa: E402
from popbalun.ngspice import simulate  # noqa: E402
from popbalun.raw import point_index  # noqa: E402

RESPONSE = (0.1e9, 3e9)
NOISE = (0.2e9, 2e9)
STEP = 10e6  # a linear grid, because ngspice's dec grid misses 1 GHz between these ends


def points(band):
    return round((band[1] - band[0]) / STEP) + 1


def sweep_deck(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    lines = testbench.amplifier_lines(env, "popbalun response at the reached code")
    lines += [".control", "set filetype=binary"]
    lines += testbench.code_lines(code, vdd)
    lines += [
        f"ac lin {points(RESPONSE)} {RESPONSE[0]} {RESPONSE[1]}",
        "write response.raw v(outp) v(outn) v(rfin) v(port) v(source)",
        f"noise v(outp,outn) vsource lin {points(NOISE)} {NOISE[0]} {NOISE[1]}",
        # noise leaves its integrated plot current, so the spectra are written from noise1
        "setplot noise1",
        "write response_noise.raw onoise_spectrum inoise_spectrum",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def sweep_figures(folder, temperature):
    response = read_plot(folder / "response.raw", "ac")
    noise = read_plot(folder / "response_noise.raw", "noise spectral")
    frequency = response.scale.real
    output = response.vector("v(outp)") - response.vector("v(outn)")
    gain_db = 20 * np.log10(np.abs(output) / np.abs(response.vector("v(rfin)")))
    source, port = response.vector("v(source)"), response.vector("v(port)")
    noise_figure = np.array([noise_figure_from_spectra(output_noise, input_noise, testbench.SOURCE_RESISTANCE, temperature)
                             for output_noise, input_noise in zip(noise.vector("onoise_spectrum").real,
                                                                  noise.vector("inoise_spectrum").real)])

    # -3 dB point from the gain at the low end of the sweep, interpolated on the grid
    below = np.flatnonzero(gain_db < gain_db[0] - 3)
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the gain does not fall by 3 dB inside the sweep")
    upper = below[0]
    bandwidth = np.interp(gain_db[0] - 3, gain_db[[upper, upper - 1]], frequency[[upper, upper - 1]])

    return {
        "sweep_gain_1ghz_db": gain_db[point_index(frequency, testbench.GAIN_FREQUENCY)],
        "sweep_gain_low_db": gain_db[point_index(frequency, NOISE[0])],
        "sweep_gain_high_db": gain_db[point_index(frequency, NOISE[1])],
        "sweep_bandwidth_ghz": bandwidth / 1e9,
        "sweep_s11_band_db": worst_s11_db(frequency, source, port, *testbench.BAND),
        "sweep_s11_wide_db": worst_s11_db(frequency, source, port, *NOISE),
        "sweep_nf_1ghz_db": noise_figure[point_index(noise.scale.real, testbench.GAIN_FREQUENCY)],
        "sweep_nf_least_db": float(np.min(noise_figure)),
        "sweep_nf_greatest_db": float(np.max(noise_figure)),
    }


def main():
    env = testbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    temperature = testbench.kelvin(env)

    # trim's own search first, so the sweeps sit at the code it reaches
    searched = testbench.run_trim(env)
    simulate(folder, "response", sweep_deck(env, searched["code"]), ["response.raw", "response_noise.raw"])

    results = {name: searched[name] for name in ["code", "gain_db", "s11_db", "nf_db", "imbalance_db", "offset_mv"]}
    results.update(sweep_figures(folder, temperature))
    return results


if __name__ == "__main__":
    testbench.run_bench("response", main)
