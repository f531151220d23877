"""Simulations that give the phasor model its device, tank and operating point at one corner."""

import os
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from measure import waveform
from measure.waveform import MeasureError
from model import measure, netlist, phasor, spice, sweep
from model.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "circuits" / "rocco_analog.spice"

CODES = (0, 15)
AC_FREQUENCIES = (2.0e9, 3.0e9, 21)      # lin sweep of the small-signal tank
NOISE_SWEEP = "dec 10 10 100g"
DRIVE = 0.5                               # each side of a differential AC drive

# Transistor tank: trapezoidal at a fixed 6 ps step, the oscillator benches'
# settings that the known-answer LC tank checks.
TRAN_STEP = 6e-12
TRAN_RECORDS = (12e-9, 20e-9, 32e-9, 64e-9)   # longer records only while the swing still moves
SETTLED = 0.003                           # relative change of the swing over the last 10 cycles
KICK_CHARGE = 0.35e-12                    # differential charge into the drains, as the trim bench

# Frequency pushing. 50 nA into the gate node moves it by about 54 mV at tt
# and 72 mV at slow through the 1 Mohm VG filter resistor, so the figure is a
# secant over that span. 5 nA reads the local slope within about 10 % at tt
# and fast, but at slow, code 0 the two runs then differ by only 0.3 MHz and
# the reading drifts by 5 to 8 % between record halves, so it never settles.
# The 6 ps step reads every frequency about 0.08 % low at 2.6 GHz, which
# scales both runs alike and drops out of the difference.
GATE = "xa.xdut.xcore.gate"

# Amplitude limit. Its bias, rail and detector run alone with the drains
# driven by sines of these single-sided amplitudes and the footer gate held
# at FOOTER_HELD; the drain peak where the block's current into the footer
# gate changes sign is where it regulates.
LIMIT_AMPLITUDES = tuple(np.round(np.arange(0.35, 0.751, 0.05), 3))
LIMIT_DROPPED = ("rocco_core", "rocco_ind", "rocco_bank", "rocco_outbuf")
FOOTER = "foot"
FOOTER_HELD = 0.55
LIMIT_RECORD = (8e-9, 16e-9)            # settle, then the mean current over the rest
PUSH_CURRENT = 50e-9
PUSH_SETTLED = 0.02                       # change of the pushing between the halves of the last 10 cycles


@dataclass
class Setup:
    corner: str
    vdd: float
    vcore: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    def note(self, text):
        print(text, flush=True)


def from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCORE", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    env = os.environ
    return Setup(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCORE"]),
                 float(env["SIGNOFF_TEMP"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                 Path(env["SIGNOFF_DIR"]))


# DECKS

def head(setup, title, solver=""):
    """Title, the corner's header and cell netlists from signoff, and the level that connects the cells."""
    lines = [f"* model bench: {title} at {setup.corner}",
             f".include {setup.header}"]
    if solver:
        lines.append(solver)
    lines += [f".include {setup.netlist}", f".include {ANALOG}", ""]
    return lines


def control(commands):
    return [".control", "set num_threads=1"] + commands + [".endc", ".end", ""]


def without_tank(cells, dropped=("rocco_core", "rocco_ind"), name="model_load"):
    """rocco_analog less the core and the inductors, with the drains as ports:
    what else loads the tank, taken from the parent so the two cannot differ."""
    analog = netlist.cell(cells, "rocco_analog")
    parsed = [(line, netlist.split_params(line.split())[0]) for line in analog.lines]
    kept = [(line, words) for line, words in parsed
            if not (words[0].startswith("x") and words[-1] in dropped)]

    # Wire loads on nets that only the core and the inductors reach (sources,
    # centre tap, kick gate) would float here, so the model leaves them out.
    reached = {"dp", "dn", *analog.ports}
    for _, words in kept:
        if words[-1] != "cparasitic":
            reached.update(words[1:-1])
    lines = [f".subckt {name} dp dn {' '.join(analog.ports)}"]
    lines += [line for line, words in kept if words[-1] != "cparasitic" or set(words[1:-1]) <= reached]
    return lines + [f".ends {name}", ""]


def macro(name, cell, ports=""):
    """The analog level on the benches' supplies and control buffers (as the trim bench).

    EN_A is high and FASTCHG, KICK and RELEASE low, the state at the end of
    CHARGE, so an operating point holds the bias settled. With RELEASE low the
    gate holds CLK_OUT low, so its wire alone stands for the clock root's load.
    """
    extra = f"{ports} " if ports else ""
    return [f".subckt {name} {extra}vdd_src vddc_src t0 t1 t2 t3",
            "rsup vdd_src vdd 1",
            "csup vdd 0 100p",
            "rcore vddc_src vddc 1",
            "ccore vddc 0 100p",
            "xbt0 trim0 t0 vdd 0 sg13g2_buf_1",
            "xbt1 trim1 t1 vdd 0 sg13g2_buf_1",
            "xbt2 trim2 t2 vdd 0 sg13g2_buf_1",
            "xbt3 trim3 t3 vdd 0 sg13g2_buf_1",
            "xben_a en_a vdd vdd 0 sg13g2_buf_1",
            "xbfast fastchg 0 vdd 0 sg13g2_buf_1",
            "xbkick kick 0 vdd 0 sg13g2_buf_1",
            "xbrel release 0 vdd 0 sg13g2_buf_1",
            f"xdut {extra}vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out {cell}",
            "cwire clk_out 0 30f",
            f".ends {name}", ""]


def trims(code):
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(4))


def supplies():
    return ["vsup vdd_src 0 {vdd}", "vcore vddc_src 0 {vcore}", "vhi hi 0 {vdd}", ""]


# OPERATING POINT

def operating_point(setup):
    """Pair node voltages in the running macro's operating point (code 0)."""
    lines = head(setup, "operating point") + macro("model_macro", "rocco_analog") + supplies()
    lines += [f"xa vdd_src vddc_src {trims(0)} model_macro"]
    nodes = {"vg": "xa.xdut.vg", "gate": "xa.xdut.xcore.gate", "vd": "xa.xdut.dp",
             "vd_n": "xa.xdut.dn", "vs": "xa.xdut.sp", "vs_n": "xa.xdut.sn", "stap": "xa.xdut.stap"}
    commands = ["op", "print all > model_op_nodes.txt"]
    for name, node in nodes.items():
        commands += [f"let op_{name} = v({node})", f'echo "op_{name} = $&op_{name}"']
    found = spice.run(setup.folder, "model_op", "\n".join(lines + control(commands)))
    values = dict(zip(nodes, spice.need(found, [f"op_{n}" for n in nodes], "operating point")))
    values["nodes"] = node_voltages(setup.folder / "model_op_nodes.txt")
    if abs(values["vd"] - values["vd_n"]) > 1e-3 or abs(values["vs"] - values["vs_n"]) > 1e-3:
        raise SimulationError(f"operating point not balanced: drains {values['vd']:.4f} and "
                              f"{values['vd_n']:.4f} V, sources {values['vs']:.4f} and {values['vs_n']:.4f} V")
    if abs(values["gate"] - values["vg"]) > 1e-3:
        raise SimulationError(f"gate node {values['gate']:.4f} V is not at VG {values['vg']:.4f} V")
    return values


def node_voltages(path):
    """Node voltages of an operating point from ngspice's print all; branch currents
    and device-internal nodes (named with #) are left out."""
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    found = {}
    for name, value in spice.figures_any(path.read_text()).items():
        if "#" not in name:
            found[name] = value
    if not found:
        raise SimulationError(f"{path}: no node voltage")
    return found


def nodesets(op, rename=None):
    """The macro's operating point as initial guesses for another deck's copy of it.

    A plain operating point of the macro at slow, code 15, failed gmin and source
    stepping and fell back to a transient one, so every later deck starts from
    the code-0 solution.
    """
    lines = []
    for name, value in op["nodes"].items():
        if not name.startswith("xa."):
            continue
        target = name if rename is None else rename(name)
        if target:
            lines.append(f".nodeset v({target})={value:.6g}")
    return lines


# SMALL-SIGNAL TANK

def tank_admittances(setup, cells, op, codes):
    """Core capacitances with its ports held at the operating point, and the load of
    everything else on the drains at each code, from a differential AC drive."""
    start, stop, points = AC_FREQUENCIES
    vd, vs = op["vd"], op["vs"]
    lines = head(setup, "small-signal tank") + macro("model_macro", "rocco_analog") + without_tank(cells)
    lines += macro("model_load_macro", "model_load", "dp dn") + supplies()
    lines += [f"xa vdd_src vddc_src {trims(0)} model_macro"] + nodesets(op) + [""]
    lines += ["* core alone, drains driven then sources driven",
              "xb1 b1dp b1dn b1sp b1sn b1stap xa.xdut.vg 0 xa.xdut.foot vdd_src 0 rocco_core",
              f"vb1dp b1dp 0 dc {vd:.6f} ac {DRIVE}",
              f"vb1dn b1dn 0 dc {vd:.6f} ac {DRIVE} 180",
              f"vb1sp b1sp 0 dc {vs:.6f}",
              f"vb1sn b1sn 0 dc {vs:.6f}",
              "xb2 b2dp b2dn b2sp b2sn b2stap xa.xdut.vg 0 xa.xdut.foot vdd_src 0 rocco_core",
              f"vb2dp b2dp 0 dc {vd:.6f}",
              f"vb2dn b2dn 0 dc {vd:.6f}",
              f"vb2sp b2sp 0 dc {vs:.6f} ac {DRIVE}",
              f"vb2sn b2sn 0 dc {vs:.6f} ac {DRIVE} 180", ""]
    for code in codes:
        lines += nodesets(op, lambda name, code=code: load_node(name, f"xc{code}."))
        lines += [f"xc{code} c{code}dp c{code}dn vdd_src vddc_src {trims(code)} model_load_macro",
                  f"vc{code}dp c{code}dp 0 dc {vd:.6f} ac {DRIVE}",
                  f"vc{code}dn c{code}dn 0 dc {vd:.6f} ac {DRIVE} 180"]
    commands = ["op",
                "let op_id = -i(vb1dp)", 'echo "op_id = $&op_id"',
                f"ac lin {points} {start:g} {stop:g}",
                "let re_dd = real(-i(vb1dp))", "let im_dd = imag(-i(vb1dp))",
                "let re_sd = real(i(vb1sp))", "let im_sd = imag(i(vb1sp))",
                "let re_ss = real(-i(vb2sp))", "let im_ss = imag(-i(vb2sp))"]
    vectors = ["re_dd", "im_dd", "re_sd", "im_sd", "re_ss", "im_ss"]
    for code in codes:
        commands += [f"let re_c{code} = real(-i(vc{code}dp))", f"let im_c{code} = imag(-i(vc{code}dp))"]
        vectors += [f"re_c{code}", f"im_c{code}"]
    commands += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                 f"wrdata model_ac.txt {' '.join(vectors)}"]
    found = spice.run(setup.folder, "model_ac", "\n".join(lines + control(commands)))
    (current,) = spice.need(found, ["op_id"], "small-signal tank")
    table = read_table(setup.folder / "model_ac.txt", ["frequency"] + vectors)
    frequency = table["frequency"]

    def side(name):
        return measure.admittance(table[f"re_{name}"] + 1j * table[f"im_{name}"], DRIVE, frequency)

    c_dd, g_dd = side("dd")
    c_sd, _ = side("sd")
    c_ss, g_ss = side("ss")
    result = {"frequency": frequency, "current": current,
              "c1": c_sd, "cd_core": c_dd - c_sd, "c2s": c_ss - c_sd, "g_dd": g_dd, "g_ss": g_ss,
              "load": {code: side(f"c{code}") for code in codes}}
    return result


def load_node(name, prefix):
    """The node of the macro's copy without the core and inductors, or None."""
    rest = name[len("xa."):]
    if rest.startswith("xdut."):
        inner = rest[len("xdut."):]
        if inner.split(".")[0] in ("xcore", "xl1p", "xl1n", "xl2p", "xl2n", "dp", "dn", "sp", "sn", "stap"):
            return None
    return prefix + rest


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != names:
        raise SimulationError(f"{path}: columns {header}, expected {names}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise SimulationError(f"{path}: table of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    return {name: data[:, k] for k, name in enumerate(names)}


# DEVICE

def device_sweep(setup, pair, op):
    """Id of the pair device with its gate at VG and its bulk at ground, source and drain swept."""
    lines = head(setup, "pair device Id sweep") + sweep.elements(pair.lines("xm", "d", "g", "s", "b"), op["vg"])
    commands = (["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
                + sweep.commands("model_id.csv", swept="source"))
    spice.run(setup.folder, "model_id", "\n".join(lines + [""] + control(commands)))
    return sweep.load(setup.folder / "model_id.csv")


def device_noise(setup, pair, op):
    """Drain current noise of the pair device at the operating point, and the noise
    voltage of the core's gate node with the real bias behind it.

    KLU gives no .noise result, so this deck sets the default solver after the
    header's options.
    """
    vd, vs, vg = op["vd"], op["vs"], op["vg"]
    lines = head(setup, "pair device noise", ".options sparse") + macro("model_macro", "rocco_analog") + supplies()
    lines += ["* pair device, drain current sensed into a 1 ohm transresistance",
              f"vd dsupply 0 {vd:.6f}", "vsense dsupply d 0",
              f"vg g 0 dc {vg:.6f} ac 1", f"vs s 0 {vs:.6f}", "hsense out 0 vsense 1"]
    lines += pair.lines("xm", "d", "g", "s", "0")
    lines += ["* second copy for the output conductance",
              f"vd2 dsupply2 0 dc {vd:.6f} ac 1", "vsense2 dsupply2 d2 0",
              f"vg2 g2 0 {vg:.6f}", f"vs2 s2 0 {vs:.6f}"]
    lines += pair.lines("xq", "d2", "g2", "s2", "0")
    lines += ["", "* core at its operating point with the macro's bias on its gate resistor",
              f"xa vdd_src vddc_src {trims(0)} model_macro"] + nodesets(op) + [
              "xb1 b1dp b1dn b1sp b1sn b1stap xa.xdut.vg 0 xa.xdut.foot vdd_src 0 rocco_core",
              f"vb1dp b1dp 0 dc {vd:.6f} ac 1", f"vb1dn b1dn 0 {vd:.6f}",
              f"vb1sp b1sp 0 {vs:.6f}", f"vb1sn b1sn 0 {vs:.6f}", ""]
    commands = ["op",
                "let op_id = i(vsense)", 'echo "op_id = $&op_id"',
                "ac lin 1 1meg 1meg",
                "let op_gm = real(i(vsense))", 'echo "op_gm = $&op_gm"',
                "let op_gds = real(i(vsense2))", 'echo "op_gds = $&op_gds"',
                f"noise v(out) vg {NOISE_SWEEP}",
                "setplot noise1",
                "let psd = onoise_spectrum^2",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                "wrdata model_noise_device.txt psd",
                f"noise v(xb1.gate) vb1dp {NOISE_SWEEP}",
                "setplot noise3",
                "let psd = onoise_spectrum^2",
                "wrdata model_noise_gate.txt psd"]
    found = spice.run(setup.folder, "model_noise", "\n".join(lines + control(commands)))
    current, gm, gds = spice.need(found, ["op_id", "op_gm", "op_gds"], "device noise")
    device = read_table(setup.folder / "model_noise_device.txt", ["frequency", "psd"])
    gate = read_table(setup.folder / "model_noise_gate.txt", ["frequency", "psd"])
    fit = measure.fit_noise(device["frequency"], device["psd"], gm, gds, current, setup.temp)
    fit.update(current=current, gm=gm, gds=gds)
    return fit, gate


def gate_density(table):
    """Gate node noise voltage as a function of frequency, log-log between the swept points."""
    log_f, log_s = np.log(table["frequency"]), np.log(table["psd"])

    def density(f):
        if not table["frequency"][0] <= f <= table["frequency"][-1]:
            raise MeasureError(f"gate noise asked at {f:.4g} Hz, outside the .noise sweep")
        return float(np.exp(np.interp(np.log(f), log_f, log_s)))

    return density


# MODEL

@dataclass
class Corner:
    """Everything the phasor model takes at one corner, and its solutions."""
    setup: Setup
    pair: netlist.Pair
    inductors: netlist.Inductors
    op: dict
    small_signal: dict
    sweep: tuple
    noise: dict
    gate_noise: object
    fits: dict = field(default_factory=dict)
    solutions: dict = field(default_factory=dict)
    tanks: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


def characterise(setup, codes=CODES):
    cells = netlist.read(setup.netlist, ANALOG)
    pair = netlist.pair(netlist.cell(cells, "rocco_core"))
    inductors = netlist.inductors(netlist.cell(cells, "rocco_analog"), netlist.cell(cells, "rocco_ind"))
    setup.note(f"pair {pair.width * 1e6:.2f}u/{pair.length * 1e6:.3f}u in {len(pair.fingers)} devices, "
               f"L1 {inductors.l1 * 1e9:.2f} nH, L2 {inductors.l2 * 1e9:.2f} nH, Q {inductors.q:g} "
               f"at {inductors.f_q / 1e9:g} GHz (read from the netlist)")
    op = operating_point(setup)
    small = tank_admittances(setup, cells, op, codes)
    grid = device_sweep(setup, pair, op)
    noise, gate = device_noise(setup, pair, op)
    return Corner(setup, pair, inductors, op, small, grid, noise, gate_density(gate))


def tank(corner, code, frequency):
    """The half-circuit tank at one code, its capacitances taken at the given frequency."""
    s = corner.small_signal
    f = s["frequency"]
    c_load, g_load = s["load"][code]
    return phasor.Tank(
        l1=corner.inductors.l1, l2=corner.inductors.l2,
        c1=measure.at(f, s["c1"], frequency), c2s=measure.at(f, s["c2s"], frequency),
        cd=measure.at(f, s["cd_core"], frequency) + measure.at(f, c_load, frequency),
        g_drain=measure.at(f, g_load, frequency),
        vddc=corner.op["vd"], vs=corner.op["vs"], vg=corner.op["vg"],
        q=corner.inductors.q, f_q=corner.inductors.f_q, temp=corner.setup.temp,
        gate_noise=corner.gate_noise)


def device(corner, fit):
    return phasor.Device(vt=fit["vt"], kp=fit["kp"], lam=fit["lam"], w=corner.pair.width,
                         l=corner.pair.length, gamma=corner.noise["gamma"], kf=corner.noise["kf"],
                         alpha=corner.noise["alpha"])


def solve(corner, code, passes=10):
    """Amplitude at one code, with the level-1 fit taken again over each solution's swing.

    The tank's capacitances are read at the frequency of the previous pass.
    """
    vgs = corner.op["vg"] - corner.op["vs"]
    vds = corner.op["vd"] - corner.op["vs"]
    frequency = 2.4e9
    amplitude, n = 0.4, 0.3
    history = []
    for _ in range(passes):
        window = sweep.swing_window(vgs, vds, n, amplitude)
        fit = sweep.fit(*corner.sweep, corner.pair.width / corner.pair.length, window)
        model_tank = tank(corner, code, frequency)
        model_device = device(corner, fit)
        solution = phasor.solve(model_device, model_tank)
        history.append(solution.amplitude)
        if abs(solution.f - frequency) < 1e6 and abs(solution.amplitude - amplitude) < 1e-3 * amplitude:
            break
        frequency, amplitude, n = solution.f, max(solution.amplitude, 0.05), solution.n
    else:
        raise MeasureError(f"code {code}: amplitude did not settle over {passes} passes: "
                           + ", ".join(f"{a:.4f}" for a in history))
    fit["window"] = str(window)
    corner.fits[code] = fit
    corner.tanks[code] = model_tank
    corner.devices[code] = model_device
    corner.solutions[code] = solution
    return solution


# AMPLITUDE LIMIT

def has_limit(cells):
    """Whether the macro holds an amplitude limit on the footer gate."""
    analog = netlist.cell(cells, "rocco_analog")
    return any(netlist.split_params(line.split())[0][-1] == "rocco_alc" for line in analog.lines)


def limit_crossing(amplitudes, currents):
    """Amplitude where the current into the footer gate falls through zero,
    interpolated between the two amplitudes around it; None where the block
    raises the gate over the whole sweep (it does not regulate there)."""
    pairs = sorted(zip(amplitudes, currents))
    if len(pairs) < 2 or not all(np.isfinite(c) for _, c in pairs):
        raise MeasureError(f"amplitude limit: unusable sweep {pairs}")
    if pairs[0][1] <= 0:
        raise MeasureError(f"amplitude limit: the footer gate is pulled down already at "
                           f"{pairs[0][0]:.3f} V, the smallest amplitude of the sweep")
    for (a0, c0), (a1, c1) in zip(pairs, pairs[1:]):
        if c1 <= 0 < c0:
            return a0 + (a1 - a0) * c0 / (c0 - c1)
    return None


def regulated_peak(setup, cells, op, frequency):
    """Drain peak at which the amplitude limit holds the footer gate, from the block
    and its bias driven by sines at the drains; None where it does not act."""
    vd = op["vd"]
    lines = head(setup, "amplitude limit") + without_tank(cells, LIMIT_DROPPED, "model_limit")
    lines += macro("model_limit_macro", "model_limit", "dp dn") + supplies()
    lines += nodesets(op, lambda name: load_node(name, "xl0."))
    for k, amplitude in enumerate(LIMIT_AMPLITUDES):
        lines += [f"xl{k} l{k}dp l{k}dn vdd_src vddc_src {trims(0)} model_limit_macro",
                  f"vl{k}dp l{k}dp 0 dc {vd:.6f} sin({vd:.6f} {amplitude:.4f} {frequency:.6g})",
                  f"vl{k}dn l{k}dn 0 dc {vd:.6f} sin({vd:.6f} {-amplitude:.4f} {frequency:.6g})",
                  f"vf{k} xl{k}.xdut.{FOOTER} 0 dc {FOOTER_HELD}"]
    settle, record = LIMIT_RECORD
    step = f"{TRAN_STEP * 1e12:g}p"
    commands = [f"tran {step} {record * 1e9:g}n 0 {step}"]
    for k in range(len(LIMIT_AMPLITUDES)):
        commands += [f"meas tran limit_i{k} avg i(vf{k}) from={settle * 1e9:g}n to={record * 1e9:g}n",
                     f'echo "limit_i{k} = $&limit_i{k}"']
    found = spice.run(setup.folder, "model_limit", "\n".join(lines + control(commands)))
    names = [f"limit_i{k}" for k in range(len(LIMIT_AMPLITUDES))]
    # i(vf) is the current that the block drives into the held node
    currents = spice.need(found, names, "amplitude limit")
    amplitude = limit_crossing(LIMIT_AMPLITUDES, currents)
    setup.note("amplitude limit, current into the footer gate held at "
               f"{FOOTER_HELD} V: " + ", ".join(f"{a:.2f} V {1e6 * c:+.2f} uA"
                                                  for a, c in zip(LIMIT_AMPLITUDES, currents)))
    return None if amplitude is None else vd + amplitude


def limit(corner, code, peak):
    """The solution at one code held to the amplitude limit's drain peak where its
    own peak passes it, with the sources raised until the two meet, as the footer
    does when it limits the pair's DC current. Returns whether it regulates."""
    natural = corner.solutions[code]
    if peak is None or natural.drain_peak <= peak:
        return False
    vgs = corner.op["vg"] - corner.op["vs"]
    vds = corner.op["vd"] - corner.op["vs"]
    target = peak - corner.tanks[code].vddc

    def device_at(shift):
        window = sweep.swing_window(vgs - shift, vds - shift, natural.n, target)
        fit = sweep.fit(*corner.sweep, corner.pair.width / corner.pair.length, window)
        fit["window"] = str(window)
        return device(corner, fit), fit

    solution, fit, model_tank, shift = regulate(corner.tanks[code], peak, device_at)
    corner.setup.note(f"code {code}: natural drain peak {natural.drain_peak:.4f} V over the limit's "
                      f"{peak:.4f} V; sources raised by {1e3 * shift:.1f} mV")
    corner.fits[code] = fit
    corner.tanks[code] = model_tank
    corner.devices[code] = device(corner, fit)
    corner.solutions[code] = solution
    return True


def regulate(model_tank, peak, device_at, most=0.4):
    """The solution with the sources raised by the shift that brings its drain peak
    to the limit's; device_at(shift) gives the device fitted there."""
    target = peak - model_tank.vddc

    def solution_at(shift):
        model_device, fit = device_at(shift)
        shifted = replace(model_tank, vs=model_tank.vs + shift)
        return phasor.solve(model_device, shifted), fit, shifted

    def excess(shift):
        try:
            return solution_at(shift)[0].amplitude - target
        except ValueError:
            return -target          # no oscillation left to solve for

    shift = brentq(excess, 0.0, most, xtol=1e-5)
    return (*solution_at(shift), shift)


# TRANSISTOR TANK

def transistor_swing(setup, op, code, record, gate_current=0.0, name=None):
    """Settled differential swing of the macro at one code, from its operating point
    and a differential charge into the drains, with the gate node's voltage in that
    operating point. A current into the gate node moves the pair's bias."""
    name = name or f"model_tran_c{code}"
    charge_current = KICK_CHARGE / 50e-12
    lines = head(setup, f"transistor tank at code {code}") + macro("model_macro", "rocco_analog") + supplies()
    lines += [f"xa vdd_src vddc_src {trims(code)} model_macro"] + nodesets(op)
    lines += ["* DIFFERENTIAL CHARGE",
              f"istep xa.xdut.dn xa.xdut.dp pwl(0 0 0.5n 0 0.51n {charge_current:.6g} "
              f"0.55n {charge_current:.6g} 0.56n 0)",
              "bdiff diff 0 v=v(xa.xdut.dp)-v(xa.xdut.dn)", ""]
    if gate_current:
        lines += ["* GATE OFFSET", f"ipush 0 {GATE} dc {gate_current:.6g}", ""]
    step = f"{TRAN_STEP * 1e12:g}p"
    commands = [f"save diff {GATE}", f"tran {step} {record * 1e9:g}n 0 {step}",
                f"let op_gate = v({GATE})[0]", 'echo "op_gate = $&op_gate"',
                f"wrdata {name}.txt v(diff)"]
    found = spice.run(setup.folder, name, "\n".join(lines + control(commands)))
    (gate,) = spice.need(found, ["op_gate"], f"transistor tank at code {code}")
    time, data = waveform.load(setup.folder / f"{name}.txt", ["diff"])
    swing = measure.settled_swing(time, data["diff"])
    swing.update(gate=gate, record=record)
    return swing


def transistor_amplitude(setup, op, code):
    """Swing of the shortest record that ends settled; a record still moving at the
    longest length fails."""
    for record in TRAN_RECORDS:
        started = clock.monotonic()
        swing = transistor_swing(setup, op, code, record)
        setup.note(f"code {code}: transistor record {record * 1e9:g} ns, "
                   f"{clock.monotonic() - started:.0f} s, swing change {100 * swing['change']:.2f} % "
                   f"over the last 10 cycles")
        if swing["change"] < SETTLED:
            return swing
    raise MeasureError(f"code {code}: the transistor swing still moves by {100 * swing['change']:.2f} % "
                       f"after {TRAN_RECORDS[-1] * 1e9:g} ns")


def transistor_pushing(setup, op, code, record):
    """Frequency pushing by the common gate node at one code: the transistor tank
    again with the gate node moved down and up, the two runs side by side.

    Each pair of runs starts at the record that settled the plain run and goes
    to the next while the pushing still drifts.
    """
    records = [r for r in TRAN_RECORDS if r >= record]
    if not records:
        raise MeasureError(f"code {code}: record {record * 1e9:g} ns is past the longest")
    for length in records:
        started = clock.monotonic()
        with ThreadPoolExecutor(2) as pool:
            low, high = pool.map(
                lambda sign: transistor_swing(setup, op, code, length, sign * PUSH_CURRENT,
                                              f"model_push_c{code}_{'up' if sign > 0 else 'down'}"),
                (-1, 1))
        found = measure.pushing(low, high)
        setup.note(f"code {code}: gate node {low['gate']:.5f} and {high['gate']:.5f} V, "
                   f"{low['frequency'] / 1e9:.6f} and {high['frequency'] / 1e9:.6f} GHz over a "
                   f"{length * 1e9:g} ns record, {clock.monotonic() - started:.0f} s; pushing drift "
                   f"{100 * found['drift']:.2f} %")
        if found["drift"] < PUSH_SETTLED:
            found.update(low=low, high=high)
            return found
    raise MeasureError(f"code {code}: the pushing still drifts by {100 * found['drift']:.2f} % "
                       f"after {records[-1] * 1e9:g} ns")
