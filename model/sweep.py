"""Id sweeps of an sg13_lv NMOS and the level-1 fit over a window of them."""

from dataclasses import dataclass

import numpy as np

from model import level1

VG_STOP, VG_STEP = 1.2, 0.01
VD_START, VD_STOP, VD_STEP = 0.05, 1.25, 0.05
VS_START, VS_STOP, VS_STEP = -0.4, 0.5, 0.01


@dataclass(frozen=True)
class Window:
    vgs: tuple
    vds: tuple

    def __str__(self):
        return (f"Vgs {self.vgs[0]:.3f} to {self.vgs[1]:.3f} V, "
                f"Vds {self.vds[0]:.3f} to {self.vds[1]:.3f} V")


# Sizing tables: the gate swings about VG and the drain 0.1 to 1.25 V
SIZING_WINDOW = Window((0.45, 1.05), (0.1, 1.25))


def elements(devices, gate=0.0):
    """Sources and devices of the sweep; each device line uses nodes d g s b, bulk at ground."""
    return [f"vg g 0 {gate:.6f}", "vd d 0 0.6", "vs s 0 0", "vb b 0 0"] + list(devices)


def commands(path, swept="gate"):
    """Gate and drain swept with the source at ground (sizing tables), or source and
    drain swept with the gate held (the core's pair, whose source swings about ground
    against a grounded bulk, so the fit takes in the body effect over that swing)."""
    if swept == "gate":
        sweep = f"dc vg 0 {VG_STOP:g} {VG_STEP:g} vd {VD_START:g} {VD_STOP:g} {VD_STEP:g}"
    elif swept == "source":
        sweep = f"dc vs {VS_START:g} {VS_STOP:g} {VS_STEP:g} vd {VD_START:g} {VD_STOP:g} {VD_STEP:g}"
    else:
        raise ValueError(f"sweep of {swept!r}: gate or source")
    return [sweep,
            "let id = -i(vd)",
            "let vgs = v(g) - v(s)",
            "let vds = v(d) - v(s)",
            f"wrdata {path} vgs vds id"]


def load(path):
    """(vgs, vds, id) from the sweep's wrdata file, written with wr_singlescale."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable sweep: {error}") from None
    if data.shape[1] != 4 or len(data) < 10:
        raise ValueError(f"{path}: unexpected sweep layout {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the sweep")
    return data[:, 1], data[:, 2], data[:, 3]


def fit(vgs, vds, current, aspect, window):
    """VT, k' and lambda over the window; aspect is W/L of the swept device."""
    mask = ((vgs >= window.vgs[0]) & (vgs <= window.vgs[1]) &
            (vds >= window.vds[0]) & (vds <= window.vds[1]))
    if mask.sum() < 20:
        raise ValueError(f"only {mask.sum()} sweep points inside {window}")
    params = level1.fit(vgs[mask], vds[mask], current[mask], aspect)
    params["points"] = int(mask.sum())
    return params


def swing_window(vgs, vds, n, amplitude, margin=0.02):
    """Gate-source and drain-source ranges over a cycle at this amplitude (eq. 3)."""
    return Window((vgs - n * amplitude - margin, vgs + n * amplitude + margin),
                  (max(vds - (1 - n) * amplitude - margin, VD_START), vds + (1 - n) * amplitude + margin))
