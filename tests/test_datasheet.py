"""Datasheet table and plot point tests"""
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure import datasheet, wavefile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "slow_cold", "fast_hot"]


def config():
    return datasheet.read_config(CASES / "datasheet.toml")


def values():
    return datasheet.read_values(CASES / "datasheet_values.csv")


def row(name):
    return next(spec for spec in config()["spec"] if spec["name"] == name)


def cells(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(text)


def table_rows(lines):
    """Cells of a list-table, one list a row."""
    rows = []
    for line in lines:
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
    return rows


def two_tones(time, amplitude, cubic, f1=20e6, f2=21e6):
    tones = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    return tones - cubic * tones ** 3


def test_significant_digits():
    assert datasheet.significant(4.6725) == "4.67"
    assert datasheet.significant(2.79857) == "2.80"
    assert datasheet.significant(116.489) == "116"
    assert datasheet.significant(0.00121902) == "0.00122"
    assert datasheet.significant(-13.6056) == "-13.6"
    assert datasheet.significant(0.0) == "0"
    with pytest.raises(MeasureError, match="not a finite number"):
        datasheet.significant(math.nan)


def test_values_read_in_order():
    read = values()
    assert read[0] == ("gain", "tt", 4.6725, "dB")
    assert read[5] == ("oip3_mismatch", "tt sample 2", 33.5859, "dBm")
    assert len(read) == 12


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="line 3 holds 'five'"):
        datasheet.read_values(CASES / "datasheet_garbled.csv")
    with pytest.raises(MeasureError, match="file is missing"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name,corner,value\ngain,tt,1\n")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_values(tmp_path / "values.csv")


def test_places_in_words():
    assert datasheet.split_where("tt") == ("tt", "")
    assert datasheet.split_where("slow_cold temp=90") == ("slow_cold", "90 C")
    assert datasheet.split_where("slow_cold vdd=3.05") == ("slow_cold", "3.05 V")
    assert datasheet.split_where("tt sample 7") == ("tt", "sample 7")
    assert datasheet.split_where("slow_cold temp=90 sample 3") == ("slow_cold", "sample 3 at 90 C")
    with pytest.raises(MeasureError, match="not a corner"):
        datasheet.split_where("tt hot")
    with pytest.raises(MeasureError, match="not a corner"):
        datasheet.split_where("slow_cold temp=90 sample x")
    assert datasheet.place_words("fast_hot temp=-40") == "fast_hot at -40 C"
    assert datasheet.place_words("tt sample 7") == "tt sample 7"
    assert datasheet.place_words("slow_cold temp=90 sample 3") == "slow_cold sample 3 at 90 C"
    assert datasheet.place_words("slow_cold") == "slow_cold"


def test_status_against_either_limit():
    assert datasheet.status(row("gain"), [4.67, 5.91, 3.26], CORNERS) == "met"
    assert datasheet.status(row("gain"), [4.67, -0.26, 5.91], CORNERS) == "missed"
    assert datasheet.status(row("gain"), [-0.26, 4.67, 5.91], CORNERS) == "missed"
    assert datasheet.status(row("power"), [301.0], CORNERS) == "missed"
    assert datasheet.status(row("power"), [299.0], CORNERS) == "met"
    assert datasheet.status(row("s11"), [-14.2, -9.0, -13.6], CORNERS) == "missed (stretch)"
    assert datasheet.status(row("iip3"), [], CORNERS) == "not measured"


def test_status_counts_missing_places():
    assert datasheet.status(row("margin_supply"), [58.1], CORNERS) == "met, 1 of 2 measured"
    assert datasheet.status(row("oip3_mismatch"), [33.8, 33.6, 34.2], CORNERS) == "met"
    assert datasheet.status(row("gain"), [4.67, 5.91], CORNERS) == "met, 2 of 3 measured"


def test_worst_toward_the_limit():
    places = [("tt", 1.43), ("fast_hot", 1.53), ("slow_cold", 1.42)]
    maximum = {"name": "vce", "max": 1.6}
    minimum = {"name": "vce_min", "min": 0.3}
    assert datasheet.worst(maximum, places) == ("fast_hot", 1.53)
    assert datasheet.worst(maximum, places[::-1]) == ("fast_hot", 1.53)
    assert datasheet.worst(minimum, places) == ("slow_cold", 1.42)
    assert datasheet.worst(minimum, places[::-1]) == ("slow_cold", 1.42)
    with pytest.raises(MeasureError, match="no value"):
        datasheet.worst(maximum, [])


def test_results_table(tmp_path):
    cells(tmp_path, "mixer", "tt", "* quad, extracted by the project\n.subckt quad A B\n.ends\n* tia\n")
    cells(tmp_path, "twotone", "tt", "* quad\n* tia\n")
    cells(tmp_path, "loop", "slow_cold_vdd_3.05", "* tia\n")
    rows = {cells_of[0].split("``")[1]: cells_of[1:]
            for cells_of in table_rows(datasheet.results_table(config(), values(), str(tmp_path)))[1:]}

    assert rows["gain"] == ["at least 0 dB", "4.67", "5.91", "-0.255", "missed", "mixer, extracted quad"]
    assert rows["power"] == ["at most 300 mW", "273", "", "", "met", "mixer, extracted quad"]
    assert rows["oip3_mismatch"] == ["at least 20 dBm", "33.6 to 34.2 over 3 samples", "", "", "met",
                                     "twotone, schematic"]
    assert rows["edge_hot"][1:4] == ["", "117 at 90 C", ""]
    assert rows["margin_supply"][2] == "58.1 at 3.05 V"
    assert rows["margin_supply"][4] == "met, 1 of 2 measured"
    assert rows["iip3"] == ["at least 15 dBm", "not measured", "not measured", "not measured", "not measured",
                            "model"]
    assert rows["s11"][4] == "missed (stretch)"


def test_results_table_refuses_unknown_rows(tmp_path):
    cells(tmp_path, "mixer", "tt", "* quad\n")
    stray = values() + [("gain_9g9", "tt", 1.0, "dB")]
    with pytest.raises(MeasureError, match="gain_9g9"):
        datasheet.results_table(config(), stray, str(tmp_path))


def test_view_needs_a_run_of_the_bench(tmp_path):
    with pytest.raises(MeasureError, match="no run of bench mixer"):
        datasheet.bench_view(str(tmp_path), "mixer")


def test_records_must_match_the_table():
    datasheet.check_agreement(config(), values(), "mixer.conv_gain_db", "slow_cold", 5.9145)
    with pytest.raises(MeasureError, match="not of one run"):
        datasheet.check_agreement(config(), values(), "mixer.conv_gain_db", "slow_cold", 5.92)
    with pytest.raises(MeasureError, match="no row of figure"):
        datasheet.check_agreement(config(), values(), "mixer.conv_gain_db", "ff_cold", 5.9)


def test_post_arguments_from_the_command_file(tmp_path):
    folder = tmp_path / "spec" / "mixer_2g0" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log.cmd").write_text(
        "cd /project && bash -e -o pipefail -c 'python3 -m measure.post_mixer --rf 2.00e9 --lo 1.98e9"
        " --t0 25e-9 --t1 75e-9'\n")
    assert datasheet.post_arguments(str(tmp_path), "mixer_2g0", "tt", "post_mixer") == [
        "--rf", "2.00e9", "--lo", "1.98e9", "--t0", "25e-9", "--t1", "75e-9"]
    with pytest.raises(MeasureError, match="not measure.post_lo_drive"):
        datasheet.post_arguments(str(tmp_path), "mixer_2g0", "tt", "post_lo_drive")
    with pytest.raises(MeasureError, match="file is missing"):
        datasheet.post_arguments(str(tmp_path), "mixer_2g0", "slow_cold", "post_mixer")


def test_post_arguments_from_a_chained_command(tmp_path):
    """The module's own arguments come out of a chain, whichever place it holds in it."""
    folder = tmp_path / "spec" / "mixer_2g0" / "tt"
    folder.mkdir(parents=True)
    for chain in ("python3 -m measure.post_mixer --rf 2.00e9 --lo 1.98e9 && python3 -m measure.cost",
                  "python3 -m measure.cost && python3 -m measure.post_mixer --rf 2.00e9 --lo 1.98e9"):
        (folder / "post.log.cmd").write_text(f"cd /project && bash -e -o pipefail -c '{chain}'\n")
        assert datasheet.post_arguments(str(tmp_path), "mixer_2g0", "tt", "post_mixer") == [
            "--rf", "2.00e9", "--lo", "1.98e9"]
    (folder / "post.log.cmd").write_text(
        "cd /project && bash -e -o pipefail -c 'python3 -m measure.post_mixer --rf 2e9 && "
        "python3 -m measure.post_mixer --rf 3e9'\n")
    with pytest.raises(MeasureError, match="not measure.post_mixer once"):
        datasheet.post_arguments(str(tmp_path), "mixer_2g0", "tt", "post_mixer")


def test_lo_power_from_record_name():
    assert datasheet.lo_power_dbm("lo_m3dbm.txt") == -3.0
    assert datasheet.lo_power_dbm("lo_0dbm.txt") == 0.0
    assert datasheet.lo_power_dbm("lo_p6dbm.txt") == 6.0
    assert datasheet.lo_power_dbm("lo_m1p5dbm") == -1.5
    for name in ("lo_6dbm.txt", "mixer.txt", "lo_x3dbm.txt"):
        with pytest.raises(MeasureError, match="LO power|without its sign"):
            datasheet.lo_power_dbm(name)


def test_deck_levels_in_order(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param prf = -23\n.param tone = 'pow(10, prf/10)'\ntran 1n 1u\n"
                    "alterparam prf = -17\nreset\nalterparam prf = -15\n")
    assert datasheet.deck_levels(deck) == [-23.0, -17.0, -15.0]
    deck.write_text(".param plo = 0\n")
    with pytest.raises(MeasureError, match="no line sets prf"):
        datasheet.deck_levels(deck)


def test_intercept_point():
    # Tones of -10 dBm and IM3 of -98 dBm meet 44 dB higher
    assert datasheet.intercept_point(-17.0, -10.0, -98.0) == pytest.approx((27.0, 34.0))
    with pytest.raises(MeasureError, match="not below the tone"):
        datasheet.intercept_point(-17.0, -10.0, -9.0)


def test_output_spectrum_of_known_tone():
    time = np.linspace(0.0, 1.3e-6, 13001)
    ifd = 2.0 * np.cos(2 * np.pi * 20e6 * time) + 0.02 * np.cos(2 * np.pi * 19e6 * time)
    frequencies, powers = datasheet.output_spectrum(time, ifd, 0.3e-6, 1.3e-6, 1e6, 25e6)
    assert frequencies[19] == pytest.approx(20e6)

    # 2 V peak into 400 ohm is 5 mW
    assert powers[19] == pytest.approx(10 * math.log10(5.0), abs=1e-3)
    assert powers[18] == pytest.approx(10 * math.log10(5.0) - 40.0, abs=1e-2)


def test_model_points_absent_garbled_and_known(tmp_path):
    assert datasheet.model_im3_points(str(tmp_path), "tt") is None

    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    path = folder / "model_im3.json"
    path.write_text('{"levels": [{"prf_dbm": -15}]}')
    with pytest.raises(MeasureError, match="not a model record"):
        datasheet.model_im3_points(str(tmp_path), "tt")

    # Take the worse product, in either order, and sort by level
    levels = [
        {"prf_dbm": -9, "fund_low_dbm": -4.4, "im3_low_dbm": -76.5, "im3_high_dbm": -77.0, "resolved": True},
        {"prf_dbm": -15, "fund_low_dbm": -10.4, "im3_low_dbm": -96.0, "im3_high_dbm": -95.0, "resolved": True},
    ]
    path.write_text(json.dumps({"levels": levels}))
    low, high = datasheet.model_im3_points(str(tmp_path), "tt")
    assert (low["level_dbm"], low["im3_dbm"]) == (-15.0, -95.0)
    assert (high["level_dbm"], high["im3_dbm"]) == (-9.0, -76.5)


def test_block_report(tmp_path):
    with pytest.raises(MeasureError, match="area of quad is unknown"):
        datasheet.block_report(str(tmp_path), "quad")

    (tmp_path / "quad").mkdir()
    report = {"verdict": "PASS", "figures": {"quad.area_um2": 12239.52},
              "checks": {"drc": {"items": [{"name": "quad", "status": "pass", "text": "no violation"}]},
                         "lvs": {"items": [{"name": "quad", "status": "pass", "text": "12 devices match"}]},
                         "spec": {"items": [{"name": "ron", "status": "pass", "text": "8 ohm (at most 10)"},
                                            {"name": "corners", "status": "pass", "text": "tt"}]}}}
    (tmp_path / "quad" / "report.json").write_text(json.dumps(report))
    read = datasheet.block_report(str(tmp_path), "quad")
    assert read["area_um2"] == 12239.52
    assert read["drc"] == "pass, no violation"
    assert read["rows"] == ["ron 8 ohm (at most 10) (pass)"]

    del report["figures"]["quad.area_um2"]
    (tmp_path / "quad" / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasureError, match="no figure quad.area_um2"):
        datasheet.block_report(str(tmp_path), "quad")


def test_plot_script_fails_on_a_missing_record(tmp_path):
    """A run without its mixer records stops the script before any table or plot is written."""
    run = tmp_path / "signoff" / "ilomix"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    names = [spec["name"] for spec in datasheet.read_config(ROOT / "signoff" / "ilomix.toml")["spec"]]
    stress = ["npn_breakdown", "tia_overload_vce", "dr1_reverse_vbe", "hv_gate_stress",
              "tia_overload_gate_stress", "lo_gap_gate_stress", "startup_npn_vce", "startup_gate_stress",
              "startup_span", "startup_lo_npn_vce"]
    assert set(stress) <= set(names)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{name},fast_hot,1.5,V,schematic\n" for name in stress))
    for bench in ("lo_drive", "tia_overload", "lo_gap", "startup", "startup_lo"):
        cells(run, bench, "fast_hot", "* quad, extracted by the project\n")
    for cell in ("quad", "lo_chain"):
        (tmp_path / "signoff" / cell).mkdir()
        (tmp_path / "signoff" / cell / "report.json").write_text(json.dumps({
            "figures": {f"{cell}.area_um2": 100.0},
            "checks": {check: {"items": [{"name": cell, "status": "pass", "text": "ok"}]}
                       for check in ("drc", "lvs")}}))
    out = tmp_path / "doc"
    out.mkdir()

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "doc/plots.py", "--run", str(run), "--label", "test run",
                             "--out", str(out)], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "mixer_0g7/tt/post.log.cmd: file is missing" in result.stderr
    assert list(out.iterdir()) == []


def test_samples_at_a_crossing_keep_their_own_range():
    """Samples at a corner and at its crossing give two ranges, whatever their order."""
    entries = [("sample 1", 2.0), ("sample 1 at 90 C", 5.0), ("sample 2", 1.0), ("sample 2 at 90 C", 4.0)]
    for ordered in (entries, entries[::-1]):
        cell = datasheet.corner_cell(ordered)
        assert "1.00 to 2.00 over 2 samples" in cell
        assert "4.00 to 5.00 over 2 samples at 90 C" in cell
