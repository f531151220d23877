"""Phasor model against the transistors at one corner, run by signoff as the model bench."""

import math
import sys
import time as clock

from measure.waveform import MeasureError
from model import characterise, measure, netlist, phasor
from model.spice import SimulationError

ESTIMATE = ("phase noise figures are estimates from the phasor model and from the quasi-static gate term, "
            "not from a periodic noise analysis")
OFFSET = 1e6


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def report_corner(corner):
    """Figures of the fit, the tank and the operating point that the model used."""
    op, noise = corner.op, corner.noise
    setup = corner.setup
    setup.note(f"operating point: VG {op['vg']:.4f} V, drains {op['vd']:.4f} V, sources {op['vs']:.4f} V, "
               f"pair current {1e3 * corner.small_signal['current']:.3f} mA per side")
    setup.note(f"pair noise at the operating point: gamma {noise['gamma']:.3f}, kf {noise['kf']:.3g} A, "
               f"alpha {noise['alpha']:.3f}, 1/f corner {noise['corner'] / 1e6:.1f} MHz")
    for name in ("gamma", "kf", "alpha"):
        figure(f"noise_{name}", noise[name])
    density = corner.gate_noise(OFFSET)
    setup.note(f"gate node noise with the real bias: {1e9 * density ** 0.5:.2f} nV/rtHz at {OFFSET / 1e6:g} MHz")
    figure("gate_noise_nv_rthz", 1e9 * density**0.5)
    figure("op_vg_v", op["vg"])
    figure("op_vd_v", op["vd"])
    figure("op_vs_v", op["vs"])


def report_code(corner, code):
    s = corner.solutions[code]
    t = corner.tanks[code]
    fit = corner.fits[code]
    omega = 2 * 3.141592653589793 * s.f
    corner.setup.note(
        f"code {code}: fit VT {fit['vt']:.4f} V, k' {1e6 * fit['kp']:.1f} uA/V2, lambda {fit['lam']:.4f} 1/V, "
        f"{fit['rms_pct']:.1f} % rms over {fit['window']}; tank C1 {1e15 * t.c1:.1f} fF, "
        f"C2s {1e15 * t.c2s:.1f} fF, Cd {1e15 * t.cd:.1f} fF, load {1e6 * t.g_drain:.1f} uS per side, "
        f"n {s.n:.3f} at {s.n_phase:.1f} degrees, Rp {s.rp:.0f} ohm")
    corner.setup.note(
        f"code {code}: with the capacitive n of eq. 1 (eqs. 2, 8, 11 and 15) the model would give "
        f"{2e3 * s.paper_amplitude:.0f} mV at {s.paper_f / 1e9:.4f} GHz")
    terms = phasor.noise_terms(s.amplitude, corner.devices[code], t, omega, 1e6, s.n_complex)
    corner.setup.note(
        f"code {code}: noise at 1 MHz, A^2/Hz at the drain: thermal {terms['thermal']:.3g}, "
        f"1/f {terms['flicker']:.3g}, gate node {terms['gate']:.3g}, tank {terms['tank']:.3g}")
    figure(f"loop_gain_code{code}", s.loop_gain)
    figure(f"f_code{code}_ghz", s.f / 1e9, 5)
    figure(f"amp_diff_code{code}_mv", 1e3 * s.amp_diff)
    figure(f"drain_peak_code{code}_v", s.drain_peak)
    figure(f"pn_code{code}_dbc", s.pn_1mhz)


def gate_noise_estimates(corner, code, pushing):
    """Phasor total, its gate term, the quasi-static gate term and the total with
    that term in place of the phasor's, all in dBc/Hz at the offset; estimates."""
    s = corner.solutions[code]
    terms = phasor.phase_noise_terms(s.amplitude, corner.devices[code], corner.tanks[code],
                                     2 * math.pi * s.f, OFFSET, s.n_complex)
    quasi_static = phasor.quasi_static_noise(pushing, corner.gate_noise(OFFSET), OFFSET)
    others = [value for name, value in terms.items() if name != "gate"]
    return {"phasor": phasor.power_sum(terms.values()), "phasor_gate": terms["gate"],
            "quasi_static_gate": quasi_static, "with_quasi_static": phasor.power_sum(others + [quasi_static])}


def main():
    started = clock.monotonic()
    setup = characterise.from_environment()
    print(ESTIMATE, flush=True)
    corner = characterise.characterise(setup)
    report_corner(corner)

    cells = netlist.read(setup.netlist, characterise.ANALOG)
    limited = characterise.has_limit(cells)
    model_amplitude = {}
    for code in characterise.CODES:
        natural = characterise.solve(corner, code)
        peak = characterise.regulated_peak(setup, cells, corner.op, natural.f) if limited else None
        if peak is None:
            setup.note(f"code {code}: the amplitude limit does not act up to the sweep's largest swing")
        else:
            figure(f"limit_peak_code{code}_v", peak)
        if characterise.limit(corner, code, peak):
            figure(f"natural_amp_diff_code{code}_mv", 1e3 * natural.amp_diff)
        report_code(corner, code)
        model_amplitude[code] = corner.solutions[code].amp_diff

    # TRANSISTOR TANK
    transistor = {}
    records = {}
    for code in characterise.CODES:
        swing = characterise.transistor_amplitude(setup, corner.op, code)
        transistor[code] = swing["amplitude"]
        records[code] = swing["record"]
        figure(f"tran_amp_diff_code{code}_mv", 1e3 * transistor[code])
        figure(f"tran_f_code{code}_ghz", swing["frequency"] / 1e9, 5)

    error, code, errors = measure.worst_error(model_amplitude, transistor)
    for each, value in errors.items():
        figure(f"amp_err_code{each}_pct", value, 3)
    setup.note(f"largest amplitude error at code {code}")
    figure("amp_err_pct", error, 3)

    # GATE NODE NOISE
    noise, sources = {}, {}
    for code in characterise.CODES:
        pushing = characterise.transistor_pushing(setup, corner.op, code, records[code])["pushing"]
        found = gate_noise_estimates(corner, code, pushing)
        value, source = measure.worse(found["phasor"], found["with_quasi_static"])
        noise[code], sources[code] = value, source
        setup.note(f"code {code}: phase noise at {OFFSET / 1e6:g} MHz, estimates: phasor gate term "
                   f"{found['phasor_gate']:.1f}, quasi-static gate term {found['quasi_static_gate']:.1f} dBc/Hz; "
                   f"total {found['phasor']:.1f} from the phasor model, {found['with_quasi_static']:.1f} "
                   f"with the quasi-static gate term; the {source} sets it")
        figure(f"kv_common_code{code}_mhz_v", pushing / 1e6)
        figure(f"pn_gate_phasor_code{code}_dbc", found["phasor_gate"])
        figure(f"pn_gate_qs_code{code}_dbc", found["quasi_static_gate"])
        figure(f"pn_qs_code{code}_dbc", found["with_quasi_static"])

    pn, pn_code = measure.worst_noise(noise)
    setup.note(f"worst phase noise (estimate) at code {pn_code}, set by the {sources[pn_code]}")
    figure("pn_1mhz_dbc", pn)
    print(f"model bench at {setup.corner}: {clock.monotonic() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, netlist.NetlistError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
