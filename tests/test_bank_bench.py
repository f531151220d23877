import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bank.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# A stand-in bank of ideal parts with known answers: capacitance from each
# drain to ground and between the drains, a resistor from each drain to
# ground, and an extra capacitor on one drain at codes 8 to 15 (bit3 of the
# bench).
STAND_IN = """
.subckt rocco_bank dp dn t0 t1 t2 t3 en vddc vss
{body}
.ends rocco_bank
"""


def stand_in(cp, cn, cx=50e-15, rg=10e3, extra=0.0, extra_on="dp", dn_connected=True):
    lines = [f"cp dp vss {cp}", f"rp dp vss {rg}"]
    if dn_connected:
        lines += [f"cn dn vss {cn}", f"rn dn vss {rg}", f"cx dp dn {cx}"]
    if extra:
        lines += [f"cextra {extra_on} vss {{{extra}*bit3 + 1e-21}}"]
    return STAND_IN.format(body="\n".join(lines))


def run_bench(tmp_path, bank):
    title, body = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.2", ".param vcore=0.6", bank,
                      body.replace("$ROOT", str(ROOT))])
    path = tmp_path / "bank.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}


def test_capacitance_and_loss_of_known_bank(tmp_path):
    figures = run_bench(tmp_path, stand_in(cp=120e-15, cn=120e-15))
    assert figures["cdp_c0_ff"] == pytest.approx(170.0, rel=0.01)
    assert figures["cdn_c0_ff"] == pytest.approx(170.0, rel=0.01)
    assert figures["g_drain_c0_us"] == pytest.approx(100.0, rel=0.01)
    assert figures["skew_max_ff"] == pytest.approx(0.0, abs=0.05)


def test_skew_sign_and_worse_code(tmp_path):
    # dp larger at code 0 by 4 fF, dn larger at code 15 by 8 fF
    figures = run_bench(tmp_path, stand_in(cp=124e-15, cn=120e-15, extra=12e-15, extra_on="dn"))
    assert figures["skew_c0_ff"] == pytest.approx(4.0, abs=0.05)
    assert figures["skew_c15_ff"] == pytest.approx(-8.0, abs=0.05)
    assert figures["skew_max_ff"] == pytest.approx(8.0, abs=0.05)


def test_skew_worse_at_code_0(tmp_path):
    # dn larger at code 0 by 9 fF, 3 fF at code 15
    figures = run_bench(tmp_path, stand_in(cp=120e-15, cn=129e-15, extra=6e-15, extra_on="dp"))
    assert figures["skew_c0_ff"] == pytest.approx(-9.0, abs=0.05)
    assert figures["skew_c15_ff"] == pytest.approx(-3.0, abs=0.05)
    assert figures["skew_max_ff"] == pytest.approx(9.0, abs=0.05)


def test_open_drain_gives_no_skew(tmp_path):
    figures = run_bench(tmp_path, stand_in(cp=120e-15, cn=120e-15, dn_connected=False))
    assert "cdn_c0_ff" in figures
    assert "skew_max_ff" not in figures
