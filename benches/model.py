import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from popbalun import model, testbench  # noqa: E402
from popbalun.block_runs import evaluate  # noqa: E402
from popbalun.search import MID_CODE  # noqa: E402

FREQUENCY = testbench.GAIN_FREQUENCY


def main():
    env = testbench.environment()
    folder = Path(env["SIGNOFF_DIR"])

    # TRIM DECK
    # the code that trim's search reaches with its own offset run, and the 64-code amplitudes it wrote
    searched = testbench.run_trim(env)
    code = int(searched["code"])
    amplitude_p, amplitude_n = testbench.tone_amplitudes(folder)

    p, nf_model, nf_transistor = evaluate(env, folder, code, [FREQUENCY])[0]

    figures = {
        "code": code,
        "offset_mv": searched["offset_mv"],
        "nf_error_db": abs(nf_model - nf_transistor),
        "nf_model_db": nf_model,
        "nf_transistor_db": nf_transistor,
        "path_mismatch_db": model.imbalance_db(p),
        "ratio_mid_db": 20 * math.log10(amplitude_p[MID_CODE] / amplitude_n[MID_CODE]),
        "cs_term_classic": model.cs_term_classic(p),
    }
    figures.update({f"term_{name}": value for name, value in model.noise_terms(p).items()})
    figures.update({name: getattr(p, name) for name in ["gm1", "gmb1", "gds1", "gamma1", "gm2", "gds2", "gamma2",
                                                         "alpha", "r1", "r2"]})
    return figures


if __name__ == "__main__":
    testbench.run_bench("model", main)
