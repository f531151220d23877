import os
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import seq_bench

ROOT = Path(__file__).resolve().parents[1]


def test_count_of_known_log():
    log = "FAIL default 10.000 ns: KICK 2 cycles, expected 1\nfailures = 3\n"
    assert seq_bench.failures(log) == 3


def test_missing_figure_fails():
    with pytest.raises(seq_bench.BenchError, match="found 0"):
        seq_bench.failures("FAIL: the bench did not finish\n")


def test_two_figures_fail():
    with pytest.raises(seq_bench.BenchError, match="found 2"):
        seq_bench.failures("failures = 0\nfailures = 2\n")


def test_garbled_figure_fails():
    with pytest.raises(seq_bench.BenchError, match="unparsed"):
        seq_bench.failures("failures = 2x\n")


def test_sequencer_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "scripts/seq_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.strip() == "failures = 0", result.stderr[-2000:]
