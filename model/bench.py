"""Phasor model against the transistors at one corner, run by signoff as the model bench."""

import sys
import time as clock

from measure.waveform import MeasureError
from model import characterise, measure, netlist, phasor
from model.spice import SimulationError

ESTIMATE = "phase noise figures are estimates from the phasor model, not from a periodic noise analysis"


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


def main():
    started = clock.monotonic()
    setup = characterise.from_environment()
    print(ESTIMATE, flush=True)
    corner = characterise.characterise(setup)
    report_corner(corner)

    model_amplitude = {}
    for code in characterise.CODES:
        solution = characterise.solve(corner, code)
        report_code(corner, code)
        model_amplitude[code] = solution.amp_diff

    pn, pn_code = measure.worst_noise({code: corner.solutions[code].pn_1mhz for code in characterise.CODES})
    setup.note(f"worst phase noise at code {pn_code}")
    figure("pn_1mhz_dbc", pn)

    transistor = {}
    for code in characterise.CODES:
        swing = characterise.transistor_amplitude(setup, corner.op, code)
        transistor[code] = swing["amplitude"]
        figure(f"tran_amp_diff_code{code}_mv", 1e3 * transistor[code])
        figure(f"tran_f_code{code}_ghz", swing["frequency"] / 1e9, 5)

    error, code, errors = measure.worst_error(model_amplitude, transistor)
    for each, value in errors.items():
        figure(f"amp_err_code{each}_pct", value, 3)
    setup.note(f"largest amplitude error at code {code}")
    figure("amp_err_pct", error, 3)
    print(f"model bench at {setup.corner}: {clock.monotonic() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, netlist.NetlistError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
