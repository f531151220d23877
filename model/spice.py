"""ngspice runs of the model's own decks, one thread each."""

import os
import re
import subprocess
import threading
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(Exception):
    pass


def prepare(folder):
    """The run folder with the kit's .spiceinit in it.

    Runs side by side share a folder, so the file is written under another name
    and renamed into place. A plain copy truncates it first, and an ngspice that
    starts in that moment loads no OSDI models.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise SimulationError(f"{SPICEINIT} is missing: the kit's OSDI models can't load")
    target = folder / ".spiceinit"
    text = SPICEINIT.read_bytes()
    if not target.is_file() or target.read_bytes() != text:
        staged = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        staged.write_bytes(text)
        os.replace(staged, target)
    return folder


def run(folder, name, text, timeout=900):
    """Run one deck in batch mode; returns its figures ("name = number" lines)."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        # gmin or source stepping after a singular first try is normal; a
        # fallback to a transient operating point is not, because it can leave
        # latches midway.
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered \
                or "transient op" in lowered or "source stepping failed" in lowered:
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return figures(result.stdout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figures_any(text):
    """Every "name = number" line, names with dots and # as print all writes them."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        try:
            found[words[0].strip()] = float(words[1])
        except ValueError:
            continue
    return found


def need(found, names, where):
    """The named figures, each a finite number; a missing one fails the run."""
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError(f"{where}: no value printed for {', '.join(missing)}")
    bad = [n for n in names if found[n] != found[n] or abs(found[n]) == float("inf")]
    if bad:
        raise SimulationError(f"{where}: non-finite {', '.join(bad)}")
    return [found[n] for n in names]
