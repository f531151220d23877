"""Measurements of the model bench: device noise fit, small-signal tank, settled swing."""

import numpy as np
from scipy.optimize import least_squares

from measure import waveform
from measure.waveform import MeasureError

BOLTZMANN = 1.380649e-23


# DEVICE NOISE

def fit_noise(frequency, psd, gm, gds, current, temp, top=1e9):
    """gamma, kf and alpha of the drain current noise S(f) = 4kT(gamma gm + gds) + kf Id / f^alpha.

    The thermal part follows eq. 26 at the operating point, in saturation,
    and kf is per ampere of drain current, as the phasor model's Device takes it.
    """
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if frequency.shape != psd.shape or frequency.ndim != 1:
        raise MeasureError("noise spectrum: frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError("noise spectrum: non-finite value")
    keep = frequency <= top
    if keep.sum() < 10:
        raise MeasureError(f"noise spectrum: {keep.sum()} points up to {top:g} Hz, 10 needed")
    f, s = frequency[keep], psd[keep]
    if np.any(s <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("noise spectrum: density not positive or frequency not increasing")
    if min(gm, current) <= 0 or gds < 0:
        raise MeasureError(f"noise fit: operating point gm {gm}, gds {gds}, Id {current}")

    def residual(p):
        white, corner, alpha = np.exp(p[0]), np.exp(p[1]), p[2]
        return np.log(white * (1 + (corner / f) ** alpha)) - np.log(s)

    start = [np.log(s[-1]), np.log(np.sqrt(f[0] * f[-1])), 1.0]
    found = least_squares(residual, start, bounds=([-np.inf, np.log(f[0] / 100), 0.3],
                                                    [np.inf, np.log(f[-1] * 100), 2.0]))
    if not found.success:
        raise MeasureError(f"noise fit failed: {found.message}")
    white, corner, alpha = np.exp(found.x[0]), np.exp(found.x[1]), found.x[2]
    rms = float(np.sqrt(np.mean(found.fun**2)))
    if rms > 0.1:
        raise MeasureError(f"noise fit: {100 * rms:.0f} % rms error, the spectrum is not white plus 1/f")
    kt = BOLTZMANN * (temp + 273.15)
    gamma = (white / (4 * kt) - gds) / gm
    if gamma <= 0:
        raise MeasureError(f"noise fit: white level {white:.3g} A^2/Hz is under the output conductance's")
    kf = white * corner**alpha / current
    return {"gamma": float(gamma), "kf": float(kf), "alpha": float(alpha),
            "white": float(white), "corner": float(corner), "rms_log": rms}


# SMALL-SIGNAL TANK

def admittance(current, drive, frequency):
    """Capacitance and conductance seen by a drive of the given amplitude."""
    current = np.asarray(current, complex)
    frequency = np.asarray(frequency, float)
    if drive == 0 or np.any(frequency <= 0):
        raise MeasureError("admittance needs a drive and positive frequencies")
    y = current / drive
    return y.imag / (2 * np.pi * frequency), y.real


def at(frequency, value, point):
    """value at point, linear between the swept frequencies; outside the sweep it fails."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point / 1e9:.3f} GHz is outside the swept "
                           f"{frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz")
    return float(np.interp(point, frequency, value))


# SETTLED SWING

def fundamental(time, value, frequency):
    """Amplitude of the fundamental by a least-squares fit of a cosine, a sine and
    the third harmonic, on a uniform grid over the given span."""
    grid = np.linspace(time[0], time[-1], max(64, int(40 * (time[-1] - time[0]) * frequency)))
    sample = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle),
                             np.cos(3 * angle), np.sin(3 * angle)])
    coefficients, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def settled_swing(time, value, cycles=10):
    """Fundamental amplitude and frequency of the last `cycles` whole periods, the
    relative change of that amplitude from the `cycles` periods before them, and
    the frequencies of the two halves of the last `cycles` periods."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if len(time) != len(value) or len(time) < 3:
        raise MeasureError("swing: time and value differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("swing: non-finite sample")
    rises = waveform.crossings(time, value, 0.0, "rise")
    if len(rises) < 2 * cycles + 1:
        raise MeasureError(f"swing: {max(len(rises) - 1, 0)} whole periods, {2 * cycles} needed")
    late = rises[-cycles - 1:]
    early = rises[-2 * cycles - 1:-cycles]
    frequency = cycles / (late[-1] - late[0])
    amplitude = fundamental(*waveform.window(time, value, late[0], late[-1]), frequency)
    before = fundamental(*waveform.window(time, value, early[0], early[-1]),
                         cycles / (early[-1] - early[0]))
    if amplitude <= 0:
        raise MeasureError("swing: no oscillation")
    half = cycles // 2
    return {"amplitude": amplitude, "frequency": float(frequency),
            "change": float(abs(amplitude - before) / amplitude),
            "halves": (half / (late[half] - late[0]), (cycles - half) / (late[-1] - late[half]))}


def worst_error(model, transistor):
    """Largest magnitude over the codes of (model - transistor) / transistor, in percent, and its code."""
    if set(model) != set(transistor) or not model:
        raise MeasureError(f"codes differ: model {sorted(model)}, transistors {sorted(transistor)}")
    errors = {}
    for code in model:
        if not transistor[code] > 0:
            raise MeasureError(f"code {code}: transistor amplitude {transistor[code]}")
        errors[code] = 100 * (model[code] - transistor[code]) / transistor[code]
    code = max(errors, key=lambda c: abs(errors[c]))
    return abs(errors[code]), code, errors


def worst_noise(noise):
    """The highest phase noise over the codes and its code."""
    if not noise:
        raise MeasureError("no phase noise figure")
    for code, value in noise.items():
        if not np.isfinite(value):
            raise MeasureError(f"code {code}: phase noise {value}")
    code = max(noise, key=lambda c: noise[c])
    return noise[code], code


# FREQUENCY PUSHING

def pushing(low, high):
    """Frequency pushing in Hz/V between two settled runs, each a dict of its gate
    voltage ("gate"), the frequency of its last periods ("frequency") and of
    their two halves ("halves").

    The drift is the change of the pushing from the first half of those periods
    to the second, as a share of it; it shows a pair of runs not yet settled.
    """
    values = []
    for run in (low, high):
        for name in ("gate", "frequency", "halves"):
            if name not in run:
                raise MeasureError(f"pushing: no {name} in a run")
        values += [run["gate"], run["frequency"], *run["halves"]]
    if len(values) != 8 or not all(np.isfinite(v) for v in values):
        raise MeasureError(f"pushing: missing or non-finite value in {values}")
    if min(low["frequency"], high["frequency"], *low["halves"], *high["halves"]) <= 0:
        raise MeasureError("pushing: a frequency is not positive")
    step = high["gate"] - low["gate"]
    if abs(step) < 1e-3:
        raise MeasureError(f"pushing: the gate moved by {1e3 * step:.3f} mV, at least 1 mV needed")
    value = (high["frequency"] - low["frequency"]) / step
    if value == 0:
        raise MeasureError("pushing: the two runs read the same frequency")
    first, second = ((h - l) / step for l, h in zip(low["halves"], high["halves"]))
    return {"pushing": float(value), "drift": float(abs(second - first) / abs(value)), "step": float(step)}


def worse(phasor_total, quasi_static_total):
    """The higher phase noise and what set it: the phasor model's own total, or that
    total with its gate term replaced by the quasi-static one."""
    for value in (phasor_total, quasi_static_total):
        if not np.isfinite(value):
            raise MeasureError(f"phase noise {value}")
    if quasi_static_total > phasor_total:
        return quasi_static_total, "quasi-static gate term"
    return phasor_total, "phasor model"
