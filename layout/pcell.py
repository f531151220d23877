import json
import os
import subprocess
from pathlib import Path

import gdstk

KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
SCRIPT = Path(__file__).with_name("pcell_klayout.py")


def make(device, name, folder, **params):
    """Draw one SG13_dev PCell with KLayout and return it as a gdstk cell named name.

    Parameters are given as the PCell's own strings, for example w="10u".
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    command = ["klayout", "-zz", "-r", str(SCRIPT),
               "-rd", f"device={device}", "-rd", f"params={json.dumps(params)}",
               "-rd", f"cell={name}", "-rd", f"out={out}"]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"PCell {device} {params} failed:\n{result.stdout}\n{result.stderr}")
    library = gdstk.read_gds(str(out))
    cells = {cell.name: cell for cell in library.cells}
    return cells[name]
