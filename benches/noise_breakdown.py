import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import read_plot, search  # noqa: E402
from popbalun.breakdown import cancelling_gain, noise_contributions, noise_terms, transfer_ratio  # noqa: E402
from popbalun.ngspice import simulate  # noqa: E402
from popbalun.testbench import GAIN_FREQUENCY, TONE, amplifier_lines, code_lines, environment, kelvin  # noqa: E402
from popbalun.testbench import run_bench, small_signal_amplitudes  # noqa: E402

# Source paths as the schematic names them; an extracted core falls into "other".
GROUPS = {
    "cs_device": ["xdut.xcore.xcs.xm2"],
    "cg_device": ["xdut.xcore.xcg.xm1"],
    "sink": ["xdut.xcore.xcg.xm3", "xdut.xcore.xcg.xrdeg"],
    "loads": ["xdut.xcore.xcg.xr1*", "xdut.xcore.xcs.xr2*"],
    "rb": ["xdut.xcore.xcs.xrb"],
    "cs_bias_amplifier": ["xdut.xcsbias.*"],
    "cs_bias": ["xdut.xcore.xcs.*", "xdut.xdac.*", "xdut.xbias.xocs"],
    "cg_bias": ["xdut.xcore.xcg.*"],
    "buffers": ["xdut.xbufp.*", "xdut.xbufn.*", "xdut.xbias.xobuf*"],
    "bias": ["xdut.xbias.*"],
    "detectors": ["xdut.xdetectors.*", "xdut.xcmp.*"],
}


def run(folder, name, lines, outputs=()):
    simulate(folder, name, "\n".join(lines + [".endc", ".end", ""]), outputs)


# CANCELLATION
# rho is v(outn)/v(outp) for an AC current across M1's channel, with the input source at ac 0. It is 1 at
# 0 deg at full cancellation, where the differential output carries none of M1's noise, and a negative
# phase means outn lags outp. The probe's direction drops out of the ratio.
CANCELLATION_FREQUENCIES = {"300mhz": TONE, "1ghz": GAIN_FREQUENCY}
SWEEP = (0.1e9, 1.5e9, 15)  # 100 MHz steps, so both frequencies are points
M1_PROBE = "im1_probe xdut.xcg rfin dc 0 ac 0"
PATH_VECTORS = "v(xdut.xcs) v(xdut.xcg) v(rfin) v(outp) v(outn)"


def cancellation(env, folder, code):
    """AC plots at the code with the input source driven, then with only the probe across M1."""
    vdd = float(env["SIGNOFF_VDD"])
    sweep = f"ac lin {SWEEP[2]} {SWEEP[0]} {SWEEP[1]}"
    lines = amplifier_lines(env, "popbalun cancellation ratio") + [M1_PROBE, ".control", "set filetype=binary"]
    lines += code_lines(code, vdd)
    lines += [sweep, f"write signal.raw {PATH_VECTORS}", "destroy all"]
    lines += ["alter @vsource[acmag] = 0", "alter @im1_probe[acmag] = 1"]
    lines += [sweep, f"write injection.raw {PATH_VECTORS}"]
    run(folder, "cancellation", lines, ["signal.raw", "injection.raw"])
    return read_plot(folder / "signal.raw", "ac"), read_plot(folder / "injection.raw", "ac")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temperature = kelvin(env)
    amplifier = amplifier_lines(env, "popbalun noise breakdown")

    # CODE THE SEARCH REACHES
    # without comparator offset, from the 300 MHz amplitudes as in trim
    code = search(*small_signal_amplitudes(env)).code

    # CONTRIBUTIONS AT THAT CODE
    noise = amplifier + [".control", *code_lines(code, vdd),
                         f"noise v(outp,outn) vsource lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY} 1",
                         "print all > contributions.txt"]
    run(folder, "noise", noise, ["contributions.txt"])
    contributions = noise_contributions((folder / "contributions.txt").read_text())
    terms = noise_terms(contributions, "rsource", temperature, GROUPS)

    print(f"code = {code}")
    for name, value in terms.items():
        print(f"term_{name} = {value:.5f}")
    print(f"nf_db = {10 * np.log10(1 + sum(terms.values())):.4f}")

    # CANCELLATION AT THAT CODE
    signal, injection = cancellation(env, folder, code)
    for label, frequency in CANCELLATION_FREQUENCIES.items():
        rho = transfer_ratio(injection, "v(outn)", "v(outp)", frequency)
        cs_gain = abs(transfer_ratio(signal, "v(xdut.xcs)", "v(rfin)", frequency))
        print(f"rho_{label} = {abs(rho):.4f}")
        print(f"rho_phase_{label}_deg = {np.degrees(np.angle(rho)):.2f}")
        print(f"cg_gain_{label} = {abs(transfer_ratio(signal, 'v(xdut.xcg)', 'v(rfin)', frequency)):.4f}")
        print(f"cs_gain_{label} = {cs_gain:.4f}")
        print(f"cs_gain_cancelling_{label} = {cancelling_gain(cs_gain, rho):.4f}")
    for frequency in injection.scale:
        rho = transfer_ratio(injection, "v(outn)", "v(outp)", frequency)
        print(f"# rho {frequency / 1e9:.1f} GHz {abs(rho):.4f} at {np.degrees(np.angle(rho)):.1f} deg")

    # LARGEST SINGLE SOURCES
    reference = contributions["rsource"] * 290 / temperature
    ranked = sorted(((value / reference, path) for path, value in contributions.items() if path != "rsource"), reverse=True)
    for value, path in ranked[:12]:
        print(f"# {value:.4f} {path}")


if __name__ == "__main__":
    run_bench("noise_breakdown", main)
