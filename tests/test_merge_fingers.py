"""Finger merge tests"""
import os

import pytest

from layout import merge_fingers
from layout.merge_fingers import MergeError, merge

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[5].startswith("sg13_"):
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], params)
    return found


def test_known_fingers_merge_to_known_widths():
    merged, fingers, count = merge(read("fingers.spice"))
    print(merged)
    assert (fingers, count) == (6, 3)
    found = devices(merged)

    # Three 10 um fingers, one of them with drain and source swapped
    nets, params = found["X0"]
    assert nets == ["A", "G1", "B", "VSS"]
    assert merge_fingers.value(params["w"], "w") == pytest.approx(30e-6)
    assert params["ng"] == "3"
    assert merge_fingers.value(params["ad"], "ad") == pytest.approx(5.7e-12)
    assert merge_fingers.value(params["as"], "as") == pytest.approx(7.2e-12)
    assert merge_fingers.value(params["ps"], "ps") == pytest.approx(41.44e-6)

    # 4 um in one finger and 8 um in two merge to 12 um in three
    nets, params = found["X3"]
    assert merge_fingers.value(params["w"], "w") == pytest.approx(12e-6)
    assert params["ng"] == "3"


def test_devices_on_other_nets_stay_apart():
    merged, _, _ = merge(read("fingers.spice"))
    found = devices(merged)
    assert set(found) == {"X0", "X3", "X5"}
    assert found["X5"][0] == ["A", "G1", "B", "VDD"]
    assert merge_fingers.value(found["X5"][1]["w"], "w") == pytest.approx(6e-6)


def test_every_other_line_is_kept():
    merged, _, _ = merge(read("fingers.spice"))
    for line in ("Cw0 A B 4.5e-15", "Cw1 A VSS 2.25e-14", "X6 G1 A VSS rppd l=12.96u w=0.5u b=0",
                 ".subckt pair A B G1 G2 VSS", ".ends"):
        assert line in merged.splitlines()


def test_finger_width_keeps_fingers_apart():
    text = read("fingers.spice").replace("X2 A G1 B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p "
                                         "ps=10.38u w=10u", "X2 A G1 B VSS sg13_hv_nmos ad=1.9p "
                                         "pd=10.38u as=1.9p ps=10.38u w=5u")
    _, fingers, count = merge(text)
    assert (fingers, count) == (6, 4)


@pytest.mark.parametrize("name, says", [("fingers_garbled.spice", "four nets"),
                                        ("fingers_bad_value.spice", "not a number"),
                                        ("empty.txt", "no MOS")])
def test_garbled_netlist_fails(name, says):
    with pytest.raises(MergeError, match=says):
        merge(read(name))


def test_unclosed_subcircuit_fails():
    with pytest.raises(MergeError, match="inside"):
        merge(read("fingers.spice").replace(".ends", ""))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers" in capsys.readouterr().err
