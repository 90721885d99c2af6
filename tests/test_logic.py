# Control logic bench tests
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from sisterpairdriver.command import BenchError
from sisterpairdriver.logic import summary


def test_known_summary():
    assert summary((CASES / "logic_summary.txt").read_text(), "failures") == 2


def test_garbled_summary_fails():
    with pytest.raises(BenchError):
        summary((CASES / "logic_garbled.txt").read_text(), "failures")


def test_missing_summary_fails():
    with pytest.raises(BenchError):
        summary((CASES / "logic_summary.txt").read_text(), "reset_unknowns")


def test_repeated_summary_fails():
    text = (CASES / "logic_summary.txt").read_text()
    with pytest.raises(BenchError):
        summary(text + "failures = 0\n", "failures")


def test_bench_passes(tmp_path):
    # Both testbenches on the RTL as it stands
    result = subprocess.run(
        [sys.executable, "-m", "sisterpairdriver.logic", "--dir", str(tmp_path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = subprocess.run(
        [sys.executable, "-m", "sisterpairdriver.logic"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert result.stdout == ""
