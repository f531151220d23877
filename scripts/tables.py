"""Build the sizing tables from ngspice sweeps of sg13_lv devices.

Writes build/tables/CORNER/: nmos_id.csv (Id over Vgs and Vds), gmid.csv
(gm/ID and current density at the core's Vds), inverter.csv (fan-out-of-4
inverter delay) and level1.json (VT, k', lambda fitted
over the swing that the core sees).
"""

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sweep  # noqa: E402
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "vcore": 0.6, "temp": 27},
    "slow": {"process": "ss", "vdd": 1.08, "vcore": 0.55, "temp": 0},
    "fast": {"process": "ff", "vdd": 1.32, "vcore": 0.65, "temp": 85},
}

# Probe device; the fit is per square, so W/L only scales k'
PROBE_W = 10e-6
PROBE_L = 0.2e-6
NG = 4


def junctions(width, fingers):
    """Shared-diffusion estimate, 0.3 um diffusion length."""
    area = width / fingers * 0.3e-6 * (fingers + 1) / 2
    perimeter = 2 * (width / fingers + 0.3e-6) * (fingers + 1) / 2
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def deck(corner, length):
    c = CORNERS[corner]
    probe = f"XM1 d g s b sg13_lv_nmos w={PROBE_W} l={length} ng={NG} {junctions(PROBE_W, NG)}"
    id_elements = "\n".join(sweep.elements([probe]))
    id_commands = "\n".join(sweep.commands("nmos_id.csv"))
    return f"""* sizing sweeps {corner}
.lib cornerMOSlv.lib mos_{c['process']}
.temp {c['temp']}
.param vdd={c['vdd']}

* ID SWEEP
{id_elements}

* FANOUT-OF-4 INVERTER
vsup vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 0.2n 20p 20p 1n 2n)
XI1 mid in vdd 0 inv wn=1u
XI2 out mid vdd 0 inv wn=1u
XL1 l1 out vdd 0 inv wn=4u
XL2 l2 mid vdd 0 inv wn=4u

.subckt inv y a vdd vss wn=1u
XN y a vss vss sg13_lv_nmos w={{wn}} l=0.13u ng=1 as={{wn*0.3u}} ad={{wn*0.3u}} ps={{2*wn+0.6u}} pd={{2*wn+0.6u}}
XP y a vdd vdd sg13_lv_pmos w={{2*wn}} l=0.13u ng=1 as={{2*wn*0.3u}} ad={{2*wn*0.3u}} ps={{4*wn+0.6u}} pd={{4*wn+0.6u}}
.ends inv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{id_commands}
tran 1p 4n
meas tran tphl trig v(mid) val={c['vdd']/2} rise=1 targ v(out) val={c['vdd']/2} fall=1
meas tran tplh trig v(mid) val={c['vdd']/2} fall=1 targ v(out) val={c['vdd']/2} rise=1
echo "tphl = $&tphl"
echo "tplh = $&tplh"
.endc
.end
"""


def run(corner, length, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(corner, length))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}, see {folder/'sweep.log'}")
    delays = {}
    for line in result.stdout.splitlines():
        for name in ("tphl", "tplh"):
            if line.startswith(f"{name} = "):
                delays[name] = float(line.split("=")[1])
    if set(delays) != {"tphl", "tplh"}:
        raise RuntimeError(f"inverter delay missing at {corner}")
    return folder, delays


def fit_level1(vgs, vds, current, length):
    return sweep.fit(vgs, vds, current, PROBE_W / length, sweep.SIZING_WINDOW)


def gmid(vgs, vds, current, vds_point):
    rows = []
    select = np.isclose(vds, vds_point, atol=1e-6)
    v, i = vgs[select], current[select]
    gm = np.gradient(i, v)
    for vg, idd, g in zip(v, i, gm):
        if idd > 1e-9:
            rows.append((vg, idd / PROBE_W, g / idd))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--length", type=float, default=PROBE_L)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args()

    for corner in args.corner or list(CORNERS):
        folder, delays = run(corner, args.length, args.out)
        vgs, vds, current = sweep.load(folder / "nmos_id.csv")
        params = fit_level1(vgs, vds, current, args.length)
        params.update(corner=corner, length=args.length, **delays)
        (folder / "level1.json").write_text(json.dumps(params, indent=1))
        rows = gmid(vgs, vds, current, 0.6)
        with open(folder / "gmid.csv", "w") as handle:
            handle.write("vgs,id_per_w,gm_over_id\n")
            for row in rows:
                handle.write("{:.3f},{:.5g},{:.4g}\n".format(*row))
        with open(folder / "inverter.csv", "w") as handle:
            handle.write("wn_um,tphl_ps,tplh_ps\n")
            handle.write(f"1,{delays['tphl']*1e12:.2f},{delays['tplh']*1e12:.2f}\n")
        print(f"{corner}: VT = {params['vt']:.3f} V, k' = {params['kp']*1e6:.0f} uA/V2, "
              f"lambda = {params['lam']:.3f} 1/V, fit error {params['rms_pct']:.1f} %, "
              f"FO4 inverter {delays['tphl']*1e12:.1f}/{delays['tplh']*1e12:.1f} ps")


if __name__ == "__main__":
    main()
