import numpy as np
import pytest

from model import phasor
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
    result = phasor.solve(DEVICE, TANK)
    omega = 2 * np.pi * result.f
    first, second, rp = phasor.residuals(result.amplitude, DEVICE, TANK, omega)
    assert abs(first) < 0.02 * result.amplitude
    assert abs(second * rp) < 0.02
    assert result.loop_gain > 1
    assert 0.2 < result.amplitude < 0.8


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
