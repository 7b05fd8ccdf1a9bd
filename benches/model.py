#!/usr/bin/env python3
"""The Verilog-A model's parameters from block runs, and the model against the transistors at 10 pF."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import post
import tc_run
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL_NAME = "davrin_tia_model"

NOISE_LOW_HZ = 100.0
NOISE_HIGH_HZ = 50e3

# fit windows
AMPLIFIER_HZ = (1.0, 10e6)
NETWORK_HZ = (10.0, 20e6)
OTA_NOISE_HZ = (10.0, 200e3)
VREF_NOISE_HZ = (10.0, 10e3)
INPUT_NOISE_HZ = (10.0, 5e3)
RANGE_HZ = (10.0, 20e6)

# Range defaults, used until the netlist holds davrin_range and the top has
# the range controls
RANGE_DEFAULTS = {"r2": 1.061e6, "ron": 3e3, "rshunt": 3e3, "miller": 5.0}

LOAD_FARAD = 2e-12
NODESET_CORE = ("fb", "nz") + tuple(f"r{index}" for index in range(1, 16))


class ModelError(MeasureError):
    pass


# netlist and deck pieces

def subcircuit_ports(text, name):
    """Ports of .subckt name in netlist text, continuation lines joined."""
    text = text.replace("\n+", " ")
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if len(found) != 1:
        raise ModelError(f"{len(found)} definitions of .subckt {name}, expected one")
    return [word for word in found[0].split() if "=" not in word]


def instance(label, cell, ports, nodes, optional=()):
    """An instance line of cell, its ports wired by name from nodes.

    Every port must be wired. A name in optional may be missing from the ports,
    any other name of nodes must be one of them.
    """
    unwired = [port for port in ports if port not in nodes]
    if unwired:
        raise ModelError(f"{cell}: no node for port {', '.join(unwired)}")
    unused = [name for name in nodes if name not in ports and name not in optional]
    if unused:
        raise ModelError(f"{cell}: no port {', '.join(unused)}")
    return f"{label} {' '.join(nodes[port] for port in ports)} {cell}"


def tc_header(header, run, temp):
    """The header with the kit's resistor models replaced by a copy that restores
    res_xhigh_po's temperature coefficient, its .param lines, and the factor."""
    includes = re.findall(rf"(?m)^\.include\s+(\S*/{tc_run.RESISTORS})\s*$", header)
    if len(includes) != 1:
        raise ModelError(f"the header includes {tc_run.RESISTORS} {len(includes)} times, not once")
    models = Path(includes[0]).read_text()
    copy = run / f"tc_{tc_run.RESISTORS}"
    copy.write_text(tc_run.corrected(models, temp))
    factor = tc_run.body_factor(models, temp)
    params = re.findall(r"(?m)^\.param .*$", header) + [f".param johnson_tc = {{{factor}}}"]
    return header.replace(includes[0], str(copy)), params, factor


def seeded(run, text):
    """A block deck with its operating point seeded by a power-up transient, as tc_run seeds a bench."""
    lines = text.split("\n")
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        return text
    circuit = [line for line in lines[:start] if line.strip().lower() != ".end"]
    run.mkdir(parents=True, exist_ok=True)
    nodesets = tc_run.seed(run, "", circuit, post.environment_float("SIGNOFF_VDD"), node=None)
    return "\n".join(lines[:start] + nodesets + lines[start:])


def run_ngspice(run, name, text):
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log_path = run / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^Error", log_text):
        raise ModelError(f"ngspice failed on {deck.name}; see {log_path}")
    # ngspice only warns of a model parameter that it does not know
    if re.search(r"(?im)unrecognized parameter|^warning: model issue", log_text):
        raise ModelError(f"ngspice ignored a model parameter in {deck.name}; see {log_path}")
    return log_text


class Bench:
    """The corner's header, with the coefficient restored, and the cells' netlist."""

    def __init__(self, run, header, netlist, temp):
        self.run = run
        self.netlist = netlist
        self.netlist_text = netlist.read_text()
        self.header, self.params, self.factor = tc_header(header, run, temp)
        self.supplied = frozenset(tc_run.subcircuit_names(self.netlist_text))
        top = ROOT / "spice" / "davrin_tia.spice"
        self.top_lines = tc_run.deck_lines(top.read_text().split("\n"), top, self.supplied)
        self.top_text = "\n".join(self.top_lines)

    def deck(self, title, body, with_top=True):
        top = self.top_lines if with_top else []
        return (f"* {title}\n{self.header}.include {self.netlist}\n" + "\n".join(top + body + self.params)
                + "\n.end\n")

    def ports(self, cell):
        return subcircuit_ports(self.netlist_text + "\n" + self.top_text, cell)

    def has(self, cell):
        return cell in self.supplied or cell in tc_run.subcircuit_names(self.top_text)

    def bench_deck(self, name, folder=None):
        """A bench deck of benches/, its includes read in, as tc_run builds it.

        Given a folder, its operating point is seeded there by a power-up, as
        tc_run seeds a small-signal bench; a transient bench passes none.
        """
        path = ROOT / "benches" / f"{name}.sp"
        body = tc_run.deck_lines(path.read_text().split("\n")[1:], path, self.supplied) + self.params
        head = f"* {name} with the resistor temperature coefficient restored\n{self.header}.include {self.netlist}\n"
        if folder is not None:
            body += tc_run.seed(folder, head, body, post.environment_float("SIGNOFF_VDD"))
        return head + "\n".join(body) + "\n.end\n"


# the input pair's tail sits about 1 V above vref
TAIL_ABOVE_VREF = 1.0


def core_nodesets(prefix, level):
    names = " ".join(f"v({prefix}{name})={level:g}" for name in NODESET_CORE)
    return f".nodeset {names} v({prefix}tail)={level + TAIL_ABOVE_VREF:g}"


# transistor block runs

def open_loop_deck(bench, range_on=False):
    """The main loop broken at Rc's vout end as the loop bench does, 10 pF on iin."""
    nodes = {"vdd": "vdd", "vss": "0", "iin": "iin", "vout": "vout", "rc": "rc",
             "series_on": "vdd" if range_on else "0", "shunt_on": "0" if range_on else "vdd"}
    line = instance("xdut", "davrin_tia_rc", bench.ports("davrin_tia_rc"), nodes,
                    optional=("series_on", "shunt_on"))
    body = [
        ".include " + str(ROOT / "benches" / "nodeset_loop.spice"),
        "vsup sup 0 {vdd}",
        "rsup sup vdd 10",
        f"vfactor factor 0 dc {{{bench.factor}}}",
        line,
        "vprobe rc vout dc 0 ac 1",
        "iprobe 0 rc dc 0 ac 0",
        "cpd iin 0 10p",
        "cl vout 0 2p",
        ".control",
        "op",
        "wrdata op.dat i(vsup) v(vout) v(xdut.vref) v(xdut.out1) v(factor)",
        "reset",
        "ac dec 20 1 100meg",
        "wrdata open_voltage.dat v(vout) v(iin) v(xdut.vref) i(vprobe)",
        "reset",
        "alter @vprobe[acmag]=0",
        "alter @iprobe[acmag]=1",
        "ac dec 20 1 100meg",
        "wrdata open_current.dat v(vout) v(iin) v(xdut.vref) i(vprobe)",
        ".endc",
    ]
    return bench.deck("forward amplifier, main loop broken at rc", body)


def amplifier_response(folder, load=LOAD_FARAD):
    """Gain and output impedance of the forward amplifier from the two injections.

    Each run gives vout = A (vref - iin) - Zo io, where io is the current that
    the output gives to the network and the load; two runs solve for A and Zo.
    """
    runs = []
    for name in ("open_voltage", "open_current"):
        freq, (vout, iin, vref, probe) = measure.read_sweep(folder / f"{name}.dat", 4, True)
        runs.append((freq, vout, vref - iin, 2j * np.pi * freq * load * vout - probe))
    (freq, v1, d1, i1), (freq2, v2, d2, i2) = runs
    if not np.array_equal(freq, freq2):
        raise ModelError(f"{folder}: the two injections have different frequencies")
    determinant = i1 * d2 - d1 * i2
    if np.any(np.abs(determinant) == 0):
        raise ModelError(f"{folder}: the two injections do not separate gain and output impedance")
    gain = (i1 * v2 - v1 * i2) / determinant
    output = (d1 * v2 - d2 * v1) / determinant
    return freq, gain, output


def core_nodes(bench, label="xcore", **nodes):
    """An instance of davrin_core beside a bias, with fb on a node of its own where the core brings it out."""
    base = {"vdd": "vdd", "vss": "0", "vref": "vref", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn",
            "vcl": "vcl", "fb": f"fb_{label}"}
    base.update(nodes)
    return instance(label, "davrin_core", bench.ports("davrin_core"), base, optional=("fb",))


def bias_line(bench):
    nodes = {name: name for name in ("vdd", "vbp", "vbn", "vcp", "vcn", "vcl", "vref", "vraw")}
    nodes["vss"] = "0"
    return instance("xbias", "davrin_bias", bench.ports("davrin_bias"), nodes)


def network_deck(bench, out1, vref):
    """The core beside its bias, out1 held, the network driven at rc with iin held and the other way round."""
    body = [
        "vsup sup 0 {vdd}",
        "rsup sup vdd 10",
        bias_line(bench),
        core_nodes(bench, iin="iin", rc="rc", out1="out1", vout="vo"),
        # vref is held by its filter capacitor alone, so the sources that hold
        # and drive the network's ends go to ground at vref's level
        f"vout1 out1 0 dc {out1:.6g}",
        f"vvo vo 0 dc {vref:.6g}",
        f"viin iin 0 dc {vref:.6g} ac 0",
        f"vrc rc 0 dc {vref:.6g} ac 1",
        core_nodesets("xcore.", vref),
        ".control",
        "op",
        "wrdata op.dat i(vsup) v(vref)",
        "reset",
        "ac dec 20 1 100meg",
        "wrdata network_rc.dat i(vrc) i(viin)",
        "reset",
        "alter vrc acmag=0",
        "alter viin acmag=1",
        "ac dec 20 1 100meg",
        "wrdata network_iin.dat i(viin)",
        ".endc",
    ]
    return bench.deck("feedback network beside the OTA, out1 held", body, with_top=False)


def johnson_bias_lines():
    """The noise bench's Johnson sources of the bias resistors, renamed for a bias instance xbias."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    pattern = dict(post.JOHNSON_GROUPS)["vref"]
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and pattern.fullmatch(words[0].lower()):
            lines.append(line.replace("xdut.xtia.xbias.", "xbias.").replace("xdut.xtia.vref", "vref").replace("xdut.xtia.vraw", "vraw"))
    if not lines:
        raise ModelError("benches/noise.sp has no Johnson sources for the bias")
    return lines


def noise_deck(bench, out1, vref):
    """The OTA's input-referred noise with out1 free above DC, and vref's own noise."""
    body = [
        ".include " + str(ROOT / "benches" / "johnson.spice"),
        "vsup sup 0 {vdd}",
        "rsup sup vdd 10",
        bias_line(bench),
        *johnson_bias_lines(),
        # Both ends of the network take the input, so Rf carries no current,
        # and Cm1 goes to ground, away from vref.
        core_nodes(bench, iin="in", rc="in", out1="out1", vout="0"),
        "vin in vref dc 0 ac 1",
        "lhold out1 hold 1meg",
        f"vhold hold 0 dc {out1:.6g}",
        "cvref vref 0 0.02p",
        core_nodesets("xcore.", vref),
        # A second core with iin held: the noise current of what hangs on iin
        # (the input clamp) flows in vheld, which a voltage carries out.
        core_nodes(bench, "xheld", iin="held", rc="heldrc", out1="out1b", vout="0"),
        f"vheld held hold_dc dc 0",
        f"vheldrc heldrc hold_dc dc 0",
        f"vhold_dc hold_dc 0 dc {vref:.6g}",
        "lholdb out1b holdb 1meg",
        f"vholdb holdb 0 dc {out1:.6g}",
        "hsense sense 0 vheld 1",
        core_nodesets("xheld.", vref),
        ".control",
        "op",
        "wrdata op.dat i(vsup) v(vref)",
        "reset",
        "noise v(out1) vin dec 20 10 1meg",
        "setplot previous",
        "wrdata ota_noise.dat inoise_spectrum",
        "reset",
        "noise v(vref) vin dec 20 10 1meg",
        "setplot previous",
        "wrdata vref_noise.dat onoise_spectrum",
        "reset",
        "noise v(sense) vin dec 20 10 1meg",
        "setplot previous",
        "wrdata input_noise.dat onoise_spectrum",
        ".endc",
    ]
    return bench.deck("OTA input-referred noise and vref noise", body, with_top=False)


def range_deck(bench, vref):
    """davrin_range alone in the 1 MOhm range: iin driven, fb held."""
    nodes = {"vdd": "vdd", "vss": "0", "iin": "iin", "fb": "fb", "vraw": "vref", "out1": "out1",
             "vout": "vout", "series_on": "vdd", "shunt_on": "0"}
    body = [
        "vsup sup 0 {vdd}",
        "rsup sup vdd 10",
        f"vvref vref 0 dc {vref:.6g}",
        instance("xrange", "davrin_range", bench.ports("davrin_range"), nodes),
        "viin iin vref dc 0 ac 1",
        "vfb fb vref dc 0 ac 0",
        "vout1 out1 vref dc 0",
        "vvout vout vref dc 0",
        ".control",
        "op",
        "reset",
        "ac dec 20 1 100meg",
        "wrdata range_r2.dat i(vfb)",
        ".endc",
    ]
    return bench.deck("davrin_range alone, 1 MOhm range", body, with_top=False)


# fits

def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt on a real residual vector; returns the parameters and the rms residual."""
    x = np.asarray(start, dtype=float)
    r = residual(x)
    if not np.all(np.isfinite(r)):
        raise ModelError("the fit's residual is not finite at its start")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for index in range(x.size):
            step = np.zeros_like(x)
            step[index] = 1e-6
            jacobian[:, index] = (residual(x + step) - r) / 1e-6
        gradient = jacobian.T @ r
        hessian = jacobian.T @ jacobian
        while True:
            try:
                step = np.linalg.solve(hessian + damping * np.diag(np.diag(hessian) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                step = np.full_like(x, np.nan)
            trial = x + step
            trial_r = residual(trial) if np.all(np.isfinite(step)) else None
            if trial_r is not None and np.all(np.isfinite(trial_r)) and trial_r @ trial_r < cost:
                improvement = cost - float(trial_r @ trial_r)
                x, r, cost = trial, trial_r, float(trial_r @ trial_r)
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return x, math.sqrt(cost / r.size)
        if improvement < 1e-12 * max(cost, 1e-30):
            break
    return x, math.sqrt(cost / r.size)


def complex_residual(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate((ratio.real, ratio.imag))


def window(freq, band, *values):
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < measure.MIN_SWEEP_ROWS:
        raise ModelError(f"fewer than {measure.MIN_SWEEP_ROWS} points between {band[0]:g} and {band[1]:g} Hz")
    return (freq[inside],) + tuple(value[inside] for value in values)


def amplifier_gain(freq, a0, f1, f0, q, fz):
    """A dominant pole, a complex pair at f0 with quality q and a right-half-plane zero."""
    s = 1j * freq
    return a0 * (1 - s / fz) / ((1 + s / f1) * (1 + s / (q * f0) + (s / f0) ** 2))


AMPLIFIER_NAMES = ("a0", "f1", "f0", "q", "fz")


def fit_amplifier(freq, gain):
    """The forward amplifier's parameters, fitted in log magnitude and phase.

    The start takes the dominant pole from the phase at the lowest frequency,
    and the rest from the gain-bandwidth product.
    """
    if np.any(gain == 0):
        raise ModelError("zero amplifier gain in the sweep")
    lag = -math.degrees(np.angle(gain[0]))
    if not 1.0 < lag < 89.99:
        raise ModelError(f"amplifier phase {-lag:.2f} deg at {freq[0]:.4g} Hz, not one dominant pole")
    f1 = freq[0] / math.tan(math.radians(lag))
    a0 = abs(gain[0]) * math.hypot(1, freq[0] / f1)
    gbw = a0 * f1
    start = np.log([a0, f1, gbw, 0.8, 1.5 * gbw])

    def residual(x):
        return complex_residual(amplifier_gain(freq, *np.exp(x)), gain)
    x, error = least_squares(residual, start)
    return dict(zip(AMPLIFIER_NAMES, np.exp(x))), error


NETWORK_NAMES = ("rf", "cw", "cx", "rc", "rz", "cc", "cfb", "cin")
NETWORK_START = (10e6, 0.56e-12, 0.3e-12, 48e3, 97e3, 22.5e-12, 0.6e-12, 1.6e-12)
RF_SECTIONS = 16


def line_admittance(freq, rf, cw, sections=RF_SECTIONS):
    """Rf as a ladder of equal sections whose inner nodes carry cw to its fb end, as the model draws it."""
    s = 2j * np.pi * freq
    impedance = np.zeros_like(s)
    for index in range(sections):
        impedance = impedance + rf / sections
        if index < sections - 1:
            impedance = 1 / (1 / impedance + s * cw / sections)
    return 1 / impedance


def effective_capacitance(cw, cx, sections=RF_SECTIONS):
    """Cf,eff: cx and the line's first-order capacitance, cw times the sum of (k/N)^2 / N over its inner nodes."""
    share = sum((index / sections) ** 2 for index in range(1, sections)) / sections
    return cx + share * cw


def network_admittances(freq, rf, cw, cx, rc, rz, cc, cfb, cin):
    """Y11 at rc, Y21 (into iin held) and Y22 at iin of the network and iin's own capacitance."""
    s = 2j * np.pi * freq
    yf = line_admittance(freq, rf, cw) + s * cx
    yfb = 1 / rc + yf + s * cfb + 1 / (rz + 1 / (s * cc))
    y11 = (1 / rc) * (1 - (1 / rc) / yfb)
    y21 = (1 / rc) * yf / yfb
    y22 = s * cin + yf * (1 - yf / yfb)
    return y11, y21, y22


def fit_network(freq, y11, y21, y22):
    def residual(x):
        model = network_admittances(freq, *np.exp(x))
        return np.concatenate([complex_residual(m, y) for m, y in zip(model, (y11, y21, y22))])
    x, error = least_squares(residual, np.log(NETWORK_START))
    return dict(zip(NETWORK_NAMES, np.exp(x))), error


def fit_flicker(freq, density):
    """White level (V/rtHz) and 1/f level at 1 Hz of a density, in relative least squares."""
    if np.any(density <= 0):
        raise ModelError("noise density not positive")
    power = density ** 2
    basis = np.column_stack((np.ones_like(freq), 1 / freq)) / power[:, None]
    coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    white, flicker = (max(value, 0.0) for value in coefficients)
    return math.sqrt(white), math.sqrt(flicker)


def lowpass_noise(freq, white, flicker, pole):
    return np.sqrt((white ** 2 + flicker ** 2 / freq) / (1 + (freq / pole) ** 2))


def fit_lowpass_flicker(freq, density):
    """White, 1/f at 1 Hz and pole of a density behind one real pole."""
    best = None
    for pole in np.logspace(0, 5, 501):
        shaped = density * np.sqrt(1 + (freq / pole) ** 2)
        white, flicker = fit_flicker(freq, shaped)
        model = lowpass_noise(freq, white, flicker, pole)
        error = float(np.sum(np.log(model / density) ** 2))
        if best is None or error < best[0]:
            best = (error, white, flicker, pole)
    error, white, flicker, pole = best
    return white, flicker, pole, math.sqrt(error / freq.size)


def range_admittance(freq, r2, c2, ron):
    s = 2j * np.pi * freq
    return 1 / (ron + 1 / (1 / r2 + s * c2))


def fit_range(freq, admittance):
    def residual(x):
        return complex_residual(range_admittance(freq, *np.exp(x)), admittance)
    x, error = least_squares(residual, np.log([1.061e6, 3e-12, 3e3]))
    r2, c2, ron = np.exp(x)
    return {"r2": r2, "c2": c2, "ron": ron}, error


# the model against the transistors

def model_card(name, parameters):
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} {MODEL_NAME} {words}"


def model_deck(card, temp):
    return "\n".join([
        "* Verilog-A model at 10 pF: the ac bench's drive and the noise bench's, in both ranges",
        card,
        f".temp {temp:g}",
        ".param vdd=1.8",
        "vsup vdd 0 {vdd}",
        "ndut iin vout 0 vdd vdd 0 davrin",
        "cpd iin 0 9p",
        "cdrv drv iin 1p",
        "vdrv drv 0 dc 0 ac 1",
        "cl vout 0 2p",
        "nrange iin3 vout3 vdd 0 vdd 0 davrin",
        "cpd3 iin3 0 9p",
        "cdrv3 drv iin3 1p",
        "cl3 vout3 0 2p",
        "nnoise iin2 vout2 0 vdd vdd 0 davrin",
        "cpd2 iin2 0 10p",
        "isig 0 iin2 dc 0 ac 1",
        "cl2 vout2 0 2p",
        "nnoise4 iin4 vout4 vdd 0 vdd 0 davrin",
        "cpd4 iin4 0 10p",
        "isig4 0 iin4 dc 0 ac 1",
        "cl4 vout4 0 2p",
        ".control",
        "op",
        "wrdata op.dat v(vout) v(iin) v(vout2) v(vout3)",
        "reset",
        "ac dec 40 10 10meg",
        "let zt = v(vout)/(j(2*pi*frequency)*1e-12)",
        "let zt_range = v(vout3)/(j(2*pi*frequency)*1e-12)",
        "wrdata ac.dat zt zt_range",
        "reset",
        "noise v(vout2) isig dec 40 10 1meg",
        "setplot previous",
        "wrdata noise.dat inoise_spectrum",
        "reset",
        "noise v(vout4) isig4 dec 40 10 1meg",
        "setplot previous",
        "wrdata noise_range.dat inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def read_op(path, count):
    _, values = measure.read_wrdata(path, count, False, max_rows=1)
    return [float(value[0]) for value in values]


def transistor_bandwidth(bench, run, name):
    """Bandwidth of the transistors at 10 pF from a bench deck in the ac bench's form."""
    folder = run / f"tia_{name}"
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, name, bench.bench_deck(name, folder))
    post.operating_point(folder)
    freq, (zt,) = measure.read_sweep(folder / "ac.dat", 1, True)
    return measure.bandwidth(freq, zt)


def transistor_noise(bench, run, name="noise"):
    """Input-referred noise of the transistors at 10 pF, 100 Hz to 50 kHz, from a noise bench's deck."""
    folder = run / f"tia_{name}"
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, name, bench.bench_deck(name, folder))
    post.operating_point(folder)
    names, values = measure.read_raw(folder / "noise.raw")
    columns = dict(zip(names, values.T))
    if "frequency" not in columns or "inoise_spectrum" not in columns:
        raise ModelError(f"{folder / 'noise.raw'}: no inoise_spectrum")
    measure.check_frequencies(folder / "noise.raw", columns["frequency"])
    return measure.band_rms(columns["frequency"], columns["inoise_spectrum"], NOISE_LOW_HZ, NOISE_HIGH_HZ)


def model_figures(run, card, temp):
    """The model's bandwidth in both ranges, its noise and its transimpedance at DC, at 10 pF."""
    folder = run / "model_10p"
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, "model", model_deck(card, temp))
    vout, iin, vout_noise, vout_range = read_op(folder / "op.dat", 4)
    vref = float(re.search(r"\bvref=(\S+)", card)[1])
    for value in (vout, vout_noise, vout_range):
        if abs(value - vref) > measure.OP_VOUT_VREF_MAX_V:
            raise ModelError(f"the model's vout rests at {value:.4g} V, not at vref {vref:.4g} V")
    freq, (zt, zt_range) = measure.read_sweep(folder / "ac.dat", 2, True)
    freq_noise, (inoise,) = measure.read_sweep(folder / "noise.dat", 1, False)
    freq_range, (inoise_range,) = measure.read_sweep(folder / "noise_range.dat", 1, False)
    return {"bw": measure.bandwidth(freq, zt), "bw_range": measure.bandwidth(freq, zt_range),
            "noise": measure.band_rms(freq_noise, inoise, NOISE_LOW_HZ, NOISE_HIGH_HZ), "zt": abs(zt[0]),
            "noise_range": measure.band_rms(freq_range, inoise_range, NOISE_LOW_HZ, NOISE_HIGH_HZ)}


def percent_error(value, reference):
    if not reference > 0:
        raise ModelError(f"reference {reference:.4g} not positive")
    return abs(value / reference - 1) * 100


def fit_blocks(bench, run):
    """Every block run and fit at this corner.

    Returns the model's parameters, the fits' residuals, the range's fitted
    names, and what the runs show beside the fit (the restored coefficient's
    factor, the amplifier's output impedance at 1 MHz).
    """
    parameters = {}
    residuals = {}
    beside = {}

    folder = run / "open"
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, "open", seeded(folder, open_loop_deck(bench)))
    supply, vout, vref, out1, factor = read_op(folder / "op.dat", 5)
    measure.check_operating_point(supply, vout, vref)
    freq, gain, output = amplifier_response(folder)
    parameters["vref"] = vref
    beside["body_factor"] = factor
    beside["output_ohm"] = float(np.interp(math.log(1e6), np.log(freq), np.abs(output)))
    amplifier, residuals["amplifier"] = fit_amplifier(*window(freq, AMPLIFIER_HZ, gain))
    parameters.update(amplifier)

    folder = run / "network"
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, "network", seeded(folder, network_deck(bench, out1, vref)))
    supply, level = read_op(folder / "op.dat", 2)
    measure.check_bias(supply, level, "network run")
    freq, (irc, iin_rc) = measure.read_sweep(folder / "network_rc.dat", 2, True)
    freq_iin, (iin_iin,) = measure.read_sweep(folder / "network_iin.dat", 1, True)
    if not np.array_equal(freq, freq_iin):
        raise ModelError("the network's two sweeps have different frequencies")
    network, residuals["network"] = fit_network(*window(freq, NETWORK_HZ, -irc, iin_rc, -iin_iin))
    parameters.update(network)

    folder = run / "noise"
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, "noise", seeded(folder, noise_deck(bench, out1, vref)))
    supply, level = read_op(folder / "op.dat", 2)
    measure.check_bias(supply, level, "noise run")
    freq, (ota,) = measure.read_sweep(folder / "ota_noise.dat", 1, False)
    white, flicker = fit_flicker(*window(freq, OTA_NOISE_HZ, ota))
    parameters.update(en_white=white, en_flicker=flicker)
    band_freq, band_ota = window(freq, OTA_NOISE_HZ, ota)
    residuals["ota_noise"] = float(np.sqrt(np.mean(np.log(np.hypot(white, flicker / np.sqrt(band_freq))
                                                            / band_ota) ** 2)))
    freq, (current,) = measure.read_sweep(folder / "input_noise.dat", 1, False)
    white, flicker = fit_flicker(*window(freq, INPUT_NOISE_HZ, current))
    parameters.update(in_white=white, in_flicker=flicker)
    freq, (vref_noise,) = measure.read_sweep(folder / "vref_noise.dat", 1, False)
    white, flicker, pole, residuals["vref_noise"] = fit_lowpass_flicker(*window(freq, VREF_NOISE_HZ, vref_noise))
    parameters.update(vref_white=white, vref_flicker=flicker, vref_pole=pole)

    fitted = fit_range_blocks(bench, run, parameters, residuals)
    return parameters, residuals, fitted, beside


def range_elements(bench, folder, vref):
    """R2, C2 and the switch's resistance from davrin_range's own run."""
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, "range", seeded(folder, range_deck(bench, vref)))
    freq, (current,) = measure.read_sweep(folder / "range_r2.dat", 1, True)
    # i(vfb) is the current that the range delivers into fb
    return fit_range(*window(freq, RANGE_HZ, current))


def fit_range_blocks(bench, run, parameters, residuals):
    """The 1 MOhm range's elements from its own block runs where the design has them, else defaults."""
    parameters.update(RANGE_DEFAULTS)
    parameters["c2"] = -1.0
    fitted = []
    if bench.has("davrin_range"):
        elements, residuals["range"] = range_elements(bench, run / "range", parameters["vref"])
        parameters.update(elements)
        fitted += ["r2", "c2", "ron"]
    if {"series_on", "shunt_on"} <= set(bench.ports("davrin_tia_rc")):
        folder = run / "open_range"
        folder.mkdir(exist_ok=True)
        run_ngspice(folder, "open", seeded(folder, open_loop_deck(bench, range_on=True)))
        supply, vout, vref, _, _ = read_op(folder / "op.dat", 5)
        measure.check_operating_point(supply, vout, vref)
        freq, gain, _ = amplifier_response(folder)
        amplifier, residuals["amplifier_range"] = fit_amplifier(*window(freq, AMPLIFIER_HZ, gain))
        parameters["miller"] = max(1.0, (parameters["a0"] * parameters["f1"]) / (amplifier["a0"] * amplifier["f1"]))
        fitted.append("miller")
    return fitted


PRINTED = (
    ("a0_db", lambda p: 20 * math.log10(p["a0"])),
    ("ft_mhz", lambda p: p["a0"] * p["f1"] / 1e6),
    ("f0_mhz", lambda p: p["f0"] / 1e6),
    ("q", lambda p: p["q"]),
    ("fz_mhz", lambda p: p["fz"] / 1e6),
    ("rf_mohm", lambda p: p["rf"] / 1e6),
    ("cf_pf", lambda p: effective_capacitance(p["cw"], p["cx"]) * 1e12),
    ("rc_kohm", lambda p: p["rc"] / 1e3),
    ("rz_kohm", lambda p: p["rz"] / 1e3),
    ("cc_pf", lambda p: p["cc"] * 1e12),
    ("cfb_pf", lambda p: p["cfb"] * 1e12),
    ("cin_pf", lambda p: p["cin"] * 1e12),
    ("en_white_nv", lambda p: p["en_white"] * 1e9),
    ("en_flicker_nv", lambda p: p["en_flicker"] * 1e9),
    ("in_white_fa", lambda p: p["in_white"] * 1e15),
    ("in_flicker_fa", lambda p: p["in_flicker"] * 1e15),
)


def main():
    run = Path(post.environment("SIGNOFF_DIR"))
    header = Path(post.environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(post.environment("SIGNOFF_NETLIST"))
    temp = post.environment_float("SIGNOFF_TEMP")
    bench = Bench(run, header, netlist, temp)
    parameters, residuals, fitted, beside = fit_blocks(bench, run)
    print(f"note: every run restores res_xhigh_po's temperature coefficient of the combined models, "
          f"body factor {bench.factor} = {beside['body_factor']:.5f} at {temp:g} C")
    print(f"note: the amplifier's output impedance, {beside['output_ohm']:.4g} Ohm at 1 MHz, "
          f"is left out of the model")
    card = model_card("davrin", parameters)
    (run / "model_card.spice").write_text(f"* davrin_tia_model fitted at {os.environ.get('SIGNOFF_CORNER', '')}, "
                                          f"{temp:g} C\n{card}\n")
    defaults = [name for name in list(RANGE_DEFAULTS) + ["c2"] if name not in fitted]
    print(f"note: range elements fitted: {', '.join(fitted) or 'none'}; defaults: {', '.join(defaults)}")
    for name, error in residuals.items():
        print(f"note: fit residual {name} {error:.3g} (rms of log)")

    found = model_figures(run, card, temp)
    bw_tia = transistor_bandwidth(bench, run, "ac")
    noise_tia = transistor_noise(bench, run)
    figures = [
        ("bw_error_pct", percent_error(found["bw"], bw_tia)),
        ("bw_khz", found["bw"] / 1e3),
        ("bw_tia_khz", bw_tia / 1e3),
        ("noise_error_pct", percent_error(found["noise"], noise_tia)),
        ("noise_pa", found["noise"] * 1e12),
        ("noise_tia_pa", noise_tia * 1e12),
        ("zt_mohm", found["zt"] / 1e6),
        ("bw_range_khz", found["bw_range"] / 1e3),
    ]
    # the 1 MOhm range against its transistors, once the design has it
    if bench.has("davrin_tia_1m") and (ROOT / "benches" / "ac_range.sp").is_file():
        bw_range_tia = transistor_bandwidth(bench, run, "ac_range")
        figures += [("bw_range_error_pct", percent_error(found["bw_range"], bw_range_tia)),
                    ("bw_range_tia_khz", bw_range_tia / 1e3)]
        noise_range_tia = transistor_noise(bench, run, "noise_range")
        figures += [("noise_range_error_pct", percent_error(found["noise_range"], noise_range_tia)),
                    ("noise_range_pa", found["noise_range"] * 1e12),
                    ("noise_range_tia_pa", noise_range_tia * 1e12)]
    else:
        print("note: no 1 MOhm range in the design, so the model's is not compared")
    figures += [(name, value(parameters)) for name, value in PRINTED]
    for name, value in figures:
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.CircuitFailure as failure:
        sys.exit(f"error: {failure}")
    except (MeasureError, tc_run.TcError, OSError) as error:
        sys.exit(f"error: {error}")
