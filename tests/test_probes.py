"""Stress probe generator"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import probes  # noqa: E402

CASE = ROOT / "tests" / "cases" / "probes_top.spice"


def devices():
    subcircuits = probes.read_subcircuits([CASE])
    return list(probes.flatten(subcircuits, "top", "xdut", ["rf", "out", "vdd", "0"]))


def test_flatten_maps_ports_and_inner_nets():
    found = {path: (model, nets) for path, model, nets, _ in devices()}
    assert found["xdut.xcore.xq1"] == ("npn13g2", ["vdd", "rf", "xdut.xcore.mid", "0"])
    assert found["xdut.xcore.xm1"] == ("sg13_hv_nmos", ["out", "xdut.xcore.mid", "0", "0"])
    assert found["xdut.xm2"] == ("sg13_hv_pmos", ["out", "rf", "vdd", "vdd"])
    assert len(found) == 3


def test_lines_take_vce_forward_and_scale_current_by_nx():
    saves, body = probes.probe_lines(devices())
    assert "@q.xdut.xcore.xq1.qnpn13g2[ic]" in saves
    assert {"v(vdd)", "v(rf)", "v(xdut.xcore.mid)", "v(out)"} <= set(saves)
    assert "0" not in saves and "v(0)" not in saves
    text = "\n".join(body)
    assert "foreach stress_expr v(vdd)-v(xdut.xcore.mid)\n" in text
    assert "foreach stress_expr v(xdut.xcore.mid)-v(rf)\n" in text
    assert "foreach stress_expr @q.xdut.xcore.xq1.qnpn13g2[ic]/4*1000\n" in text
    assert "abs(v(rf)-v(vdd)) abs(v(rf)-v(out))" in text
    assert "stress_headroom" not in text


def test_headroom_takes_the_smallest_vce_of_one_block_only():
    _, body = probes.probe_lines(devices(), headroom_block="xcore")
    text = "\n".join(body)
    headroom = text[text.index("stress_headroom") - 200:]
    assert "foreach stress_expr v(vdd)-v(xdut.xcore.mid)" in headroom
    assert "vecmin($stress_expr + 99*(time lt $stress_from) + 99*(time gt $stress_to))" in headroom
    assert "if stress_now < $stress_headroom" in headroom
    assert "if stress_now > $stress_vce" in text


def test_headroom_skips_diode_connected_devices():
    block = [("xdut.xcore.xq1", "npn13g2", ["c", "b", "e", "0"], {}),
             ("xdut.xcore.xd1", "npn13g2", ["a", "a", "k", "0"], {})]
    _, body = probes.probe_lines(block, headroom_block="xcore")
    headroom = [line for line, after in zip(body, body[1:]) if line.startswith("foreach") and "vecmin" in after]
    assert headroom == ["foreach stress_expr v(c)-v(e)"]
    # The diode still counts for breakdown
    assert "foreach stress_expr v(c)-v(e) v(a)-v(k)" in body


def test_headroom_block_with_only_diodes_fails():
    block = [("xdut.xcore.xd1", "npn13g2", ["a", "a", "k", "0"], {})]
    with pytest.raises(probes.NetlistError, match="no npn13G2 below the headroom block xcore"):
        probes.probe_lines(block, headroom_block="xcore")


def test_headroom_block_without_npn_fails():
    with pytest.raises(probes.NetlistError, match="no npn13G2 below the headroom block xm2"):
        probes.probe_lines(devices(), headroom_block="xm2")


def test_long_lists_split_into_short_lines():
    many = [(f"xdut.xq{index}", "npn13g2", [f"c{index}", "b", "0", "0"], {}) for index in range(30)]
    _, body = probes.probe_lines(many)
    loops = [line for line in body if line.startswith("foreach")]
    assert max(len(line.split()) - 2 for line in loops) == probes.CHUNK
    assert sum(line.count("-0") for line in loops if "[ic]" not in line and "abs" not in line) >= 30


def test_committed_probes_match_the_cells(tmp_path):
    print("probes: regenerating the stress probes from cells/")
    subprocess.run(["make", "-s", "probes", f"PYTHON={sys.executable}", f"PROBES_DIR={tmp_path}"],
                   cwd=ROOT, check=True)
    for name in ("stress.spi", "stress.save.spi", "tia_stress.spi", "tia_stress.save.spi", "lo_stress.spi",
                 "lo_stress.save.spi", "startup_stress.spi", "startup_stress.save.spi"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), \
            f"benches/{name} is out of date: run make probes"


def test_wrong_net_count_fails():
    subcircuits = probes.read_subcircuits([CASE])
    with pytest.raises(probes.NetlistError, match="3 nets for the 4 ports"):
        list(probes.flatten(subcircuits, "top", "xdut", ["rf", "out", "vdd"]))


def test_missing_subcircuit_fails_from_the_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "probes.py"), "--top", "missing_top", "--nets", "a",
         "--out", str(tmp_path / "stress.spi"), str(CASE)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing_top is not defined" in result.stderr
    assert not (tmp_path / "stress.spi").exists()


def test_extremes_start_once_and_run_on():
    _, body = probes.probe_lines(devices(), headroom_block="xcore")
    text = "\n".join(body)
    assert text.startswith("if $?stress_vce = 0\n  set stress_vce = -1\nend\n")
    assert "if $?stress_headroom = 0\n  set stress_headroom = 99\nend" in text
    # Every start comes before the first update
    assert text.rindex("if $?stress_") < text.index("foreach")
