from pathlib import Path

from . import model, testbench
from .checks import MeasurementError
from .ngspice import echo as echo_lines
from .ngspice import echoed, simulate
from .noise import noise_figure_from_spectra

ROOT = Path(__file__).resolve().parent.parent
VALUE = "model_value"

# Devices that the blocks copy from the core's schematic, by instance name
DEVICES = ["xm1", "xm2", "xm3", "xrdeg", "xrb", "xr1a", "xr1b", "xr2a", "xr2b"]

# Inner nets of the core, as the schematic and as the extracted core name them
INNER = {"vg1": ("xdut.xcore.xcg.vg1", "xdut.xcore.xcg_vg1"),
         "g2": ("xdut.xcore.xcs.g2", "xdut.xcore.xcs_g2")}
NETS = {"rfin": "rfin", "xcg": "xdut.xcg", "xcs": "xdut.xcs", "vg3": "xdut.ibias_sink", "vbias": "xdut.vbias_cs",
        "ibias_bufp": "xdut.ibias_bufp", "ibias_bufn": "xdut.ibias_bufn"}


def run(folder, name, lines):
    log = simulate(folder, name, "\n".join(lines + [".endc", ".end", ""]))
    try:
        return echoed(log, VALUE)
    except MeasurementError as error:
        raise MeasurementError(f"{name}.sp: {error}") from None


def echo(name, expression):
    return echo_lines(VALUE, name, expression)


def inner_nets(env):
    extracted = "xcs_g2" in Path(env["SIGNOFF_NETLIST"]).read_text()
    return {**NETS, **{name: pair[extracted] for name, pair in INNER.items()}}


def device_lines(path):
    """Each listed device's model and sizes from the core's schematic."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in DEVICES:
            model_index = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model_index is None:
                raise MeasurementError(f"no kit model on the line of {words[0]} in {path}")
            devices[words[0]] = " ".join(words[model_index:])
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")
    return devices


# AMPLIFIER AT THE REACHED CODE

def amplifier(env, folder, code, frequencies):
    vdd = float(env["SIGNOFF_VDD"])
    nets = inner_nets(env)
    lines = testbench.amplifier_lines(env, "popbalun model amplifier") + [".control", *testbench.code_lines(code, vdd), "op"]
    for name, net in nets.items():
        lines += echo(f"v_{name}", f"v({net})")
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency} {frequency}"]
        lines += echo(f"alpha_{index}", f"mag(v({nets['g2']})/v(rfin))")
        lines += [f"noise v(outp,outn) vsource lin 1 {frequency} {frequency}"]
        lines += echo(f"onoise_{index}", "onoise_spectrum")
        lines += echo(f"inoise_{index}", "inoise_spectrum")
    return run(folder, "amplifier", lines)


# BLOCK RUNS

def blocks(env, folder, bias, frequencies):
    """Each device or block alone at the amplifier's operating point, with every terminal held by a source."""
    devices = device_lines(ROOT / "design" / "lna_core.spice")
    lines = [
        "* popbalun model blocks",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vdd vdd 0 {vdd}",
        "",
        "* CG DEVICE",
        f"vd1 d1x 0 dc {bias['v_xcg']}",
        "vm1 d1x d1 0",
        f"vg1 g1 0 dc {bias['v_vg1']} ac 1",
        f"vs1 s1 0 dc {bias['v_rfin']}",
        f"xm1 d1 g1 s1 0 {devices['xm1']}",
        "hm1 n1 0 vm1 1",
        "",
        "* CS DEVICE",
        f"vd2 d2x 0 dc {bias['v_xcs']}",
        "vm2 d2x d2 0",
        f"vg2 g2 0 dc {bias['v_g2']} ac 1",
        f"xm2 d2 g2 0 0 {devices['xm2']}",
        "hm2 n2 0 vm2 1",
        "",
        "* SINK AND ITS DEGENERATION",
        f"vd3 d3x 0 dc {bias['v_rfin']} ac 1",
        "vm3 d3x d3 0",
        f"vg3 g3 0 dc {bias['v_vg3']}",
        f"xm3 d3 g3 s3 0 {devices['xm3']}",
        f"xrdeg s3 0 0 {devices['xrdeg']}",
        "hm3 n3 0 vm3 1",
        "",
        "* RB",
        f"vrb_top rbx 0 dc {bias['v_vbias']}",
        f"vrb_bottom rb2 0 dc {bias['v_g2']} ac 1",
        "vmrb rbx rb1 0",
        f"xrb rb1 rb2 0 {devices['xrb']}",
        "hmrb nrb 0 vmrb 1",
        "",
        "* LOADS",
        f"vl1 l1 0 dc {bias['v_xcg']} ac 1",
        "vml1 vdd l1t 0",
        f"xr1a l1t l1 0 {devices['xr1a']}",
        f"xr1b l1t l1 0 {devices['xr1b']}",
        "hml1 nl1 0 vml1 1",
        f"vl2 l2 0 dc {bias['v_xcs']} ac 1",
        "vml2 vdd l2t 0",
        f"xr2a l2t l2 0 {devices['xr2a']}",
        f"xr2b l2t l2 0 {devices['xr2b']}",
        "hml2 nl2 0 vml2 1",
        "",
        "* BUFFERS",
        "* inputs held by sources, each loaded by 1 pF",
        f"vbp_in bp_in 0 dc {bias['v_xcg']} ac 1",
        f"vbp_bias bp_bias 0 dc {bias['v_ibias_bufp']}",
        "xbp bp_in bp_out bp_bias vdd 0 out_buffer",
        "cbp bp_out 0 1p",
        f"vbn_in bn_in 0 dc {bias['v_xcs']} ac 1",
        f"vbn_bias bn_bias 0 dc {bias['v_ibias_bufn']}",
        "xbn bn_in bn_out bn_bias vdd 0 out_buffer",
        "cbn bn_out 0 1p",
        "",
        ".control",
        "op",
    ]
    for index, name in [("1", "m1"), ("2", "m2")]:
        device = f"@m.x{name}.msky130_fd_pr__nfet_01v8"
        lines += echo(f"gm{index}", f"{device}[gm]")
        lines += echo(f"gmb{index}", f"{device}[gmbs]")
        lines += echo(f"gds{index}", f"{device}[gds]")
    lines += echo("current_load1", "i(vml1)") + echo("current_load2", "i(vml2)")
    lines += echo("current_m1", "i(vm1)") + echo("current_m2", "i(vm2)")
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency} {frequency}"]
        lines += echo(f"sink_conductance_{index}", "real(i(vm3))")
        lines += echo(f"buffer_p_gain_{index}", "mag(v(bp_out))")
        lines += echo(f"buffer_n_gain_{index}", "mag(v(bn_out))")
        for output, source, name in [("n1", "vg1", "m1"), ("n2", "vg2", "m2"), ("n3", "vd3", "sink"),
                                     ("nrb", "vrb_bottom", "rb"), ("nl1", "vl1", "load1"), ("nl2", "vl2", "load2"),
                                     ("bp_out", "vbp_in", "buffer_p"), ("bn_out", "vbn_in", "buffer_n")]:
            lines += [f"noise v({output}) {source} lin 1 {frequency} {frequency}"]
            lines += echo(f"{name}_noise_{index}", "onoise_spectrum^2")
    return run(folder, "blocks", lines)


def parameters(bias, block, index, temperature, vdd):
    four_kt = 4 * model.BOLTZMANN * temperature
    try:
        figures = {
            "gm1": block["gm1"], "gmb1": block["gmb1"], "gds1": block["gds1"],
            "gamma1": block[f"m1_noise_{index}"] / (four_kt * block["gm1"]),
            "gm2": block["gm2"], "gds2": block["gds2"],
            "gamma2": block[f"m2_noise_{index}"] / (four_kt * block["gm2"]),
            "alpha": bias[f"alpha_{index}"],
            "r1": (vdd - bias["v_xcg"]) / block["current_load1"],
            "r2": (vdd - bias["v_xcs"]) / block["current_load2"],
            "load1_noise": block[f"load1_noise_{index}"],
            "load2_noise": block[f"load2_noise_{index}"],
            "sink_noise": block[f"sink_noise_{index}"],
            "sink_conductance": block[f"sink_conductance_{index}"],
            "rb_noise": block[f"rb_noise_{index}"],
            "buffer_p_noise": block[f"buffer_p_noise_{index}"],
            "buffer_n_noise": block[f"buffer_n_noise_{index}"],
            "buffer_p_gain": block[f"buffer_p_gain_{index}"],
            "buffer_n_gain": block[f"buffer_n_gain_{index}"],
            "temperature": temperature,
        }
    except KeyError as error:
        raise MeasurementError(f"a block run printed no {error.args[0]}") from None
    return model.Parameters.from_figures(figures)


def evaluate(env, folder, code, frequencies):
    """Model and transistor noise figures (dB) with the model's parameters, at each frequency."""
    vdd = float(env["SIGNOFF_VDD"])
    temperature = testbench.kelvin(env)
    bias = amplifier(env, folder, code, frequencies)
    missing = [f"v_{name}" for name in inner_nets(env) if f"v_{name}" not in bias]
    if missing:
        raise MeasurementError(f"the amplifier run printed no {', '.join(missing)}")
    block = blocks(env, folder, bias, frequencies)

    results = []
    for index, _ in enumerate(frequencies):
        p = parameters(bias, block, index, temperature, vdd)
        try:
            transistors = noise_figure_from_spectra(bias[f"onoise_{index}"], bias[f"inoise_{index}"],
                                                    testbench.SOURCE_RESISTANCE, temperature)
        except KeyError as error:
            raise MeasurementError(f"the amplifier run printed no {error.args[0]}") from None
        except MeasurementError as error:
            raise MeasurementError(f"the amplifier's noise run: {error}") from None
        results.append((p, model.noise_figure_db(p), transistors))
    return results
