"""LO path figure tests"""
import numpy as np
import pytest

from measure import MeasureError, post_lo_path, wavefile

FREQUENCY = 2.0e9
PERIOD = 1.0 / FREQUENCY
STOP = 12 * PERIOD


def trapezoid(low, high, rise, fall, high_time, delay=0.0):
    """Corner times and voltages of a periodic trapezoid, flat top lasting high_time."""
    times, volts = [], []
    for n in range(-1, int(STOP / PERIOD) + 2):
        start = n * PERIOD + delay
        times += [start, start + rise, start + rise + high_time, start + rise + high_time + fall]
        volts += [low, high, high, low]
    return np.array(times), np.array(volts)


def record(gate_rise=80e-12, gate_fall=80e-12, duty=0.5, current=0.04, headroom=0.4, turn_on=2.0,
           port=complex(75.0, 0.0), vce=(0.6, 1.2), vbc=(-0.9, 0.1)):
    # Gates swing 1.5 V to 3.5 V, so equal edges cross at 2.5 V, 0.5 V above a 2.0 V turn-on
    edge = 50e-12
    lop = trapezoid(0.0, 3.0, edge, edge, duty * PERIOD - edge)
    lon = trapezoid(0.0, 3.0, edge, edge, duty * PERIOD - edge, delay=PERIOD / 2)
    gp = trapezoid(1.5, 3.5, gate_rise, gate_fall, PERIOD / 2 - gate_rise)
    gn = trapezoid(1.5, 3.5, gate_rise, gate_fall, PERIOD / 2 - gate_rise, delay=PERIOD / 2)
    time = np.linspace(0.0, STOP, 24001)
    for corners in (lop, lon, gp, gn):
        time = np.union1d(time, corners[0])
    time = time[(time >= 0.0) & (time <= STOP)]
    return {
        "time": time,
        "lop": np.interp(time, *lop),
        "lon": np.interp(time, *lon),
        "gp": np.interp(time, *gp),
        "gn": np.interp(time, *gn),
        "von": np.full_like(time, turn_on),
        "headroom": np.full_like(time, headroom),
        "ichain": np.full_like(time, current),
        # LO port: a 0.5 V tone and the current that the impedance port draws, with a harmonic
        "lo": 0.5 * np.sin(2 * np.pi * FREQUENCY * time) + 0.2 * np.sin(4 * np.pi * FREQUENCY * time),
        "ilo": (0.5 * np.sin(2 * np.pi * FREQUENCY * time - np.angle(port)) / abs(port)
                + 0.2 * np.sin(4 * np.pi * FREQUENCY * time) / 10.0),
        # Amplifier headroom, swinging between its two bounds within each period
        "vce_gain": np.mean(vce) + 0.5 * (vce[1] - vce[0]) * np.cos(2 * np.pi * FREQUENCY * time),
        "vbc_gain": np.mean(vbc) - 0.5 * (vbc[1] - vbc[0]) * np.cos(2 * np.pi * FREQUENCY * time),
    }


def wave(columns):
    return wavefile.Wave("memory", "time", {name: np.asarray(value) for name, value in columns.items()})


def test_known_figures():
    print("checking a record with known edges, swing, margin, duty and current")
    result = post_lo_path.run_figures(wave(record(gate_rise=80e-12, gate_fall=120e-12)), FREQUENCY, 8)
    assert result["gate_edge_ps"] == pytest.approx(0.8 * 120, abs=0.5)
    assert result["gate_swing_v"] == pytest.approx(2.0, abs=1e-3)

    # A fast rise against a slow fall meets it 48 ps in, at 2.7 V
    assert result["overlap_margin_v"] == pytest.approx(0.7, abs=0.02)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert result["vg0_headroom_v"] == pytest.approx(0.4)
    assert result["chain_current_ma"] == pytest.approx(40.0)
    assert result["s11_db"] == pytest.approx(20 * np.log10(25 / 125), abs=0.01)
    assert result["loamp_vce_min_v"] == pytest.approx(0.6, abs=1e-3)
    assert result["loamp_vbc_max_v"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("port, expected", [(complex(50, 50), 20 * np.log10(50 / np.sqrt(100 ** 2 + 50 ** 2))),
                                            (complex(50, -50), 20 * np.log10(50 / np.sqrt(100 ** 2 + 50 ** 2))),
                                            (complex(20, 0), 20 * np.log10(30 / 70))])
def test_port_match_of_known_impedances(port, expected):
    print(f"checking the LO-port match of {port} ohm")
    result = post_lo_path.run_figures(wave(record(port=port)), FREQUENCY, 8)
    assert result["s11_db"] == pytest.approx(expected, abs=0.01)


def test_port_voltage_and_current_swapped_change_the_match():
    print("checking that the port voltage and current are not interchangeable")
    columns = record(port=complex(75, 0))
    columns["lo"], columns["ilo"] = columns["ilo"], columns["lo"]
    result = post_lo_path.run_figures(wave(columns), FREQUENCY, 8)
    assert result["s11_db"] > -1.0


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_is_signed(duty):
    print(f"checking a duty of {100 * duty:g} %")
    result = post_lo_path.run_figures(wave(record(duty=duty)), FREQUENCY, 8)
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=0.3)


def test_margin_follows_turn_on():
    print("checking that a higher turn-on lowers the margin")
    result = post_lo_path.run_figures(wave(record(turn_on=2.8)), FREQUENCY, 8)
    assert result["overlap_margin_v"] == pytest.approx(-0.3, abs=0.02)
    result = post_lo_path.run_figures(wave(record(turn_on=2.2)), FREQUENCY, 8)
    assert result["overlap_margin_v"] == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_runs_in_either_order(order):
    print(f"checking the worst of two runs given as {order}")
    runs = {
        "slow": {"gate_edge_ps": 130.0, "gate_swing_v": 1.5, "overlap_margin_v": 0.1, "duty_pct": 56.0,
                 "vg0_headroom_v": 0.3, "chain_current_ma": 40.0, "s11_db": -12.0, "loamp_vce_min_v": 0.35,
                 "loamp_vbc_max_v": 0.2},
        "fast": {"gate_edge_ps": 90.0, "gate_swing_v": 1.9, "overlap_margin_v": 0.4, "duty_pct": 47.0,
                 "vg0_headroom_v": 0.5, "chain_current_ma": 30.0, "s11_db": -18.0, "loamp_vce_min_v": 0.5,
                 "loamp_vbc_max_v": -0.1},
    }
    printed = dict(post_lo_path.figures({label: runs[label] for label in order}, "fast"))
    assert printed["gate_edge_ps"] == 130.0
    assert printed["gate_swing_v"] == 1.5
    assert printed["overlap_margin_v"] == 0.1
    assert printed["duty_pct"] == 56.0
    assert printed["vg0_headroom_v"] == 0.3
    assert printed["chain_current_ma"] == 30.0
    assert printed["lo_s11_db"] == -12.0
    assert printed["loamp_vce_min_v"] == 0.35
    assert printed["loamp_vbc_max_v"] == 0.2
    assert printed["overlap_margin_slow_v"] == 0.1 and printed["gate_edge_fast_ps"] == 90.0
    assert printed["s11_fast_db"] == -18.0


def test_missing_current_run_fails():
    print("checking that a missing current run fails")
    run = {"gate_edge_ps": 1.0, "gate_swing_v": 1.0, "overlap_margin_v": 1.0, "duty_pct": 50.0,
           "vg0_headroom_v": 1.0, "chain_current_ma": 1.0, "s11_db": -20.0, "loamp_vce_min_v": 0.5,
           "loamp_vbc_max_v": 0.0}
    with pytest.raises(MeasureError, match="no run labelled"):
        post_lo_path.figures({"2g68": run}, "1g98")


def test_stalled_chain_fails():
    print("checking that gates that never cross fail")
    columns = record()
    columns["gn"] = np.full_like(columns["time"], 1.0)
    with pytest.raises(MeasureError):
        post_lo_path.run_figures(wave(columns), FREQUENCY, 8)


def test_short_record_fails():
    print("checking that a record shorter than the window fails")
    with pytest.raises(MeasureError):
        post_lo_path.run_figures(wave(record()), FREQUENCY, 40)


@pytest.mark.parametrize("text", ["2g68=lo.txt", "2g68=lo.txt:abc", "=lo.txt:2e9", "2g68=lo.txt:-1"])
def test_garbled_run_fails(text):
    print(f"checking that the run {text!r} is refused")
    with pytest.raises(MeasureError):
        post_lo_path.parse_run(text)


@pytest.mark.parametrize("column", ["ichain", "ilo", "vce_gain"])
def test_missing_column_fails(tmp_path, monkeypatch, column):
    print(f"checking that a record without {column} fails")
    columns = record()
    del columns[column]
    wavefile.write(tmp_path / "lo.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post_lo_path.main_guard("post_lo_path", lambda: post_lo_path.main(["2g=lo.txt:2e9", "--current", "2g"]))
