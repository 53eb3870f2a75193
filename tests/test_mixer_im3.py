"""Whole-mixer two-tone measurement tests"""
import json
import math

import numpy as np
import pytest

from measure import MeasureError, im3_summary, post_mixer_im3, wavefile

F1, F2, LO = 60e6, 65e6, 40e6
T1 = 200e-9


def amplitude(dbm, load=400.0):
    return math.sqrt(2 * load * 1e-3 * 10 ** (dbm / 10))


def record(path, prf, gain_db, products, second_tone=True, first=F1, second=F2):
    """IF record with tones at 20 and 25 MHz and IM3 products at 15 and 30 MHz, powers in dBm."""
    time = np.linspace(0.0, T1, 4001)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (prf / 10))
    fundamental = amplitude(prf + gain_db)
    ifd = fundamental * np.cos(2 * np.pi * (first - LO) * time + 0.3) + 0.2 * np.cos(2 * np.pi * LO * time)
    vs = emf * np.cos(2 * np.pi * first * time)
    if second_tone:
        ifd += fundamental * np.cos(2 * np.pi * (second - LO) * time + 1.1)
        vs += emf * np.cos(2 * np.pi * second * time)
    for frequency, dbm in zip((15e6, 30e6), products):
        ifd += amplitude(dbm) * np.cos(2 * np.pi * frequency * time + 0.7)
    wavefile.write(path, {"time": time, "ifd": ifd, "vs": vs})
    return wavefile.read(path)


def analyse(tmp_path, floors, f1=F1, f2=F2):
    two = record(tmp_path / "two.txt", -20.0, 5.0, (-75.0, -71.0), first=f1, second=f2)
    one = record(tmp_path / "one.txt", -20.0, 5.0, floors, second_tone=False, first=f1)
    return post_mixer_im3.analyse(two, one, f1, f2, LO, -20.0, 0.0, T1, 50.0, 400.0)


def test_known_intercepts_and_gain(tmp_path):
    print("im3: known tones, both products clear of the floor")
    result = analyse(tmp_path, (-100.0, -100.0))
    assert result["gain_db"] == pytest.approx(5.0, abs=0.02)
    assert result["iip3_low_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["iip3_high_dbm"] == pytest.approx(8.0, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(8.0, abs=0.05)
    assert result["accepted_products"] == 2


@pytest.mark.parametrize("floors, expected", [((-80.0, -95.0), 8.0), ((-95.0, -66.0), 10.0)])
def test_product_near_the_floor_is_left_out(tmp_path, floors, expected):
    result = analyse(tmp_path, floors)
    assert result["accepted_products"] == 1
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_both_products_at_the_floor_give_no_intercept(tmp_path):
    result = analyse(tmp_path, (-70.0, -70.0))
    assert result["accepted_products"] == 0
    assert "iip3_dbm" not in result
    assert result["clearance_low_db"] == pytest.approx(-5.0, abs=0.05)


def test_swapped_tone_order_gives_the_same_intercepts(tmp_path):
    straight = analyse(tmp_path, (-100.0, -100.0))
    swapped = analyse(tmp_path, (-100.0, -100.0), f1=F2, f2=F1)
    assert swapped["iip3_dbm"] == pytest.approx(straight["iip3_dbm"], abs=1e-3)


def test_record_without_ifd_fails(tmp_path):
    time = np.linspace(0.0, T1, 4001)
    wavefile.write(tmp_path / "bad.txt", {"time": time, "vs": np.cos(2 * np.pi * F1 * time)})
    one = record(tmp_path / "one.txt", -20.0, 5.0, (-100.0, -100.0), second_tone=False)
    with pytest.raises(MeasureError, match="vector ifd is missing"):
        post_mixer_im3.analyse(wavefile.read(tmp_path / "bad.txt"), one, F1, F2, LO, -20.0, 0.0, T1, 50.0, 400.0)


def test_short_record_fails(tmp_path):
    two = record(tmp_path / "two.txt", -20.0, 5.0, (-75.0, -71.0))
    one = record(tmp_path / "one.txt", -20.0, 5.0, (-100.0, -100.0), second_tone=False)
    with pytest.raises(MeasureError, match="record too short"):
        post_mixer_im3.analyse(two, one, F1, F2, LO, -20.0, 0.0, 2 * T1, 50.0, 400.0)


def write_summary_record(folder, corner, prf, low, high):
    record = {"corner": corner, "prf_dbm": prf, "gain_db": 5.0, "im3_low_dbm": low, "im3_high_dbm": high,
              "clearance_low_db": 30.0, "clearance_high_db": 30.0, "accepted_products": 2.0, "iip3_dbm": 9.0}
    (folder / f"{corner}_{-prf:g}.json").write_text(json.dumps(record))


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_summary_slopes(tmp_path, order):
    levels = [(-20.0, -75.0, -71.0), (-17.0, -66.0, -65.0)]
    if order == "high first":
        levels.reverse()
    for prf, low, high in levels:
        write_summary_record(tmp_path, "tt", prf, low, high)
    slope = im3_summary.slopes(im3_summary.read_records(str(tmp_path)))["tt"]
    assert slope["low"] == pytest.approx(3.0)
    assert slope["high"] == pytest.approx(2.0)
    assert "IM3 slope at tt: 3.00 dB/dB" in im3_summary.table(im3_summary.read_records(str(tmp_path)))


def test_summary_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="holds no two-tone records"):
        im3_summary.read_records(str(tmp_path))


def test_summary_record_without_a_key_fails(tmp_path):
    (tmp_path / "tt_20.json").write_text(json.dumps({"corner": "tt", "prf_dbm": -20.0}))
    with pytest.raises(MeasureError, match="gain_db"):
        im3_summary.read_records(str(tmp_path))


def test_summary_garbled_record_fails(tmp_path):
    (tmp_path / "tt_20.json").write_text("{corner: tt")
    with pytest.raises(MeasureError, match="tt_20.json"):
        im3_summary.read_records(str(tmp_path))
