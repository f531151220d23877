"""Phasor analysis of the voltage-biased ESDC core.

Follows Roy, Mayaram and Fiez, "Analysis and design optimization of enhanced
swing CMOS LC oscillators based on a phasor based approach" (Analog Integrated
Circuits and Signal Processing, 2015), Sections 2.1 and 3. Equation numbers in
the comments are that paper's.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar, root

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
    vddc: float             # drain DC level
    vg: float
    q: float = 10.0
    f_q: float = 2.4e9      # the inductors' series R is fixed at this frequency
    temp: float = 27.0
    vs: float = 0.0         # source DC level
    g_drain: float = 0.0    # drain to ground per side besides L1 (bank and buffer loss)
    gate_noise: object = None   # f -> V^2/Hz at the pair's common gate node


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


def tank_resistance(tank, omega, n=None):
    n = feedback(tank, omega) if n is None else n
    r1 = inductor_rp(tank.l1, omega, tank)
    r2 = inductor_rp(tank.l2, omega, tank)
    return 1 / (1 / r1 + tank.g_drain + abs(n) ** 2 / r2)  # eq. 9


def inductor_admittance(inductance, omega, tank):
    series = 2 * np.pi * tank.f_q * inductance / tank.q
    return 1 / (series + 1j * omega * inductance)


def drain_admittance(tank, omega):
    """Drain node to ground per side: L1, the drain capacitance and the load."""
    return inductor_admittance(tank.l1, omega, tank) + 1j * omega * tank.cd + tank.g_drain


def source_admittance(tank, omega):
    """Source node to ground per side: C2 and L2."""
    return inductor_admittance(tank.l2, omega, tank) + 1j * omega * tank.c2s


# DEVICE WAVEFORMS

def waveforms(amplitude, n, device, tank):
    """Drain current, gm and gds over a cycle for V_d = V_D - A cos(theta) (eqs. 3 to 6).

    A complex n puts the source swing out of phase with the drain's, as the
    device's own current does at the source node (see loaded_solve).
    """
    angle = theta()
    drive = amplitude * np.exp(1j * angle)
    vgs = tank.vg - tank.vs + (n * drive).real
    vds = tank.vddc - tank.vs - ((1 - n) * drive).real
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

def band_sum(spectrum, weight=lambda k: 1.0):
    """Sum over n = 1..H of |X[n-1] + X[n+1]|^2, each band weighted (eq. 31)."""
    return sum(weight(k) * abs(coefficient(spectrum, k - 1) + coefficient(spectrum, k + 1)) ** 2
               for k in range(1, HARMONICS + 1))


def noise_terms(amplitude, device, tank, omega, offset, n=None):
    """Drain current noise densities at the offset, A^2/Hz, eqs. 31 to 34.

    The gate node is common to both devices, so its noise voltage reaches the
    tank only through the odd harmonics of gm, in antiphase on the two sides.
    Near DC it is converted like 1/f noise (eq. 32) and in the bands at
    harmonics of the carrier like white noise (eq. 31), each at its own density.
    """
    n = feedback(tank, omega) if n is None else n
    wave = waveforms(amplitude, n, device, tank)
    kt = BOLTZMANN * (tank.temp + 273.15)

    g = wave["gm"] + wave["gds"] / device.gamma            # eq. 27
    g_max = float(np.max(g))
    g_eff = band_sum(fourier(g)) / g_max if g_max > 0 else 0.0      # eq. 34
    thermal = 4 * kt * device.gamma * g_eff                  # eq. 31

    i_spec = fourier(wave["id"])
    i_max = float(np.max(wave["id"]))
    i_eff = abs(coefficient(i_spec, -1) + coefficient(i_spec, 1)) ** 2 / (4 * i_max) if i_max > 0 else 0.0
    flicker = i_eff * device.kf / offset**device.alpha      # eq. 32

    gate = 0.0
    if tank.gate_noise is not None:
        gm_spec = fourier(wave["gm"])
        odd = np.array([gm_spec[k] if k % 2 else 0 for k in range(len(gm_spec))])
        f0 = omega / (2 * np.pi)
        near = tank.gate_noise(offset) * abs(coefficient(odd, -1) + coefficient(odd, 1)) ** 2 / 4
        bands = band_sum(odd, lambda k: tank.gate_noise(k * f0))
        gate = near + bands

    return {"thermal": thermal, "flicker": flicker, "gate": gate,
            "tank": 4 * kt / tank_resistance(tank, omega, n), "n": n}


def phase_noise_terms(amplitude, device, tank, omega, offset=1e6, n=None):
    """Each noise source's share of the differential phase noise at the offset,
    dBc/Hz, eqs. 35 to 41. Estimates; power_sum of the four gives phase_noise."""
    terms = noise_terms(amplitude, device, tank, omega, offset, n)
    n = terms["n"]
    rp = tank_resistance(tank, omega, n)
    # eq. 35 carries (1 - n)^2 on the whole device noise; eq. 39 as printed
    # drops it on the flicker term, and we keep eq. 35's form. The gate
    # noise is the same on both sides, so it counts twice against eq. 41's
    # 3 dB for two independent halves.
    current_noise = {
        "thermal": terms["thermal"] * abs(1 - n) ** 2,
        "flicker": terms["flicker"] * abs(1 - n) ** 2,
        "gate": 2 * terms["gate"] * abs(1 - n) ** 2,
        "tank": terms["tank"],
    }
    q = rp / (omega * tank.l1)                               # eq. 37
    delta = 2 * np.pi * offset
    transfer = rp**2 * omega**2 / (4 * q**2 * delta**2)     # eq. 38
    shares = {}
    for name, density in current_noise.items():
        pm = density / 2 * transfer                          # eq. 39
        shares[name] = 10 * np.log10(pm / (amplitude**2 / 2)) - 3 if pm > 0 else -np.inf   # eqs. 40, 41
    return shares


def phase_noise(amplitude, device, tank, omega, offset=1e6, n=None):
    """Differential phase noise at the offset in dBc/Hz, eqs. 35 to 41. An estimate."""
    return power_sum(phase_noise_terms(amplitude, device, tank, omega, offset, n).values())


def power_sum(levels):
    """dB sum of uncorrelated contributions given in dB."""
    levels = [float(x) for x in levels]
    if not levels or any(np.isnan(x) or x == np.inf for x in levels):
        raise ValueError(f"phase noise contributions {levels}")
    top = max(levels)
    if top == -np.inf:
        raise ValueError("phase noise: every contribution is zero")
    return float(top + 10 * np.log10(sum(10 ** ((x - top) / 10) for x in levels)))


def quasi_static_noise(pushing, density, offset):
    """Phase noise in dBc/Hz of a slow voltage noise (one-sided density, V^2/Hz) on a
    node that pushes the frequency by `pushing` Hz/V, by narrow-band FM:
    L = Kv^2 Sv / (2 fm^2). An estimate, valid while fm is far inside the tank's bandwidth."""
    values = (pushing, density, offset)
    if not all(np.isfinite(v) for v in values):
        raise ValueError(f"quasi-static noise: non-finite input {values}")
    if pushing == 0 or density <= 0 or offset <= 0:
        raise ValueError(f"quasi-static noise: pushing {pushing} Hz/V, density {density} V^2/Hz, "
                         f"offset {offset} Hz")
    return float(10 * np.log10(pushing**2 * density / (2 * offset**2)))


# LOADED DIVIDER

def loaded_residuals(x, device, tank):
    """Fundamental KCL at the source and the drain of one side, in units of w C1.

    The source node carries C1, C2, L2 and the device's own current, so its
    swing n V_d follows from the device as well as the capacitors. With the
    source's KCL met, the drain's reduces to Y_d + n Y_s = 0; for a divider
    that the device does not load it gives eqs. 2 and 8.
    """
    amplitude, frequency_ghz, n_real, n_imag = x
    omega = 2 * np.pi * frequency_ghz * 1e9
    n = n_real + 1j * n_imag
    wave = waveforms(amplitude, n, device, tank)
    current = 2 * fourier(wave["id"])[1]                    # drain to source, phasor
    drain = -amplitude
    capacitor = 1j * omega * tank.c1
    source_y = source_admittance(tank, omega)
    source = n * (capacitor + source_y) - capacitor - current / drain
    balance = drain_admittance(tank, omega) + n * source_y
    scale = omega * tank.c1
    return [source.real / scale, source.imag / scale, balance.real / scale, balance.imag / scale]


def loaded_solve(device, tank, amplitude, frequency_hz, n):
    """Amplitude, frequency and complex n from the paper's solution as the start."""
    found = root(loaded_residuals, [amplitude, frequency_hz / 1e9, n, 0.0], args=(device, tank),
                 method="hybr", options={"xtol": 1e-10})
    amplitude, frequency_ghz, n_real, n_imag = found.x
    residual = float(np.max(np.abs(loaded_residuals(found.x, device, tank))))
    if not found.success or residual > 1e-6 or amplitude <= 0:
        raise ValueError(f"loaded divider: no solution ({found.message}, residual {residual:.2g}, "
                         f"amplitude {amplitude:.4g} V)")
    return amplitude, frequency_ghz * 1e9, n_real + 1j * n_imag, residual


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
    n_phase: float = 0.0            # degrees, source swing against the drain's
    paper_amplitude: float = 0.0    # eqs. 8, 11 and 15 with the capacitive n
    paper_f: float = 0.0            # eq. 2

    @property
    def amp_diff(self):
        return 2 * self.amplitude

    @property
    def n_complex(self):
        return self.n * np.exp(1j * np.radians(self.n_phase))


def solve(device, tank, loaded=True):
    omega = frequency(tank)
    n = feedback(tank, omega)
    gain = loop_gain(device, tank, omega)
    amplitude, residual = solve_amplitude(device, tank, omega)
    paper = (amplitude, omega / (2 * np.pi))
    if loaded and amplitude > 0.01:
        amplitude, f, n, residual = loaded_solve(device, tank, amplitude, omega / (2 * np.pi), n)
        omega = 2 * np.pi * f
    rp = tank_resistance(tank, omega, n)
    wave = waveforms(amplitude, n, device, tank)
    power = 2 * tank.vddc * float(np.mean(wave["id"]))      # eq. 42
    noise = phase_noise(amplitude, device, tank, omega, n=n)
    return Solution(
        f=omega / (2 * np.pi), n=float(abs(n)), rp=rp, loop_gain=gain, amplitude=amplitude,
        residual=residual, power=power, drain_peak=tank.vddc + amplitude,
        source_min=tank.vs - abs(n) * amplitude, pn_1mhz=noise, n_phase=float(np.degrees(np.angle(n))),
        paper_amplitude=paper[0], paper_f=paper[1])


def with_caps(tank, scale):
    """Every MIM capacitor moved by the same factor (cap corners)."""
    return replace(tank, c1=tank.c1 * scale, c2s=tank.c2s * scale, cd=tank.cd * scale)
