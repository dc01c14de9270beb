import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from popbalun import imbalance_db, read_plot, search, testbench, tone_amplitude  # noqa: E402
from popbalun.ngspice import simulate  # noqa: E402
from popbalun.search import BITS  # noqa: E402

# The search emulated on the 300 MHz fundamentals of a transient with a static code, at the start-up's
# -20 dBm and at -40 dBm, beside trim's small-signal search. Where the two tones reach the same code and
# the small-signal search another, the paths' compression at -20 dBm is not the cause.
LEVELS = {"20dbm": 0.0632, "40dbm": 0.00632}  # V peak open-circuit from 50 ohm
WINDOW = (80e-9, 80e-9 + 20 / testbench.TONE)


def amplitudes(env, folder, code, source_peak):
    vdd = float(env["SIGNOFF_VDD"])
    lines = testbench.amplifier_lines(env, "popbalun large-signal balance")
    lines = [line.replace("vsource source 0 dc 0 ac 1", f"vsource source 0 dc 0 sin(0 {source_peak} {testbench.TONE})")
             for line in lines]
    lines += [".control", *testbench.code_lines(code, vdd),
              f"tran 20p {WINDOW[1]:.4g} 0 20p", "set filetype=binary", "write tone.raw v(outp) v(outn)", ".endc", ".end", ""]
    simulate(folder, "tone", "\n".join(lines), ["tone.raw"])
    plot = read_plot(folder / "tone.raw", "transient")
    time = plot.scale.real
    return tuple(tone_amplitude(time, plot.vector(name).real, testbench.TONE, *WINDOW) for name in ("v(outp)", "v(outn)"))


def main():
    env = testbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    small_p, small_n = testbench.small_signal_amplitudes(env)
    small_code = search(small_p, small_n).code
    print(f"code_small_signal = {small_code}")

    for label, source_peak in LEVELS.items():
        # SEARCH
        # a bit stays while outp is still the larger amplitude, as in the logic
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | 1 << bit
            outp, outn = amplitudes(env, folder, trial, source_peak)
            if outp > outn:
                code = trial
        outp, outn = amplitudes(env, folder, code, source_peak)
        print(f"code_{label} = {code}")
        print(f"imbalance_{label}_db = {imbalance_db(outp, outn):.4f}")

        # each search's code judged by the other's amplitudes
        outp, outn = amplitudes(env, folder, small_code, source_peak)
        print(f"imbalance_{label}_at_small_signal_code_db = {imbalance_db(outp, outn):.4f}")
        print(f"imbalance_small_signal_at_{label}_code_db = {imbalance_db(small_p[code], small_n[code]):.4f}")


if __name__ == "__main__":
    testbench.run_bench("tone_balance", main)
