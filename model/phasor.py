"""Phasor analysis of the voltage-biased ESDC core.

Follows Roy, Mayaram and Fiez, "Analysis and design optimization of enhanced
swing CMOS LC oscillators based on a phasor based approach" (Analog Integrated
Circuits and Signal Processing, 2015), Sections 2.1 and 3. Equation numbers in
the comments are that paper's.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model import level1

BOLTZMANN = 1.380649e-23
HARMONICS = 10
POINTS = 1024


@dataclass(frozen=True)
class Device:
    vt: float
    kp: float
    lam: float
    w: float
    l: float
    gamma: float = 1.0      # eq. 28 unless a .noise fit gives it
    kf: float = 0.0         # flicker current noise, A at 1 Hz per A of Id
    alpha: float = 1.0

    @property
    def beta(self):
        return self.kp * self.w / self.l


@dataclass(frozen=True)
class Tank:
    l1: float
    l2: float
    c1: float               # drain to source, per side
    c2s: float              # source to ground, per side, before L2 is taken off
    cd: float               # drain to ground, per side, trim bank and parasitics
    vddc: float
    vg: float
    q: float = 10.0
    f_q: float = 2.4e9      # the inductors' series R is fixed at this frequency
    r_gate: float = 0.0     # isolation resistor from the gate node to the VG capacitor
    temp: float = 27.0


# HARMONICS

def fourier(wave):
    """Two-sided coefficients X[k] of x(theta) = sum X[k] exp(jk theta), k = 0..H+1."""
    spectrum = np.fft.rfft(wave) / len(wave)
    return spectrum[:HARMONICS + 2]


def coefficient(spectrum, k):
    """X[k] for negative k too, from a real waveform's spectrum."""
    return spectrum[k] if k >= 0 else np.conj(spectrum[-k])


def effective_conductance(conductance, drive):
    """G[0] - G[2w] rotated to the drive's phase (eq. 14).

    For a drive A cos(theta + phi), G_eff = G[0] - Re(G[2] exp(-j 2 phi)):
    a cosine drive gives G[0] - G[2], a sine drive G[0] + G[2].
    """
    g = fourier(conductance)
    phase = np.angle(fourier(drive)[1])
    return float(g[0].real - (g[2] * np.exp(-2j * phase)).real)


def theta():
    return np.arange(POINTS) * 2 * np.pi / POINTS


# TANK

def inductor_rp(inductance, omega, tank):
    """Parallel loss of an inductor whose series R gives Q at f_q."""
    series = 2 * np.pi * tank.f_q * inductance / tank.q
    return ((omega * inductance) ** 2 + series**2) / series


def source_capacitance(tank, omega):
    return tank.c2s - 1 / (omega**2 * tank.l2)           # C2 of eq. 1


def feedback(tank, omega):
    c2 = source_capacitance(tank, omega)
    return tank.c1 / (tank.c1 + c2)                        # n, eq. 1


def frequency(tank):
    """Solve eq. 2 with C2'(w) and the drain capacitance cd included."""

    def mismatch(omega):
        c2 = source_capacitance(tank, omega)
        ce = tank.c1 * c2 / (tank.c1 + c2)
        return omega**2 * tank.l1 * (ce + tank.cd) - 1

    low = 1.01 / np.sqrt(tank.l2 * tank.c2s)               # above the source resonance
    return brentq(mismatch, low, 2 * np.pi * 20e9)


def tank_resistance(tank, omega):
    n = feedback(tank, omega)
    r1 = inductor_rp(tank.l1, omega, tank)
    r2 = inductor_rp(tank.l2, omega, tank)
    return 1 / (1 / r1 + n**2 / r2)                        # eq. 9


# DEVICE WAVEFORMS

def waveforms(amplitude, n, device, tank):
    """Drain current, gm and gds over a cycle for V_d = V_D - A cos(theta) (eqs. 3 to 6)."""
    angle = theta()
    vgs = tank.vg + n * amplitude * np.cos(angle)
    vds = tank.vddc - (1 - n) * amplitude * np.cos(angle)
    args = (device.vt, device.beta, device.lam)
    return {
        "theta": angle,
        "drain": tank.vddc - amplitude * np.cos(angle),
        "id": level1.current(vgs, vds, *args),
        "gm": level1.gm(vgs, vds, *args),
        "gds": level1.gds(vgs, vds, *args),
    }


def nonlinear_conductance(wave, n):
    g_nr = -n / (1 - n) * wave["gm"] + wave["gds"]         # eq. 12
    return (1 - n) ** 2 * g_nr                             # eq. 13


def fundamental(wave, drive):
    """Amplitude of the current in phase with the tank's loss, I_D[w_o] of eq. 8."""
    current = fourier(wave)[1]
    phase = np.angle(fourier(drive)[1])
    return float(-2 * (current * np.exp(-1j * phase)).real)


# AMPLITUDE

def residuals(amplitude, device, tank, omega):
    n = feedback(tank, omega)
    rp = tank_resistance(tank, omega)
    wave = waveforms(amplitude, n, device, tank)
    drive = wave["drain"] - tank.vddc
    current = fundamental(wave["id"], drive)
    g_eff = effective_conductance(nonlinear_conductance(wave, n), drive)
    first = amplitude - (1 - n) * current * rp              # eq. 8
    second = g_eff + 1 / rp                                 # eq. 11
    return first, second, rp


def cost(amplitude, device, tank, omega):
    """Eq. 15, with each term made dimensionless by A and Rp."""
    first, second, rp = residuals(amplitude, device, tank, omega)
    return (first / amplitude) ** 2 + (second * rp) ** 2


def solve_amplitude(device, tank, omega=None, a_max=1.5):
    omega = frequency(tank) if omega is None else omega
    grid = np.linspace(0.005, a_max, 300)
    costs = [cost(a, device, tank, omega) for a in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(cost, bounds=(low, high), method="bounded",
                            args=(device, tank, omega), options={"xatol": 1e-6})
    return float(found.x), float(found.fun)


def loop_gain(device, tank, omega):
    """Start-up loop gain, -G_NR,eff Rp of eq. 11 at vanishing amplitude.

    Eqs. 44 and 45 leave out the drain capacitance, which here holds most of
    the tank, so the small-signal limit of eq. 11 is used instead.
    """
    n = feedback(tank, omega)
    rp = tank_resistance(tank, omega)
    wave = waveforms(1e-4, n, device, tank)
    drive = wave["drain"] - tank.vddc
    return -effective_conductance(nonlinear_conductance(wave, n), drive) * rp


# PHASE NOISE

def phase_noise(amplitude, device, tank, omega, offset=1e6):
    """Differential phase noise at the offset in dBc/Hz, eqs. 26 to 41. An estimate."""
    n = feedback(tank, omega)
    rp = tank_resistance(tank, omega)
    wave = waveforms(amplitude, n, device, tank)
    kt = BOLTZMANN * (tank.temp + 273.15)

    g = wave["gm"] + wave["gds"] / device.gamma            # eq. 27
    g_spec = fourier(g)
    g_max = float(np.max(g))
    g_eff = sum(abs(coefficient(g_spec, k - 1) + coefficient(g_spec, k + 1)) ** 2
                for k in range(1, HARMONICS + 1)) / g_max   # eq. 34
    thermal = 4 * kt * device.gamma * g_eff                  # eq. 31

    i_spec = fourier(wave["id"])
    i_max = float(np.max(wave["id"]))
    i_eff = abs(coefficient(i_spec, -1) + coefficient(i_spec, 1)) ** 2 / (4 * i_max)
    flicker = i_eff * device.kf / offset**device.alpha      # eq. 32

    # The gate node is common to both devices, so only odd harmonics of gm
    # turn the isolation resistor's noise into a differential current.
    gm_spec = fourier(wave["gm"])
    odd = np.array([gm_spec[k] if k % 2 else 0 for k in range(len(gm_spec))])
    gate = 4 * kt * tank.r_gate * sum(
        abs(coefficient(odd, k - 1) + coefficient(odd, k + 1)) ** 2
        for k in range(1, HARMONICS + 1))

    device_noise = thermal + flicker + gate                 # eq. 33
    tank_noise = 4 * kt / rp
    # eq. 35 carries (1 - n)^2 on the whole device noise; eq. 39 as printed
    # drops it on the flicker term, and we keep eq. 35's form.
    current_noise = device_noise * (1 - n) ** 2 + tank_noise
    q = rp / (omega * tank.l1)                               # eq. 37
    delta = 2 * np.pi * offset
    transfer = rp**2 * omega**2 / (4 * q**2 * delta**2)     # eq. 38
    pm = current_noise / 2 * transfer                        # eq. 39
    single_ended = 10 * np.log10(pm / (amplitude**2 / 2))   # eq. 40
    return float(single_ended - 3)                           # eq. 41


# OPERATING POINT

@dataclass(frozen=True)
class Solution:
    f: float
    n: float
    rp: float
    loop_gain: float
    amplitude: float
    residual: float
    power: float
    drain_peak: float
    source_min: float
    pn_1mhz: float

    @property
    def amp_diff(self):
        return 2 * self.amplitude


def solve(device, tank):
    omega = frequency(tank)
    n = feedback(tank, omega)
    rp = tank_resistance(tank, omega)
    gain = loop_gain(device, tank, omega)
    amplitude, residual = solve_amplitude(device, tank, omega)
    wave = waveforms(amplitude, n, device, tank)
    power = 2 * tank.vddc * float(np.mean(wave["id"]))      # eq. 42
    noise = phase_noise(amplitude, device, tank, omega)
    return Solution(
        f=omega / (2 * np.pi), n=n, rp=rp, loop_gain=gain, amplitude=amplitude,
        residual=residual, power=power, drain_peak=tank.vddc + amplitude,
        source_min=-n * amplitude, pn_1mhz=noise)


def with_caps(tank, scale):
    """Every MIM capacitor moved by the same factor (cap corners)."""
    return replace(tank, c1=tank.c1 * scale, c2s=tank.c2s * scale, cd=tank.cd * scale)
