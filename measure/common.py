"""Run-folder access shared by the bench scripts."""

import os
import sys
from pathlib import Path

from measure.waveform import MeasureError


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def run_post(bench, main):
    """Run a bench's post script, turning a failed measurement into a non-zero exit."""
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
