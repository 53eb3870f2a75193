"""Post script tests"""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import wavefile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(script, *arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"measure.{script}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, number = line.split(" = ")
        values[name] = float(number)
    return values


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def uneven_time(stop, step, corners=(), seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(np.append(time[time < stop], stop), corners)
    return time[(time >= 0.0) & (time <= stop)]


def trapezoid(period, rise, fall, delay=0.0, fall_start=None, stop=150e-9):
    """Corner times and voltages of a periodic trapezoid from 0.3 V to 3.3 V."""
    fall_start = period / 2 if fall_start is None else fall_start
    times, volts = [], []
    for n in range(-1, int(stop / period) + 2):
        start = n * period + delay
        times += [start, start + rise, start + fall_start, start + fall_start + fall]
        volts += [0.3, 3.3, 3.3, 0.3]
    return np.array(times), np.array(volts)


def mixer_columns(gain_db, rf, lo, step, impedance=30 - 40j, gates=False):
    period = 1 / lo
    lop = trapezoid(period, 100e-12, 150e-12)
    gp = trapezoid(period, 100e-12, 100e-12)
    gn = trapezoid(period, 100e-12, 100e-12, delay=period / 2 + 40e-12, fall_start=period / 2 - 20e-12)
    corners = np.concatenate((lop[0], gp[0], gn[0])) if gates else ()
    time = uneven_time(150e-9, step, corners)

    # Scale the IF to the wanted gain from a 50 ohm source into 400 ohm
    emf = 0.2
    if_volts = math.sqrt(2 * 400 * emf ** 2 / (8 * 50) * 10 ** (gain_db / 10))
    columns = {
        "time": time,
        "ifd": if_volts * np.cos(2 * np.pi * (rf - lo) * time) + 0.4 * np.cos(2 * np.pi * lo * time),
        "vs": emf * np.cos(2 * np.pi * rf * time + 0.5),
    }
    if gates:
        current = 0.05 / impedance
        wave = 2 * np.pi * rf * time
        # Secondary halves pass 1.5 dB less RF power, plus LO kickback that carries none
        half = 0.5 * 0.5 * 0.05 * abs(current) * math.cos(np.angle(current)) * 10 ** -0.15
        kickback = 0.3 * np.cos(2 * np.pi * lo * time)
        columns.update({
            "rf": 0.05 * np.cos(wave),
            "irf": abs(current) * np.cos(wave + np.angle(current)),
            "pdd": 0.26 + 0.05 * np.cos(2 * np.pi * lo * time),
            "ct": 1.3 + kickback,
            "sp": 1.3 + kickback + 0.02 * np.cos(wave),
            "sn": 1.3 + kickback - 0.02 * np.cos(wave),
            "isp": 2 * half / 0.02 * np.cos(wave) + 0.01 * np.sin(2 * np.pi * lo * time),
            "isn": -2 * half / 0.02 * np.cos(wave) + 0.01 * np.sin(2 * np.pi * lo * time),
            "lop": np.interp(time, *lop),
            "gp": np.interp(time, *gp),
            "gn": np.interp(time, *gn),
            "von": np.full_like(time, 1.0),
        })
    return columns


def test_mixer_prints_every_figure(tmp_path):
    wavefile.write(tmp_path / "mixer.txt", mixer_columns(3.5, 0.70e9, 0.68e9, 10e-12, gates=True))
    result = figures(run("post_mixer", "--rf", "0.70e9", "--lo", "0.68e9", folder=tmp_path))
    assert set(result) == {"conv_gain_db", "s11_db", "supply_power_mw", "balun_loss_db",
                           "gate_edge_ps", "overlap_margin_v"}
    assert result["conv_gain_db"] == pytest.approx(3.5, abs=0.1)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.5), abs=0.1)
    assert result["supply_power_mw"] == pytest.approx(260.0, rel=1e-3)
    assert result["balun_loss_db"] == pytest.approx(1.5, abs=0.01)
    assert result["gate_edge_ps"] == pytest.approx(120.0, abs=0.5)
    assert result["overlap_margin_v"] == pytest.approx(0.2, abs=1e-3)


def test_mixer_prints_only_what_its_columns_allow(tmp_path):
    columns = mixer_columns(-1.0, 60e6, 40e6, 0.2e-9)
    columns["rf"] = columns["vs"]
    wavefile.write(tmp_path / "gain.txt", columns)
    result = run("post_mixer", "--rf", "60e6", "--lo", "40e6", "--file", "gain.txt", folder=tmp_path)
    assert figures(result) == {"conv_gain_db": pytest.approx(-1.0, abs=0.1)}
    assert "rf without irf" in result.stderr


def test_mixer_missing_file_fails(tmp_path):
    failed(run("post_mixer", "--rf", "2.00e9", "--lo", "1.98e9", folder=tmp_path), "file is missing")


def test_mixer_without_run_folder_fails():
    failed(run("post_mixer", "--rf", "2.00e9", "--lo", "1.98e9"), "SIGNOFF_DIR is not set")


def test_mixer_missing_vector_fails(tmp_path):
    columns = mixer_columns(0.0, 60e6, 40e6, 0.2e-9)
    del columns["vs"]
    wavefile.write(tmp_path / "mixer.txt", columns)
    failed(run("post_mixer", "--rf", "60e6", "--lo", "40e6", folder=tmp_path), "vector vs is missing")


@pytest.mark.parametrize("case, message", [("nan.txt", "holds nan"), ("empty.txt", "file is empty"),
                                           ("unparsed.txt", "not a row of numbers")])
def test_mixer_garbled_file_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "mixer.txt")
    failed(run("post_mixer", "--rf", "60e6", "--lo", "40e6", folder=tmp_path), message)


def test_mixer_short_record_fails(tmp_path):
    wavefile.write(tmp_path / "mixer.txt", mixer_columns(0.0, 60e6, 40e6, 0.2e-9))
    failed(run("post_mixer", "--rf", "60e6", "--lo", "40e6", "--t0", "100e-9", "--t1", "200e-9",
               folder=tmp_path), "record too short")


def test_mixer_negative_supply_power_fails(tmp_path):
    columns = mixer_columns(0.0, 60e6, 40e6, 0.2e-9)
    columns["pdd"] = np.full_like(columns["time"], -0.26)
    wavefile.write(tmp_path / "mixer.txt", columns)
    failed(run("post_mixer", "--rf", "60e6", "--lo", "40e6", folder=tmp_path), "mean of pdd")


def two_tone_columns(stop, spur=0.0):
    time = uneven_time(stop, 0.2e-9)
    x = 0.05 * np.cos(2 * np.pi * 20e6 * time) + 0.03 * np.cos(2 * np.pi * 21e6 * time)
    y = 4.0 * x - 0.4 * x ** 3 + spur * np.cos(2 * np.pi * 22e6 * time)
    return {"time": time, "ifd": y}


@pytest.mark.parametrize("tones", [("20e6", "21e6"), ("21e6", "20e6")])
def test_twotone_in_either_order(tmp_path, tones):
    wavefile.write(tmp_path / "tia.txt", two_tone_columns(1.5e-6, spur=1e-4))
    result = figures(run("post_twotone", "tia.txt", "--f1", tones[0], "--f2", tones[1],
                         "--gain", "10", folder=tmp_path))
    assert result["oip3_dbm"] == result["oip3_high_dbm"]
    assert result["oip3_high_dbm"] < result["oip3_low_dbm"] - 2.0
    assert result["oip3_low_dbm"] == pytest.approx(10 * math.log10(16 * 16 / 1.2 / 800 / 1e-3), abs=0.1)
    assert result["iip3_dbm"] == pytest.approx(result["oip3_dbm"] - 10.0, abs=1e-4)
    expected_fund = (10 * math.log10(0.2 ** 2 / 800 / 1e-3) + 10 * math.log10(0.12 ** 2 / 800 / 1e-3)) / 2
    assert result["fund_dbm"] == pytest.approx(expected_fund, abs=0.05)


def scaled_two_tone(stop, scale, quintic):
    time = uneven_time(stop, 0.2e-9)
    x = scale * (0.05 * np.cos(2 * np.pi * 20e6 * time) + 0.03 * np.cos(2 * np.pi * 21e6 * time))
    return {"time": time, "ifd": 4.0 * x - 0.4 * x ** 3 + quintic * x ** 5}


def test_twotone_levels_of_a_cubic_agree(tmp_path):
    wavefile.write(tmp_path / "small.txt", scaled_two_tone(1.5e-6, 1.0, 0.0))
    wavefile.write(tmp_path / "large.txt", scaled_two_tone(1.5e-6, 2.0, 0.0))
    result = figures(run("post_twotone", "small.txt", "large.txt", "--f1", "20e6", "--f2", "21e6",
                         folder=tmp_path))
    expected = 10 * math.log10(16 * 16 / 1.2 / 800 / 1e-3)
    assert result["level_step_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert result["oip3_spread_db"] < 0.1
    assert result["oip3_small_dbm"] == pytest.approx(result["oip3_large_dbm"], abs=0.1)
    assert result["oip3_dbm"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("quintic, worse", [(-20.0, "large"), (3.0, "small")])
def test_twotone_takes_worse_level(tmp_path, quintic, worse):
    wavefile.write(tmp_path / "small.txt", scaled_two_tone(1.5e-6, 1.0, quintic))
    wavefile.write(tmp_path / "large.txt", scaled_two_tone(1.5e-6, 2.0, quintic))
    result = figures(run("post_twotone", "small.txt", "large.txt", "--f1", "20e6", "--f2", "21e6",
                         folder=tmp_path))
    better = "small" if worse == "large" else "large"
    assert result["oip3_dbm"] == result[f"oip3_{worse}_dbm"]
    assert result[f"oip3_{worse}_dbm"] < result[f"oip3_{better}_dbm"] - 0.5
    assert result["oip3_spread_db"] == pytest.approx(
        result[f"oip3_{better}_dbm"] - result[f"oip3_{worse}_dbm"], abs=1e-3)


def test_twotone_reports_maximum_input_apart(tmp_path):
    wavefile.write(tmp_path / "small.txt", scaled_two_tone(1.5e-6, 1.0, 0.0))
    wavefile.write(tmp_path / "large.txt", scaled_two_tone(1.5e-6, 2.0, 0.0))
    wavefile.write(tmp_path / "max.txt", scaled_two_tone(1.5e-6, 2.5, -20.0))
    result = figures(run("post_twotone", "small.txt", "large.txt", "--max-input", "max.txt",
                         "--f1", "20e6", "--f2", "21e6", folder=tmp_path))
    assert result["oip3_max_dbm"] < result["oip3_large_dbm"] - 0.5
    assert result["oip3_dbm"] == pytest.approx(min(result["oip3_small_dbm"], result["oip3_large_dbm"]))
    assert result["fund_max_dbm"] == pytest.approx(result["fund_large_dbm"] + 20 * math.log10(1.25), abs=0.2)


def test_twotone_missing_maximum_input_fails(tmp_path):
    wavefile.write(tmp_path / "small.txt", scaled_two_tone(1.5e-6, 1.0, 0.0))
    failed(run("post_twotone", "small.txt", "--max-input", "max.txt", "--f1", "20e6", "--f2", "21e6",
               folder=tmp_path), "file is missing")


def test_twotone_levels_in_wrong_order_fail(tmp_path):
    wavefile.write(tmp_path / "small.txt", scaled_two_tone(1.5e-6, 1.0, 0.0))
    wavefile.write(tmp_path / "large.txt", scaled_two_tone(1.5e-6, 2.0, 0.0))
    failed(run("post_twotone", "large.txt", "small.txt", "--f1", "20e6", "--f2", "21e6", folder=tmp_path),
           "below the first")


def test_twotone_three_records_fail(tmp_path):
    wavefile.write(tmp_path / "small.txt", scaled_two_tone(1.5e-6, 1.0, 0.0))
    failed(run("post_twotone", "small.txt", "small.txt", "small.txt", "--f1", "20e6", "--f2", "21e6",
               folder=tmp_path), "at most two levels")


def test_twotone_truncated_record_fails(tmp_path):
    wavefile.write(tmp_path / "tia.txt", two_tone_columns(0.8e-6))
    failed(run("post_twotone", "tia.txt", "--f1", "20e6", "--f2", "21e6", folder=tmp_path),
           "shorter than the common period")


@pytest.mark.parametrize("order", [("loop_wide.txt", "loop_narrow.txt"), ("loop_narrow.txt", "loop_wide.txt")])
def test_loop_takes_smallest_margin(tmp_path, order):
    for name in order:
        shutil.copy(CASES / name, tmp_path / name)
    result = figures(run("post_loop", *order, folder=tmp_path))
    assert result["phase_margin_deg"] == result["phase_margin_loop_narrow_deg"]
    assert result["phase_margin_loop_narrow_deg"] == pytest.approx(38.76, abs=0.5)
    assert result["phase_margin_loop_wide_deg"] == pytest.approx(65.59, abs=0.5)
    assert result["unity_gain_loop_wide_ghz"] == pytest.approx(0.910, rel=0.01)


def test_loop_same_file_twice_fails(tmp_path):
    shutil.copy(CASES / "loop_wide.txt", tmp_path / "loop_wide.txt")
    failed(run("post_loop", "loop_wide.txt", "loop_wide.txt", folder=tmp_path), "two files share the name loop_wide")


def test_loop_without_crossing_fails(tmp_path):
    frequency = np.logspace(3, 6, 31)
    wavefile.write(tmp_path / "slow.txt", {"frequency": frequency, "lg": 1000 / (1 + 1j * frequency / 1e6)})
    shutil.copy(CASES / "loop_wide.txt", tmp_path / "loop_wide.txt")
    failed(run("post_loop", "loop_wide.txt", "slow.txt", folder=tmp_path), "never falls through 1")


def low_loop(gain):
    frequency = np.logspace(1, 10, 91)
    return {"frequency": frequency, "lg": gain / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))}


@pytest.mark.parametrize("order", [("loop_narrow.txt", "dropout.txt"), ("dropout.txt", "loop_narrow.txt")])
def test_loop_in_dropout_prints_largest_gain(tmp_path, order):
    shutil.copy(CASES / "loop_narrow.txt", tmp_path / "loop_narrow.txt")
    wavefile.write(tmp_path / "dropout.txt", low_loop(0.03))
    result = figures(run("post_loop", *order, folder=tmp_path))
    assert result["phase_margin_deg"] == pytest.approx(38.76, abs=0.5)
    assert result["largest_gain_dropout"] == pytest.approx(0.03, rel=1e-3)
    assert "phase_margin_dropout_deg" not in result


def test_loops_all_in_dropout_fail(tmp_path):
    wavefile.write(tmp_path / "dropout.txt", low_loop(0.03))
    wavefile.write(tmp_path / "weak.txt", low_loop(0.5))
    failed(run("post_loop", "dropout.txt", "weak.txt", folder=tmp_path), "none of the loops")


def test_loop_real_vector_fails(tmp_path):
    frequency = np.logspace(3, 9, 31)
    wavefile.write(tmp_path / "real.txt", {"frequency": frequency, "lg": 1000 / (1 + frequency / 1e6)})
    failed(run("post_loop", "real.txt", folder=tmp_path), "complex vector is expected")


def test_settle_case(tmp_path):
    shutil.copy(CASES / "settle.txt", tmp_path / "startup.txt")
    result = figures(run("post_settle", "startup.txt", folder=tmp_path))
    assert result["settle_us"] == pytest.approx(1.0 + 2.0 * math.log(20) - 0.9, abs=0.01)


def delayed_settle(source, target, delay):
    wave = wavefile.read(source)
    time = wave.axis("time")
    columns = {"time": time, "vdd": wave.real("vdd")}
    for name in wave.names():
        if name.startswith("ib_"):
            columns[name] = np.interp(time - delay, time, wave.real(name), left=0.0)
    wavefile.write(target, columns)


@pytest.mark.parametrize("order", [("fast.txt", "slow.txt"), ("slow.txt", "fast.txt")])
def test_settle_takes_slower_ramp(tmp_path, order):
    shutil.copy(CASES / "settle.txt", tmp_path / "fast.txt")
    delayed_settle(CASES / "settle.txt", tmp_path / "slow.txt", 2e-6)
    result = figures(run("post_settle", *order, folder=tmp_path))
    fast = 1.0 + 2.0 * math.log(20) - 0.9
    assert result["settle_fast_us"] == pytest.approx(fast, abs=0.02)
    assert result["settle_slow_us"] == pytest.approx(fast + 2.0, abs=0.02)
    assert result["settle_us"] == result["settle_slow_us"]


def test_settle_missing_file_fails(tmp_path):
    failed(run("post_settle", "startup.txt", folder=tmp_path), "file is missing")


@pytest.mark.parametrize("reverse", [False, True])
def test_lo_drive_spread(tmp_path, reverse):
    gains = {"lo_m3dbm": 1.0, "lo_0dbm": 2.5, "lo_p6dbm": 1.8}
    for name, gain in gains.items():
        wavefile.write(tmp_path / f"{name}.txt", mixer_columns(gain, 60e6, 40e6, 0.2e-9))

    names = [f"{name}.txt" for name in gains]
    if reverse:
        names.reverse()
    result = figures(run("post_lo_drive", "--gain", *names, "--rf", "60e6", "--lo", "40e6", folder=tmp_path))
    for name, gain in gains.items():
        assert result[f"gain_{name}_db"] == pytest.approx(gain, abs=0.1)
    assert result["gain_spread_db"] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("small, large, expected", [(3.0, 2.6, 0.4), (2.6, 3.0, -0.4)])
def test_mixer_compression(tmp_path, small, large, expected):
    wavefile.write(tmp_path / "mixer.txt", mixer_columns(small, 60e6, 40e6, 0.2e-9))
    wavefile.write(tmp_path / "large.txt", mixer_columns(large, 60e6, 40e6, 0.2e-9))
    result = figures(run("post_mixer", "--rf", "60e6", "--lo", "40e6", "--large", "large.txt", folder=tmp_path))
    assert result["conv_gain_db"] == pytest.approx(small, abs=0.05)
    assert result["gain_large_db"] == pytest.approx(large, abs=0.05)
    assert result["gain_compression_db"] == pytest.approx(expected, abs=0.05)


def test_mixer_missing_large_record_fails(tmp_path):
    wavefile.write(tmp_path / "mixer.txt", mixer_columns(3.0, 60e6, 40e6, 0.2e-9))
    failed(run("post_mixer", "--rf", "60e6", "--lo", "40e6", "--large", "large.txt", folder=tmp_path),
           "large.txt")


def test_lo_drive_two_files(tmp_path):
    for name, gain in (("low", 0.5), ("high", 0.2)):
        wavefile.write(tmp_path / f"{name}.txt", mixer_columns(gain, 60e6, 40e6, 0.2e-9))
    result = figures(run("post_lo_drive", "--gain", "low.txt", "high.txt", "--rf", "60e6", "--lo", "40e6",
                         folder=tmp_path))
    assert set(result) == {"gain_low_db", "gain_high_db", "gain_spread_db"}
    assert result["gain_spread_db"] == pytest.approx(0.3, abs=0.05)


def test_lo_drive_gain_file_without_ifd_fails(tmp_path):
    for name in ("low", "high"):
        columns = mixer_columns(0.0, 60e6, 40e6, 0.2e-9)
        if name == "high":
            del columns["ifd"]
        wavefile.write(tmp_path / f"{name}.txt", columns)
    failed(run("post_lo_drive", "--gain", "low.txt", "high.txt", "--rf", "60e6", "--lo", "40e6",
               folder=tmp_path), "vector ifd is missing")
