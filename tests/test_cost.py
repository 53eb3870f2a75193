"""Bench cost from ngspice's log"""
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError, cost

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "cost_three_resets.log"


def test_adds_the_time_before_each_reset_and_at_the_end():
    assert cost.cpu_seconds(CASE.read_text()) == pytest.approx(3.875)


def test_log_without_analysis_time_fails():
    with pytest.raises(MeasureError, match="no analysis time"):
        cost.cpu_seconds("Circuit: cost test\nsim_span_ns = 0\n")


def test_garbled_time_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        cost.cpu_seconds("Total analysis time (seconds) = 1.5e\n")


def test_nan_time_fails():
    with pytest.raises(MeasureError, match="negative or missing"):
        cost.cpu_seconds("Total analysis time (seconds) = nan\n")


def test_prints_cpu_seconds_from_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    print("cost: running measure.cost on a three-reset log")
    result = subprocess.run([sys.executable, "-m", "measure.cost"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert result.stdout == "cpu_s = 3.875\n"


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.cost"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
