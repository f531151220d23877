"""Phase noise against offset and frequency against trim code from the phasor model
at one corner; run by make model-curves through signoff, writes build/model/."""

import csv
import sys

import numpy as np

from measure.waveform import MeasureError
from model import characterise, netlist, phasor
from model.spice import SimulationError

OUT = characterise.ROOT / "build" / "model"
OFFSETS = np.logspace(4, 7, 13)      # 10 kHz to 10 MHz, four points a decade
CODES = range(16)


def write(folder, corner, noise, frequencies):
    """pn_CORNER.csv from (offset, code, dBc/Hz) rows and f_code_CORNER.csv from {code: Hz}."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"pn_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "code", "pn_dbc_hz"])
        writer.writerows((f"{o:.6g}", c, f"{p:.3f}") for o, c, p in noise)
    with open(folder / f"f_code_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_ghz"])
        writer.writerows((code, f"{f / 1e9:.5f}") for code, f in sorted(frequencies.items()))


def main():
    setup = characterise.from_environment()
    corner = characterise.characterise(setup, codes=tuple(CODES))
    print("phase noise figures are estimates from the phasor model")

    noise = []
    for code in characterise.CODES:
        s = characterise.solve(corner, code)
        omega = 2 * np.pi * s.f
        for offset in OFFSETS:
            pn = phasor.phase_noise(s.amplitude, corner.devices[code], corner.tanks[code], omega, offset,
                                    n=s.n_complex)
            noise.append((offset, code, pn))
            print(f"code {code}, {offset:.4g} Hz: {pn:.2f} dBc/Hz")

    frequencies = {code: characterise.solve(corner, code).f for code in CODES}
    for code, f in frequencies.items():
        print(f"f_code{code}_ghz = {f / 1e9:.5f}")
    write(OUT, setup.corner, noise, frequencies)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, netlist.NetlistError, ValueError, RuntimeError) as error:
        sys.exit(f"curves: {error}")
