"""Model bench and transistor intercept"""
import math
import subprocess

import numpy as np
import pytest

from measure import MeasureError, wavefile
from model import bench, iip3_transistor

LOAD = 400.0


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def record(tmp_path, name, columns):
    path = tmp_path / name
    wavefile.write(path, columns)
    return wavefile.read(path)


# Decks and runs
def test_write_deck_sets_parameters_and_includes(tmp_path):
    deck = bench.write_deck("model_quad.sp", str(tmp_path / "run"), ["/a/header.spice"], params={"gate_on": 2.5})
    lines = open(deck).read().splitlines()
    assert lines[0] == "Switch on-resistance for the model"
    assert lines[1] == '.include "/a/header.spice"'
    assert ".param gate_on = 2.5" in lines


def test_write_deck_refuses_a_missing_parameter_or_word(tmp_path):
    with pytest.raises(MeasureError, match="no single .param channel"):
        bench.write_deck("model_quad.sp", str(tmp_path / "one"), params={"channel": 1.0})
    with pytest.raises(MeasureError, match="no \\$OSDI"):
        bench.write_deck("model_quad.sp", str(tmp_path / "two"), words={"$OSDI": "x"})


def finished(tmp_path, text, code=0, records=()):
    log = open(tmp_path / "run.log", "w")
    log.write(text)
    log.flush()
    process = subprocess.Popen(["true" if code == 0 else "false"])
    return bench.finish((process, log), records)


def test_finish_reads_printed_figures(tmp_path):
    wavefile.write(tmp_path / "out.txt", {"time": np.linspace(0, 1e-9, 11), "x": np.zeros(11)})
    bench.SIMULATED_NS.clear()
    text = "tia_vcm_v = 1.25213\nNo. of Data Rows : 11\nsim_span_ns = 24\n"
    waves, printed = finished(tmp_path, text, records=["out.txt"])
    assert printed == {"tia_vcm_v": 1.25213, "sim_span_ns": 24.0}
    assert "out.txt" in waves
    assert bench.SIMULATED_NS == [24.0]


def test_finish_refuses_a_run_without_its_span(tmp_path):
    with pytest.raises(MeasureError, match="printed no sim_span_ns"):
        finished(tmp_path, "tia_vcm_v = 1.25213\n")


@pytest.mark.parametrize("text, code, records, match", [
    ("doAnalyses: TRAN:  Timestep too small\n", 0, [], "Timestep too small"),
    ("Error: unknown subckt\n", 0, [], "unknown subckt"),
    ("fine\n", 1, [], "exited with 1"),
    ("fine\n", 0, ["out.txt"], "wrote no out.txt"),
])
def test_finish_refuses_a_failed_run(tmp_path, text, code, records, match):
    with pytest.raises(MeasureError, match=match):
        finished(tmp_path, text, code, records)


# Gate drive
def test_gate_drive_of_known_gates(tmp_path):
    time = np.linspace(0.0, 12e-9, 120001)
    period = 1.0 / bench.LO_HZ
    phase = (time / period) % 1.0

    # Trapezoids from 1.4 to 3.3 V with 100 ps edges, crossing at mid-swing
    ramp = 100e-12 / 0.8 / period
    high = np.clip(0.5 + (0.25 - np.abs(phase - 0.5)) / ramp, 0.0, 1.0)
    gp = 1.4 + 1.9 * high
    gn = 1.4 + 1.9 * (1.0 - high)
    wave = record(tmp_path, "gates.txt", {"time": time, "gp": gp, "gn": gn, "von": np.full_like(time, 2.1)})
    drive = bench.gate_drive(wave)
    assert drive["gate_low"] == pytest.approx(1.4, abs=1e-3)
    assert drive["gate_high"] == pytest.approx(3.3, abs=1e-3)
    assert drive["edge"] == pytest.approx(100e-12, rel=0.03)
    assert drive["turn_on"] == pytest.approx(2.1)
    assert drive["margin"] == pytest.approx(2.35 - 2.1, abs=0.01)


def test_model_card_refuses_a_negative_transimpedance():
    drive = {"edge": 100e-12, "gate_low": 1.4, "gate_high": 3.3, "turn_on": 2.1, "margin": 0.3}
    tia = {"zt1": -276.0, "zt2": 0.0, "zt3": 0.0, "pole_hz": 5e8, "sum_res": 0.35, "sum_res3": 0.0,
           "sum_shunt": 5.4, "sum_ind": 1.8e-9, "sum_cap": 1e-11}
    with pytest.raises(MeasureError, match="not positive"):
        bench.model_card(drive, [8.0, 0.0, 0.0, 0.0], tia, 1.25)


@pytest.mark.parametrize("values, expected", [([-1232.0, -1026.0], -1232.0), ([-1026.0, -1232.0], -1232.0),
                                              ([790.0, -800.0], -800.0)])
def test_worse_takes_the_larger_magnitude_in_either_order(values, expected):
    assert bench.worse(values) == expected


# Model intercept of one level
def two_tone_records(tmp_path, name, tone, im3_low, im3_high, emf, skirt=0.0, first=1.0, second=1.0):
    time = np.arange(0.0, 250e-9 + 1e-15, 2e-12)
    cosine = lambda frequency, phase=0.0: np.cos(2 * np.pi * frequency * time + phase)
    ifd = (first * tone * cosine(20e6) + second * tone * cosine(25e6, 0.4)
           + im3_low * cosine(15e6, 0.3) + im3_high * cosine(30e6, 1.1)
           + skirt * (first * cosine(15e6, 2.0) + second * cosine(30e6, 2.5)))
    vs = first * emf * cosine(2.000e9) + second * emf * cosine(2.005e9, 0.2)
    return record(tmp_path, name, {"time": time, "ifd": ifd, "vs": vs})


@pytest.mark.parametrize("low, high", [(1e-5, 4e-6), (4e-6, 1e-5)])
def test_intercept_level_takes_the_worse_product(tmp_path, low, high):
    tone, emf = 0.2, 0.112
    two = two_tone_records(tmp_path, "two.txt", tone, low, high, emf)
    floor = two_tone_records(tmp_path, "floor.txt", tone, 1e-9, 1e-9, emf)
    figures = bench.intercept_level(two, floor, -15.0)

    gain = power_dbm(tone) - 10 * math.log10(emf ** 2 / 400 / 1e-3)
    worse = max(low, high)
    expected = power_dbm(tone) + (power_dbm(tone) - power_dbm(worse)) / 2 - gain
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["resolved"]


def test_intercept_level_refuses_a_product_at_the_floor(tmp_path):
    two = two_tone_records(tmp_path, "two.txt", 0.2, 1e-5, 1e-5, 0.112)
    floor = two_tone_records(tmp_path, "floor.txt", 0.2, 5e-6, 5e-6, 0.112)
    assert not bench.intercept_level(two, floor, -15.0)["resolved"]


# Transistor intercept
def test_transistor_products_take_off_each_tone_alone(tmp_path):
    tone, product, emf, skirt = 0.2, 3e-6, 0.112, 3e-5
    both = two_tone_records(tmp_path, "both.txt", tone, product, product, emf, skirt)
    first = two_tone_records(tmp_path, "first.txt", tone, 0.0, 0.0, emf, skirt, second=0.0)
    second = two_tone_records(tmp_path, "second.txt", tone, 0.0, 0.0, emf, skirt, first=0.0)
    figures = iip3_transistor.level_figures(both, first, second, -9.0)

    # The skirt, ten times the product, is gone from the products and shows in its own figure
    assert figures["im3_low_dbm"] == pytest.approx(power_dbm(product), abs=0.01)
    assert figures["im3_high_dbm"] == pytest.approx(power_dbm(product), abs=0.01)
    assert figures["skirt_dbm"] == pytest.approx(power_dbm(skirt), abs=0.01)
    gain = power_dbm(tone) - 10 * math.log10(emf ** 2 / 400 / 1e-3)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(
        power_dbm(tone) + (power_dbm(tone) - power_dbm(product)) / 2 - gain, abs=0.02)


def test_transistor_products_need_every_record(tmp_path):
    both = two_tone_records(tmp_path, "both.txt", 0.2, 3e-6, 3e-6, 0.112)
    short = record(tmp_path, "short.txt", {"time": np.linspace(0, 100e-9, 5001), "ifd": np.zeros(5001),
                                           "vs": np.zeros(5001)})
    with pytest.raises(MeasureError):
        iip3_transistor.level_figures(both, short, both, -9.0)
