import os
import sys
from pathlib import Path

import numpy as np

from .checks import MeasurementError
from .ngspice import echoed, simulate
from .search import CODES, MID_CODE, search
from .sparameters import worst_s11_db
from .noise import noise_figure_from_spectra
from .raw import read_raw
from .tone import imbalance_db

ROOT = Path(__file__).resolve().parent.parent

TONE = 300e6
TONE_SOURCE = 0.0632  # V peak open-circuit, -20 dBm available from 50 ohm; the .ac source is 1 V
GAIN_FREQUENCY = 1e9
BAND = (TONE, 1.5e9)  # the tone is the first point
BAND_POINTS = 25  # 50 MHz steps, so 1 GHz is a point
SOURCE_RESISTANCE = 50.0
MINIMUM_GAIN_DB = 14.0
MAXIMUM_IMBALANCE_DB = 0.8
NODESET = ".nodeset v(xdut.vbias_cs)=0.7 v(xdut.ibias_cs)=0.9 v(xdut.xcs)=1.0"

# OFFSET RUN
# A copy of the detector pair and comparator, with a bias block of its own, sees two antiphase tones of
# known amplitude through 40 ohm into 1 pF. Strobes come 200 ns apart from the kit's clock gate, and the
# decision after the second one is read. The amplitude step of outp that flips the decision is bisected.
OFFSET_AMPLITUDE = 0.17  # V peak at each output, near the tone's swing at -20 dBm
OFFSET_SPAN = 0.016  # V, bisection from -span to +span
OFFSET_STEPS = 8  # 0.125 mV resolution
OFFSET_STOP = 395e-9  # 45 ns after the second strobe
OFFSET_TIMESTEP = 40e-12  # agrees with 20 ps and three strobes within 0.125 mV on a mismatch sample



def run_bench(bench, main):
    """Runs a bench's main and prints the figures it returns; a failed measurement ends the bench non-zero."""
    try:
        figures = main()
    except MeasurementError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in (figures or {}).items():
        print(f"{name} = {value:.6g}")


def environment():
    """What signoff gives a command bench: header, netlist, run folder, supply and temperature."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def kelvin(env):
    return float(env["SIGNOFF_TEMP"]) + 273.15


def bit_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(6)]


def code_lines(code, vdd):
    return [f"alter vcode{bit} dc = {level}" for bit, level in enumerate(bit_levels(code, vdd))]


# AMPLIFIER TESTBENCH
# The whole analog part at a static code, fed from 50 ohm through the 100 pF block and the 200 fF pad,
# each output loaded by 1 pF.
def netlist_head(env, title):
    """The corner's header, the cells and the top level, and the supply."""
    return [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'design' / 'popbalun.spice'}",
        "vdd vdd 0 {vdd}",
        "",
    ]


def amplifier_lines(env, title):
    return netlist_head(env, title) + amplifier_body()


def amplifier_body():
    return [
        "* AMPLIFIER AT A STATIC CODE",
        "ven en 0 {vdd}",
        "vclock clk_pad 0 0",
        "vstrobe strobe 0 0",
        "vsettle settle 0 0",
        *[f"vcode{bit} code{bit} 0 dc 0" for bit in range(6)],
        "vsource source 0 dc 0 ac 1",
        f"rsource source port {SOURCE_RESISTANCE}",
        "cblock port rfin 100p",
        "cpad rfin 0 200f",
        "xdut rfin outp outn clk_pad clk en code0 code1 code2 code3 code4 code5 strobe decision settle vdd 0 popbalun_analog",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        "* A guess near the regulated state of the CS bias loop, its only DC state since the latch release",
        "* in cs_bias; it shortens the operating point's search and chooses no state.",
        NODESET,
        "",
    ]


# TRIM DECKS
# Three sessions. The offset run holds the offset copy alone, because the amplifier's nodes, powered down,
# slowed its transients five- to sixfold. The copy comes before the amplifier in the netlist of the other two, so
# a mismatch sample draws the same values for it in every session. The noise run is a session on exactly
# the netlist of the 64-code run, so it keeps the sample's draw, and it runs only at the reached code and
# at code 32.
def trim_netlist(env, title):
    return netlist_head(env, title) + offset_copy(env) + amplifier_body()


def offset_copy(env):
    vdd = float(env["SIGNOFF_VDD"])
    return [
        "* OFFSET RUN COPY",
        "xoffset_bias vdd offset_vbn offset_vbn offset_vbp 0 0 0 0 offset_ibias offset_ibias_cmp offset_gate_supply vdd 0 bias",
        f"voffset_p offset_source_p 0 dc 0 sin({0.45 * vdd} {OFFSET_AMPLITUDE} {TONE} 0 0 0)",
        f"voffset_n offset_source_n 0 dc 0 sin({0.45 * vdd} {OFFSET_AMPLITUDE} {TONE} 0 0 180)",
        "roffset_p offset_source_p offset_outp 40",
        "roffset_n offset_source_n offset_outn 40",
        "coffset_p offset_outp 0 1p",
        "coffset_n offset_outn 0 1p",
        "xoffset_detectors offset_outp offset_outn offset_avgp offset_avgn offset_ibias vdd 0 detectors",
        "xoffset_cmp offset_avgp offset_avgn offset_strobe offset_decision offset_ibias_cmp vdd 0 comparator",
        "xoffset_gate offset_clock vdd 0 0 vdd vdd offset_strobe sky130_fd_sc_hd__dlclkp_1",
        "xoffset_load offset_decision 0 0 vdd vdd offset_decision_buffered sky130_fd_sc_hd__buf_2",
        f"voffset_clock offset_clock 0 pulse(0 {vdd} 150n 0.2n 0.2n 50n 200n)",
        "",
    ]


def trim_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = trim_netlist(env, "popbalun trim search") + [
        ".control",
        "set filetype=binary",
        "set appendwrite",
    ]
    # ngspice keeps every plot of a control block until the run ends, so each plot is destroyed once
    # written. The tone is the band's first point, so one operating point serves both files.
    lines += ["save outp outn rfin port source"]
    for code in range(CODES):
        lines += code_lines(code, vdd)
        lines += [
            f"ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}",
            "write tone.raw v(outp) v(outn)",
            "write band.raw v(outp) v(outn) v(rfin) v(port) v(source)",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def offset_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = netlist_head(env, "popbalun trim offset") + offset_copy(env) + [".control"]
    # A meas result lives in the transient's plot, so the step's plots go only after the if that reads it.
    lines += [
        "save offset_decision",
        f"set bisect_low = {-OFFSET_SPAN}",
        f"set bisect_high = {OFFSET_SPAN}",
        f"repeat {OFFSET_STEPS}",
        "  let bisect_middle = ($bisect_low + $bisect_high)/2",
        '  set bisect_value = "$&bisect_middle"',
        f"  let bisect_amplitude = {OFFSET_AMPLITUDE} + $bisect_value",
        f"  alter @voffset_p[sin] = [ {0.45 * vdd} $&bisect_amplitude {TONE} 0 0 0 ]",
        f"  tran {OFFSET_TIMESTEP} {OFFSET_STOP} 0 {OFFSET_TIMESTEP}",
        f"  meas tran bisect_level find v(offset_decision) at={OFFSET_STOP}",
        f"  if bisect_level > {vdd / 2}",
        '    set bisect_high = "$bisect_value"',
        "  else",
        '    set bisect_low = "$bisect_value"',
        "  end",
        "  destroy all",
        "end",
        "let bisect_flip = ($bisect_low + $bisect_high)/2",
        'echo "offset flip_v $&bisect_flip"',
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def noise_deck(env, codes):
    vdd = float(env["SIGNOFF_VDD"])
    lines = trim_netlist(env, "popbalun trim noise") + [".control", "set filetype=binary", "set appendwrite"]
    for code in codes:
        lines += code_lines(code, vdd)
        lines += [
            f"noise v(outp,outn) vsource lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}",
            "write noise.raw onoise_spectrum inoise_spectrum",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


# TRIM RUN
def run_trim(env):
    """Runs the offset run, the 64-code deck and the noise run in the bench's folder and returns trim's
    figures."""
    folder = Path(env["SIGNOFF_DIR"])
    offset = offset_from_log(simulate(folder, "trim_offset", offset_deck(env)))
    simulate(folder, "trim", trim_deck(env), ["tone.raw", "band.raw"])
    code = search(*tone_amplitudes(folder), offset).code
    simulate(folder, "trim_noise", noise_deck(env, [code, MID_CODE]), ["noise.raw"])
    return trim_figures(folder, kelvin(env), offset)


def offset_from_log(log):
    """Offset added to outp's amplitude (V): minus the step of outp at which the decision flips."""
    values = echoed(log, "offset")
    if "flip_v" not in values:
        raise MeasurementError("the offset run printed no result")
    flip = values["flip_v"]
    if abs(flip) > OFFSET_SPAN * (1 - 2 ** -OFFSET_STEPS) - 1e-7:
        raise MeasurementError(f"the offset run ended at the edge of its span ({flip * 1e3:.3f} mV)")
    return -flip


def plots_in(folder, name, count):
    plots = read_raw(Path(folder) / name)
    if len(plots) != count:
        raise MeasurementError(f"{name} holds {len(plots)} plots, not {count}")
    return plots


def per_code(folder, name):
    return plots_in(folder, name, CODES)


def tone_amplitudes(folder, name="tone.raw"):
    """300 MHz amplitudes (V peak) at outp and outn over the 64 codes, for the -20 dBm tone."""
    tone = per_code(folder, name)
    return (TONE_SOURCE * np.array([abs(plot.value_at("v(outp)", TONE)) for plot in tone]),
            TONE_SOURCE * np.array([abs(plot.value_at("v(outn)", TONE)) for plot in tone]))


def trim_figures(folder, temperature, offset):
    """trim's figures from the files that its decks wrote, with the search at the measured offset. The noise
    file holds the reached code and code 32, in that order."""
    amplitude_p, amplitude_n = tone_amplitudes(folder)
    band = per_code(folder, "band.raw")
    result = search(amplitude_p, amplitude_n, offset)
    noise = dict(zip([result.code, MID_CODE], plots_in(folder, "noise.raw", 2)))

    def gain_db(code):
        plot = band[code]
        output = plot.value_at("v(outp)", GAIN_FREQUENCY) - plot.value_at("v(outn)", GAIN_FREQUENCY)
        return 20 * np.log10(abs(output) / abs(plot.value_at("v(rfin)", GAIN_FREQUENCY)))

    def s11_db(code):
        plot = band[code]
        return worst_s11_db(plot.scale.real, plot.vector("v(source)"), plot.vector("v(port)"), *BAND)

    def nf_db(code):
        plot = noise[code]
        return noise_figure_from_spectra(plot.value_at("onoise_spectrum", GAIN_FREQUENCY),
                                         plot.value_at("inoise_spectrum", GAIN_FREQUENCY),
                                         SOURCE_RESISTANCE, temperature)

    code = result.code
    steps = np.diff(amplitude_n) / amplitude_n[:-1]
    return {
        "code": code,
        "gain_db": gain_db(code),
        "s11_db": s11_db(code),
        "nf_db": nf_db(code),
        "imbalance_db": result.imbalance_db,
        "nf_untrimmed_db": nf_db(MID_CODE),
        "imbalance_untrimmed_db": result.imbalance_untrimmed_db,
        "yield": float(gain_db(code) >= MINIMUM_GAIN_DB and result.imbalance_db <= MAXIMUM_IMBALANCE_DB),
        "offset_mv": 1e3 * offset,
        "cs_span_low_pct": 100 * (amplitude_n[0] / amplitude_n[MID_CODE] - 1),
        "cs_span_high_pct": 100 * (amplitude_n[-1] / amplitude_n[MID_CODE] - 1),
        "cs_step_largest_pct": 100 * float(np.max(steps)),
        "cs_step_smallest_pct": 100 * float(np.min(steps)),
        "range_low_db": imbalance_db(amplitude_p[0], amplitude_n[0]),
        "range_high_db": imbalance_db(amplitude_p[-1], amplitude_n[-1]),
    }


# SMALL-SIGNAL SWEEP
def small_signal_amplitudes(env):
    """outp and outn at 300 MHz over the 64 codes from .ac alone, for benches that run no trim deck."""
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    lines = amplifier_lines(env, "popbalun small-signal sweep") + [".control", "set filetype=binary", "set appendwrite"]
    for code in range(CODES):
        lines += code_lines(code, vdd) + [f"ac lin 1 {TONE} {TONE}", "write ac_tone.raw v(outp) v(outn)"]
    simulate(folder, "sweep", "\n".join(lines + [".endc", ".end", ""]), ["ac_tone.raw"])
    return tone_amplitudes(folder, "ac_tone.raw")
