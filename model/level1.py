"""Level-1 MOSFET: drain current, gm and gds, and a fit to swept data."""

import numpy as np
from scipy.optimize import least_squares


def current(vgs, vds, vt, beta, lam):
    """Drain current, source and drain swapped where vds < 0."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    reverse = vds < 0
    vgs_eff = np.where(reverse, vgs - vds, vgs)
    vds_eff = np.abs(vds)
    vov = vgs_eff - vt
    on = vov > 0
    triode = on & (vds_eff < vov)
    saturation = on & ~triode
    result = np.zeros(np.broadcast(vgs, vds).shape)
    result = np.where(triode, beta * (vov - vds_eff / 2) * vds_eff * (1 + lam * vds_eff), result)
    result = np.where(saturation, beta / 2 * vov**2 * (1 + lam * vds_eff), result)
    return np.where(reverse, -result, result)


def gm(vgs, vds, vt, beta, lam):
    """dId/dVgs, eq. 5 of the phasor analysis, with channel-length modulation."""
    vov = np.asarray(vgs, dtype=float) - vt
    vds = np.asarray(vds, dtype=float)
    triode = (vov > 0) & (vds < vov)
    saturation = (vov > 0) & ~triode
    return np.where(triode, beta * vds * (1 + lam * vds),
                    np.where(saturation, beta * vov * (1 + lam * vds), 0.0))


def gds(vgs, vds, vt, beta, lam):
    """dId/dVds, eq. 6 of the phasor analysis."""
    vov = np.asarray(vgs, dtype=float) - vt
    vds = np.asarray(vds, dtype=float)
    triode = (vov > 0) & (vds < vov)
    saturation = (vov > 0) & ~triode
    triode_value = beta * ((vov - vds) * (1 + lam * vds) + lam * (vov - vds / 2) * vds)
    return np.where(triode, triode_value,
                    np.where(saturation, beta / 2 * vov**2 * lam, 0.0))


def fit(vgs, vds, measured, aspect):
    """Fit VT, k' and lambda; aspect is W/L of the swept device."""
    scale = np.max(np.abs(measured))

    def residual(p):
        vt, kp, lam = p
        return (current(vgs, vds, vt, kp * aspect, lam) - measured) / scale

    solution = least_squares(residual, x0=[0.4, 300e-6, 0.1],
                             bounds=([0.0, 1e-6, 0.0], [1.0, 2e-3, 2.0]))
    if not solution.success:
        raise RuntimeError(f"level-1 fit failed: {solution.message}")
    vt, kp, lam = solution.x
    rms = float(np.sqrt(np.mean(solution.fun**2)) * 100)
    return {"vt": float(vt), "kp": float(kp), "lam": float(lam), "rms_pct": rms}
