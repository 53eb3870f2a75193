"""LO chain edge figure tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure import post_chain_edge, wavefile

PERIOD = 373e-12
LOW = 0.25
HIGH = 3.05


def trapezoid(time, rise, fall, invert=False):
    """Periodic full-swing trapezoid with linear ramps."""
    phase = np.mod(time, PERIOD)
    half = PERIOD / 2
    up = np.clip(phase / rise, 0.0, 1.0)
    down = np.clip((phase - half) / fall, 0.0, 1.0)
    level = np.where(phase < half, up, 1.0 - down)
    if invert:
        level = 1.0 - level
    return LOW + (HIGH - LOW) * level


def write_chain(path, lop, lon, time):
    wavefile.write(path, {"time": time, "lop": lop, "lon": lon})
    return wavefile.read(path)


@pytest.mark.parametrize("slow, fast", [("lop", "lon"), ("lon", "lop")])
def test_worst_edge_of_either_phase(tmp_path, slow, fast):
    time = np.linspace(0.0, 20e-9, 200001)
    waves = {slow: trapezoid(time, 150e-12, 100e-12), fast: trapezoid(time, 50e-12, 60e-12, invert=True)}
    wave = write_chain(str(tmp_path / "chain.txt"), waves["lop"], waves["lon"], time)
    figures = dict(post_chain_edge.figures(wave, 12e-9, 20e-9))
    print(figures)

    # 10-90 % of a 150 ps linear ramp
    assert figures["chain_edge_ps"] == pytest.approx(120.0, abs=1.0)
    assert figures["chain_swing_v"] == pytest.approx(HIGH - LOW, abs=0.01)


def test_smaller_swing_is_reported(tmp_path):
    time = np.linspace(0.0, 20e-9, 200001)
    lop = trapezoid(time, 50e-12, 50e-12)
    lon = 1.0 + 0.5 * (trapezoid(time, 50e-12, 50e-12, invert=True) - LOW) / (HIGH - LOW)
    wave = write_chain(str(tmp_path / "chain.txt"), lop, lon, time)
    assert dict(post_chain_edge.figures(wave, 12e-9, 20e-9))["chain_swing_v"] == pytest.approx(0.5, abs=0.01)


def test_missing_phase_fails(tmp_path):
    time = np.linspace(0.0, 20e-9, 20001)
    path = str(tmp_path / "chain.txt")
    wavefile.write(path, {"time": time, "lop": trapezoid(time, 50e-12, 50e-12)})
    with pytest.raises(MeasureError, match="lon"):
        post_chain_edge.figures(wavefile.read(path), 12e-9, 20e-9)


def test_flat_output_fails(tmp_path):
    time = np.linspace(0.0, 20e-9, 20001)
    wave = write_chain(str(tmp_path / "chain.txt"), np.full_like(time, 1.6), trapezoid(time, 50e-12, 50e-12),
                       time)
    with pytest.raises(MeasureError):
        post_chain_edge.figures(wave, 12e-9, 20e-9)
