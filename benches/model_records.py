import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from popbalun import imbalance_db, model, search, testbench  # noqa: E402
from popbalun.block_runs import evaluate  # noqa: E402
from popbalun.search import CODES, MID_CODE  # noqa: E402
from popbalun.testbench import GAIN_FREQUENCY  # noqa: E402

OUTPUT = ROOT / "build" / "records"
DOCUMENT = ROOT / "doc" / "model_records.rst"
CONFIG = "benches/records.toml"
RESULT = "model_record.json"

BAND = np.linspace(0.2e9, 2e9, 10)
DRAWS = 1000
SEED = 20261223
OFFSET_SIGMA = 2.75e-3  # V, the offset_sigma row's bound; trim's offset run is not repeated here
MISMATCH_SAMPLES = 30
MAXIMUM_IMBALANCE_DB = 0.8
SUMMARY = re.compile(r"^model_ratio (\w+) mismatch: (.*)$")


def command_line(label, bench, corner, samples):
    return (f"signoff sim {CONFIG} {bench} -j 1 --corner {corner} --samples {samples} "
            f"--out build/records/{label}_{corner}")


# BENCHES UNDER SIGNOFF

def reached_code(env):
    """Code that the search reaches on the 64-code .ac amplitudes, without comparator offset, and the amplitudes."""
    amplitude_p, amplitude_n = testbench.small_signal_amplitudes(env)
    return search(amplitude_p, amplitude_n).code, amplitude_p, amplitude_n


def codes():
    env = testbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    reached, amplitude_p, amplitude_n = reached_code(env)
    rows = []
    for code in range(CODES):
        p, nf_model, nf_transistor = evaluate(env, folder, code, [GAIN_FREQUENCY])[0]
        rows.append({"code": code, "imbalance_db": 20 * math.log10(amplitude_p[code] / amplitude_n[code]),
                     "nf_model_db": nf_model, "nf_transistor_db": nf_transistor,
                     "path_mismatch_db": model.imbalance_db(p)})
    (folder / RESULT).write_text(json.dumps({"reached": reached, "rows": rows,
                                             "amplitude_p": list(amplitude_p), "amplitude_n": list(amplitude_n)}))
    worst = max(abs(row["nf_model_db"] - row["nf_transistor_db"]) for row in rows)
    print(f"code = {reached}")
    print(f"nf_error_worst_db = {worst:.6g}")


def ratio():
    _, amplitude_p, amplitude_n = reached_code(testbench.environment())
    print(f"ratio_mid_db = {20 * math.log10(amplitude_p[MID_CODE] / amplitude_n[MID_CODE]):.6g}")


def band():
    env = testbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    reached, _, _ = reached_code(env)
    results = evaluate(env, folder, reached, list(BAND))
    rows = [{"frequency_ghz": frequency / 1e9, "nf_model_db": nf_model, "nf_transistor_db": nf_transistor}
            for frequency, (_, nf_model, nf_transistor) in zip(BAND, results)]
    (folder / RESULT).write_text(json.dumps({"reached": reached, "rows": rows}))
    print(f"code = {reached}")
    print(f"nf_model_worst_db = {max(row['nf_model_db'] for row in rows):.6g}")
    print(f"nf_transistor_worst_db = {max(row['nf_transistor_db'] for row in rows):.6g}")


# DOCUMENT

def load(label, corner):
    path = OUTPUT / f"{label}_{corner}" / "spec" / f"model_{label}" / corner / RESULT
    if not path.is_file():
        sys.exit(f"model_records: {path} is missing; run the record's signoff sim first")
    return json.loads(path.read_text())


def ratio_sigma(corner):
    """Sigma (dB) of outp over outn at code 32 across the mismatch samples of the 64-code sweep."""
    log = OUTPUT / f"mismatch_{corner}.log"
    if not log.is_file():
        sys.exit(f"model_records: {log} is missing")
    for line in log.read_text().splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == corner:
            found = re.search(r"ratio_mid_db=[^,]*\(sigma ([^)]+)\)", match.group(2))
            if found:
                return float(found.group(1))
    sys.exit(f"model_records: {log} has no sigma of ratio_mid_db at {corner}")


def mismatch_draws(record, sigma_db):
    random = np.random.default_rng(SEED)
    # amplitudes at the -20 dBm tone, so the offset is in the same volts
    amplitude_p = np.array(record["amplitude_p"])
    amplitude_n = np.array(record["amplitude_n"])
    imbalances, reached = [], []
    for _ in range(DRAWS):
        ratio = 10 ** (random.normal(0, sigma_db) / 20)
        offset = random.normal(0, OFFSET_SIGMA)
        result = search(amplitude_p * ratio, amplitude_n, offset)
        imbalances.append(imbalance_db(amplitude_p[result.code] * ratio, amplitude_n[result.code]))
        reached.append(result.code)
    return np.array(imbalances), np.array(reached)


def heading(title):
    return [title, "-" * len(title), ""]


def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule, ""]


def document(corners):
    lines = [
        "Noise model records",
        "===================",
        "",
        "This file is generated by benches/model_records.py (``make records-model``) from the runs whose",
        "commands are given in each section. The runs use benches/records.toml, so lna_core is simulated",
        "as its schematic. Every noise figure is at the differential output, referred to a 290 K source.",
        "The model's parameters come from the block runs of the model bench at the same corner and code.",
        "",
    ]
    for corner in corners:
        codes_record = load("codes", corner)
        band_record = load("band", corner)
        sigma = ratio_sigma(corner)
        imbalances, reached = mismatch_draws(codes_record, sigma)

        lines += [*heading(f"Noise figure at 1 GHz against the 300 MHz imbalance, all 64 codes, {corner}"), "Command:", "",
                  f"``{command_line('codes', 'model_codes', corner, 0)}``", "",
                  f"The search reaches code {codes_record['reached']}. Imbalance is outp over outn at 300 MHz.", ""]
        body = [[row["code"], f"{row['imbalance_db']:.3f}", f"{row['nf_model_db']:.3f}", f"{row['nf_transistor_db']:.3f}",
                 f"{row['nf_model_db'] - row['nf_transistor_db']:+.3f}"] for row in codes_record["rows"]]
        lines += table(["code", "imbalance (dB)", "model NF (dB)", "transistor NF (dB)", "model - transistors"], body)

        lines += [*heading(f"Imbalance after the search, mismatch draws, {corner}"), "Commands:", "",
                  f"``{command_line('mismatch', 'model_ratio', corner, MISMATCH_SAMPLES)}``", "",
                  f"``{command_line('codes', 'model_codes', corner, 0)}``", "",
                  f"We draw {DRAWS} samples with seed {SEED}. Each draw scales outp's 300 MHz amplitudes by a",
                  f"path-gain error of sigma {sigma:.4f} dB, the sigma of outp over outn at code 32 over the",
                  f"{MISMATCH_SAMPLES} mismatch samples of the 64-code .ac sweep, and adds a comparator offset of sigma",
                  f"{OFFSET_SIGMA * 1e3:.2f} mV (the offset_sigma row's bound, since trim's offset run is not repeated",
                  "here). The search then runs on the nominal .ac amplitudes.", ""]
        share = float(np.mean(imbalances <= MAXIMUM_IMBALANCE_DB))
        body = [["median imbalance (dB)", f"{np.median(imbalances):.3f}"],
                ["95th percentile (dB)", f"{np.percentile(imbalances, 95):.3f}"],
                ["largest (dB)", f"{np.max(imbalances):.3f}"],
                ["share at or below 0.8 dB", f"{share:.3f}"],
                ["codes reached", f"{reached.min()} to {reached.max()}"],
                ["draws at code 0 or 63", f"{int(np.sum((reached == 0) | (reached == CODES - 1)))}"]]
        lines += table(["figure", "value"], body)

        lines += [*heading(f"Noise figure from 0.2 to 2 GHz at the reached code, {corner}"), "Command:", "",
                  f"``{command_line('band', 'model_band', corner, 0)}``", ""]
        body = [[f"{row['frequency_ghz']:.1f}", f"{row['nf_model_db']:.3f}", f"{row['nf_transistor_db']:.3f}",
                 f"{row['nf_model_db'] - row['nf_transistor_db']:+.3f}"] for row in band_record["rows"]]
        lines += table(["frequency (GHz)", "model NF (dB)", "transistor NF (dB)", "model - transistors"], body)
    DOCUMENT.write_text("\n".join(lines))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "codes":
        codes()
    elif mode == "ratio":
        ratio()
    elif mode == "band":
        band()
    elif mode == "document":
        document(sys.argv[2:] or ["tt"])
    else:
        sys.exit("usage: model_records.py codes | ratio | band | document [CORNER ...]")


if __name__ == "__main__":
    testbench.run_bench("model_records", main)
