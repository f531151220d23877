"""The core's design point, the one place the solver and the window read it from."""

from model.phasor import Device, Tank

L1 = 6e-9
L2 = 12e-9
Q = 10.0
PAIR_W = 26e-6
PAIR_L = 0.2e-6
OVERDRIVE = 0.42          # VG - VT, held by the replica's current density
C1 = 0.30e-12             # drain to source, per side
C2S = 1.57e-12            # source to ground per side, C2 between the sources counted twice
CD_CODE0 = 0.36e-12       # drain to ground per side at code 0: pair, bank off state, buffer input
LSB = 0.02e-12            # per side
R_GATE = 3e3

CORNERS = {
    "slow": {"vddc": 0.55, "cap_scale": 1.10, "temp": 0.0},
    "tt": {"vddc": 0.60, "cap_scale": 1.00, "temp": 27.0},
    "fast": {"vddc": 0.65, "cap_scale": 0.90, "temp": 85.0},
}


def device(fit):
    return Device(vt=fit["vt"], kp=fit["kp"], lam=fit["lam"], w=PAIR_W, l=PAIR_L)


def tank(fit, corner, code):
    c = CORNERS[corner]
    scale = c["cap_scale"]
    return Tank(l1=L1, l2=L2, c1=C1 * scale, c2s=C2S * scale,
                cd=(CD_CODE0 + code * LSB) * scale, vddc=c["vddc"],
                vg=fit["vt"] + OVERDRIVE, q=Q, r_gate=R_GATE, temp=c["temp"])
