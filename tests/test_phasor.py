import numpy as np
import pytest

from model import level1, phasor
from model.phasor import Device, Tank


# VAN DER POL ELEMENT

def van_der_pol_amplitude(a, b, r, drive):
    """Solve -G_eff = 1/R for i = -a v + b v^3, drive(A) giving v(theta)."""
    def balance(amplitude):
        v = drive(amplitude)
        g = -a + 3 * b * v**2
        return phasor.effective_conductance(g, v) + 1 / r

    from scipy.optimize import brentq
    return brentq(balance, 1e-3, 10)


@pytest.mark.parametrize("a, b, r", [(0.01, 0.004, 200.0), (0.02, 0.01, 80.0)])
def test_van_der_pol_cosine(a, b, r):
    angle = phasor.theta()
    found = van_der_pol_amplitude(a, b, r, lambda amp: amp * np.cos(angle))
    assert found == pytest.approx(np.sqrt(4 * (a - 1 / r) / (3 * b)), rel=1e-6)


def test_van_der_pol_sine_needs_the_signed_term():
    a, b, r = 0.01, 0.004, 200.0
    angle = phasor.theta()
    expected = np.sqrt(4 * (a - 1 / r) / (3 * b))
    found = van_der_pol_amplitude(a, b, r, lambda amp: amp * np.sin(angle))
    assert found == pytest.approx(expected, rel=1e-6)


def test_second_harmonic_sign_follows_drive():
    angle = phasor.theta()
    amplitude, b = 0.5, 0.004
    cosine = amplitude * np.cos(angle)
    sine = amplitude * np.sin(angle)
    g_cos = phasor.fourier(3 * b * cosine**2)
    g_sin = phasor.fourier(3 * b * sine**2)
    assert g_cos[2].real == pytest.approx(3 * b * amplitude**2 / 4)
    assert g_sin[2].real == pytest.approx(-3 * b * amplitude**2 / 4)
    # both drives see the same effective conductance once the sign is applied
    assert phasor.effective_conductance(3 * b * cosine**2, cosine) == pytest.approx(
        phasor.effective_conductance(3 * b * sine**2, sine))
    assert phasor.effective_conductance(3 * b * cosine**2, cosine) == pytest.approx(
        3 * b * amplitude**2 / 4)


# ESDC CORE

DEVICE = Device(vt=0.35, kp=216e-6, lam=0.08, w=28e-6, l=0.2e-6)
TANK = Tank(l1=6e-9, l2=12e-9, c1=0.3e-12, c2s=1.57e-12, cd=0.49e-12, vddc=0.6, vg=0.70)


def test_frequency_meets_resonance():
    omega = phasor.frequency(TANK)
    n = phasor.feedback(TANK, omega)
    c2 = phasor.source_capacitance(TANK, omega)
    ce = TANK.c1 * c2 / (TANK.c1 + c2)
    assert omega**2 * TANK.l1 * (ce + TANK.cd) == pytest.approx(1)
    assert 2.2e9 < omega / (2 * np.pi) < 2.6e9
    assert 0.15 < n < 0.25


def test_amplitude_satisfies_both_conditions():
    result = phasor.solve(DEVICE, TANK, loaded=False)
    omega = 2 * np.pi * result.f
    first, second, rp = phasor.residuals(result.amplitude, DEVICE, TANK, omega)
    assert abs(first) < 0.02 * result.amplitude
    assert abs(second * rp) < 0.02
    assert result.loop_gain > 1
    assert 0.2 < result.amplitude < 0.8


def test_loaded_divider_meets_the_kcl_of_both_nodes():
    result = phasor.solve(DEVICE, TANK)
    omega = 2 * np.pi * result.f
    n, amplitude = result.n_complex, result.amplitude
    current = 2 * phasor.fourier(phasor.waveforms(amplitude, n, DEVICE, TANK)["id"])[1]
    drain, source = -amplitude, -n * amplitude
    series = lambda inductance: 2 * np.pi * TANK.f_q * inductance / TANK.q
    y_drain = 1 / (series(TANK.l1) + 1j * omega * TANK.l1) + 1j * omega * TANK.cd + TANK.g_drain
    y_source = 1 / (series(TANK.l2) + 1j * omega * TANK.l2) + 1j * omega * TANK.c2s
    through_c1 = 1j * omega * TANK.c1 * (drain - source)
    assert abs(y_drain * drain + through_c1 + current) < 1e-5 * abs(current)
    assert abs(through_c1 + current - y_source * source) < 1e-5 * abs(current)
    # the device's own current at the source takes part of the capacitive swing
    assert result.n < phasor.feedback(TANK, omega)
    assert 0.2 < result.amplitude < 0.8


def test_complex_feedback_reduces_to_eq_3():
    angle = phasor.theta()
    real = phasor.waveforms(0.4, 0.25, DEVICE, TANK)
    as_complex = phasor.waveforms(0.4, 0.25 + 0j, DEVICE, TANK)
    vgs = TANK.vg - TANK.vs + 0.25 * 0.4 * np.cos(angle)
    vds = TANK.vddc - TANK.vs - 0.75 * 0.4 * np.cos(angle)
    expected = level1.current(vgs, vds, DEVICE.vt, DEVICE.beta, DEVICE.lam)
    assert np.allclose(real["id"], expected, rtol=1e-12, atol=0)
    assert np.allclose(as_complex["id"], expected, rtol=1e-12, atol=0)
    # a source swing that lags the drain's by 90 degrees peaks a quarter cycle later
    lagging = phasor.waveforms(0.4, -0.25j, DEVICE, TANK)
    vgs_lag = TANK.vg - TANK.vs + 0.25 * 0.4 * np.sin(angle)
    vds_lag = TANK.vddc - TANK.vs - 0.4 * np.cos(angle) + 0.25 * 0.4 * np.sin(angle)
    assert np.allclose(lagging["id"], level1.current(vgs_lag, vds_lag, DEVICE.vt, DEVICE.beta, DEVICE.lam),
                       rtol=1e-12, atol=0)


def test_no_oscillation_below_unit_loop_gain():
    weak = Device(vt=0.35, kp=216e-6, lam=0.08, w=2e-6, l=0.2e-6)
    result = phasor.solve(weak, TANK)
    assert result.loop_gain < 1
    assert result.amplitude < 0.02


def test_phase_noise_falls_with_offset():
    result = phasor.solve(DEVICE, TANK)
    omega = 2 * np.pi * result.f
    near = phasor.phase_noise(result.amplitude, DEVICE, TANK, omega, offset=1e5)
    far = phasor.phase_noise(result.amplitude, DEVICE, TANK, omega, offset=1e6)
    assert near - far == pytest.approx(20, abs=0.1)
    assert -150 < far < -90


# NOISE TERMS WITH A CLOSED FORM
# A device that stays in saturation with lambda = 0 has Id = beta/2 (Vov + nA cos)^2,
# so I_D[+-1] = beta Vov n A / 2, Id,max = beta/2 (Vov + nA)^2 and gm = beta (Vov + nA cos).

SATURATED = Device(vt=0.35, kp=216e-6, lam=0.0, w=28e-6, l=0.2e-6, gamma=0.8, kf=2e-12, alpha=1.0)
# A high drain keeps the device out of triode; absolute zero silences every thermal source.
QUIET = Tank(l1=6e-9, l2=12e-9, c1=0.3e-12, c2s=1.57e-12, cd=0.49e-12, vddc=1.2, vg=0.60, vs=0.02,
             temp=-273.15)


def saturated_case(device, tank, amplitude=0.3):
    omega = phasor.frequency(tank)
    n = phasor.feedback(tank, omega)
    overdrive = tank.vg - tank.vs - device.vt
    assert overdrive - n * amplitude > 0
    assert tank.vddc - tank.vs - (1 - n) * amplitude > overdrive + n * amplitude
    return omega, n, overdrive


@pytest.mark.parametrize("alpha", [1.0, 0.8])
def test_flicker_term_closed_form(alpha):
    device = Device(**{**SATURATED.__dict__, "alpha": alpha})
    amplitude, offset = 0.3, 1e6
    omega, n, overdrive = saturated_case(device, QUIET, amplitude)
    i_eff = device.beta * overdrive**2 * (n * amplitude) ** 2 / (2 * (overdrive + n * amplitude) ** 2)
    terms = phasor.noise_terms(amplitude, device, QUIET, omega, offset)
    assert terms["flicker"] == pytest.approx(i_eff * device.kf / offset**alpha, rel=1e-6, abs=0)
    assert terms["thermal"] == 0 and terms["tank"] == 0

    # eqs. 35 to 41 with only the 1/f term left
    rp = phasor.tank_resistance(QUIET, omega)
    q = rp / (omega * QUIET.l1)
    transfer = rp**2 * omega**2 / (4 * q**2 * (2 * np.pi * offset) ** 2)
    pm = terms["flicker"] * (1 - n) ** 2 / 2 * transfer
    expected = 10 * np.log10(pm / (amplitude**2 / 2)) - 3
    assert phasor.phase_noise(amplitude, device, QUIET, omega, offset) == pytest.approx(expected, abs=0.01)


def test_flicker_term_falls_as_offset_to_alpha():
    device = Device(**{**SATURATED.__dict__, "alpha": 0.8})
    omega, _, _ = saturated_case(device, QUIET)
    near = phasor.phase_noise(0.3, device, QUIET, omega, offset=1e5)
    far = phasor.phase_noise(0.3, device, QUIET, omega, offset=1e6)
    assert near - far == pytest.approx(28.0, abs=0.01)


def test_gate_term_closed_form():
    """gm = beta (Vov + nA cos) has one odd harmonic, GM[1] = beta n A / 2: near DC it
    gives S |2 GM[1]|^2 / 4, and the band at 2 f0 gives S |GM[1]|^2."""
    device = Device(**{**SATURATED.__dict__, "kf": 0.0})
    density = 3e-17
    tank = Tank(**{**QUIET.__dict__, "gate_noise": lambda f: density})
    amplitude = 0.3
    omega, n, _ = saturated_case(device, tank, amplitude)
    gm1 = device.beta * n * amplitude / 2
    terms = phasor.noise_terms(amplitude, device, tank, omega, 1e6)
    assert terms["gate"] == pytest.approx(density * gm1**2 * 2, rel=1e-6, abs=0)

    # the gate noise is common to both halves, so it counts twice in the differential figure
    rp = phasor.tank_resistance(tank, omega)
    transfer = omega**4 * tank.l1**2 / (4 * (2 * np.pi * 1e6) ** 2)
    pm = 2 * terms["gate"] * (1 - n) ** 2 / 2 * transfer
    expected = 10 * np.log10(pm / (amplitude**2 / 2)) - 3
    assert rp > 0
    assert phasor.phase_noise(amplitude, device, tank, omega, 1e6) == pytest.approx(expected, abs=0.01)


def test_thermal_term_of_a_saturated_device():
    """g = beta (Vov + nA cos): G[0] = beta Vov, G[+-1] = beta n A / 2, so the sum of
    eq. 31 is |G[0] + G[2]|^2 = (beta Vov)^2 for n = 1 and |G[1] + G[3]|^2 = (beta n A / 2)^2
    for n = 2."""
    device = Device(**{**SATURATED.__dict__, "kf": 0.0})
    tank = Tank(**{**QUIET.__dict__, "temp": 27.0})
    amplitude = 0.3
    omega, n, overdrive = saturated_case(device, tank, amplitude)
    g0, g1 = device.beta * overdrive, device.beta * n * amplitude / 2
    g_max = g0 + 2 * g1
    kt = phasor.BOLTZMANN * 300.15
    expected = 4 * kt * device.gamma * (g0**2 + g1**2) / g_max
    terms = phasor.noise_terms(amplitude, device, tank, omega, 1e6)
    assert terms["thermal"] == pytest.approx(expected, rel=1e-6, abs=0)


# GATE NODE NOISE BY FREQUENCY PUSHING

def test_quasi_static_gate_term_known_answer():
    """(150 MHz/V)^2 x (10 nV/rtHz)^2 = 2.25 Hz^2/Hz; over 2 (1 MHz)^2 it is 1.125e-12, -119.49 dBc/Hz."""
    assert phasor.quasi_static_noise(150e6, (10e-9) ** 2, 1e6) == pytest.approx(-119.49, abs=0.1)
    assert phasor.quasi_static_noise(-150e6, (10e-9) ** 2, 1e6) == pytest.approx(-119.49, abs=0.1)


def test_quasi_static_gate_term_scales():
    base = phasor.quasi_static_noise(150e6, 1e-16, 1e6)
    assert phasor.quasi_static_noise(300e6, 1e-16, 1e6) - base == pytest.approx(6.02, abs=0.01)
    assert phasor.quasi_static_noise(150e6, 2e-16, 1e6) - base == pytest.approx(3.01, abs=0.01)
    assert phasor.quasi_static_noise(150e6, 1e-16, 2e6) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("pushing, density, offset", [
    (0.0, 1e-16, 1e6), (float("nan"), 1e-16, 1e6), (150e6, 0.0, 1e6), (150e6, -1e-16, 1e6),
    (150e6, float("inf"), 1e6), (150e6, 1e-16, 0.0),
])
def test_quasi_static_gate_term_refuses_bad_inputs(pushing, density, offset):
    with pytest.raises(ValueError):
        phasor.quasi_static_noise(pushing, density, offset)


def test_power_sum():
    assert phasor.power_sum([-110.0, -110.0]) == pytest.approx(-106.99, abs=0.01)
    assert phasor.power_sum([-110.0, -120.0]) == pytest.approx(-109.59, abs=0.01)
    assert phasor.power_sum([-120.0, -110.0]) == pytest.approx(-109.59, abs=0.01)
    assert phasor.power_sum([-110.0, -np.inf]) == pytest.approx(-110.0, abs=1e-9)
    for levels in ([], [-np.inf, -np.inf], [-110.0, float("nan")]):
        with pytest.raises(ValueError):
            phasor.power_sum(levels)


def test_terms_add_up_to_the_total():
    tank = Tank(**{**TANK.__dict__, "gate_noise": lambda f: 4e-16})
    device = Device(**{**DEVICE.__dict__, "kf": 2e-12})
    result = phasor.solve(device, tank)
    omega = 2 * np.pi * result.f
    terms = phasor.phase_noise_terms(result.amplitude, device, tank, omega, 1e6, result.n_complex)
    assert set(terms) == {"thermal", "flicker", "gate", "tank"}
    assert all(-160 < value < -90 for value in terms.values())
    assert phasor.power_sum(terms.values()) == pytest.approx(result.pn_1mhz, abs=1e-9)
    # the gate term alone, as in the closed form above
    quiet = phasor.phase_noise_terms(result.amplitude, device, tank, omega, 1e6, result.n_complex)["gate"]
    louder = Tank(**{**tank.__dict__, "gate_noise": lambda f: 8e-16})
    assert phasor.phase_noise_terms(result.amplitude, device, louder, omega, 1e6,
                                    result.n_complex)["gate"] - quiet == pytest.approx(3.01, abs=0.01)
