import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/rocco_seq.sv", "rtl/bench/rocco_seq_tb.sv"]
FIGURE = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    pass


def failures(log):
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("failures")]
    if len(lines) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(lines)}")
    match = FIGURE.fullmatch(lines[0])
    if not match:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "seq"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "rocco_seq_tb.vvp"

    try:
        run(["iverilog", "-g2012", "-o", str(image), *[str(root / source) for source in SOURCES]], folder)
        log = run(["vvp", "-n", str(image)], folder)
        (folder / "seq.log").write_text(log)
        count = failures(log)
    except (BenchError, OSError) as error:
        sys.exit(f"seq bench: {error}")

    print(f"failures = {count}")


if __name__ == "__main__":
    main()
