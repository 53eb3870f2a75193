"""LO path figures"""
import argparse
import re

import numpy as np

from measure import MeasureError, main_guard, print_figures, progress, run_path
from measure import conversion, edges, spectrum, wavefile

SCRIPT = "post_lo_path"
SOURCE_OHMS = 50.0


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FILE:HZ",
                        help="a run's label, its record and its LO frequency, e.g. 2g68=lo_2g68.txt:2.68e9")
    parser.add_argument("--current", default="1g98", help="label of the run whose chain current is printed")
    parser.add_argument("--periods", type=int, default=8, help="whole LO periods at the end of each record")
    return parser.parse_args(argv)


def parse_run(text):
    try:
        label, rest = text.split("=", 1)
        name, hertz = rest.rsplit(":", 1)
        frequency = float(hertz)
    except ValueError:
        raise MeasureError(f"run {text!r} is not LABEL=FILE:HZ") from None
    if not re.fullmatch(r"[A-Za-z0-9]+", label) or not frequency > 0.0:
        raise MeasureError(f"run {text!r} needs a plain label and a positive frequency")
    return label, name, frequency


def window(time, frequency, periods):
    # Take whole LO periods that end with the record
    t1 = float(time[-1])
    t0 = t1 - periods / frequency
    spectrum.check_window(time, t0, t1)
    return t0, t1


def duty_pct(time, values, t0, t1):
    """Percentage of the window spent above the mid level between the plateaus."""
    low, high = edges.plateaus(time, values, t0, t1)
    grid = np.linspace(t0, t1, edges.PLATEAU_POINTS, endpoint=False)
    uniform = np.interp(grid, time, values)
    return 100.0 * float(np.mean(uniform > 0.5 * (low + high)))


def worst_duty(duties):
    """The duty furthest from half."""
    return max(duties, key=lambda value: abs(value - 50.0))


def swing(time, values, t0, t1):
    low, high = edges.plateaus(time, values, t0, t1)
    return high - low


def run_figures(wave, frequency, periods):
    time = wave.axis("time")
    t0, t1 = window(time, frequency, periods)
    lop, lon = wave.real("lop"), wave.real("lon")
    gates = [wave.real("gp"), wave.real("gn")]

    # Time the gates and the chain outputs
    gate_edge = max(edges.worst_edge(time, gate, t0, t1) for gate in gates)
    gate_swing = min(swing(time, gate, t0, t1) for gate in gates)
    margin = edges.overlap_margin(time, gates[0], gates[1], wave.real("von"), t0, t1)

    # Take the duty furthest from half
    duty = worst_duty([duty_pct(time, phase, t0, t1) for phase in (lop, lon)])

    headroom = float(np.min(spectrum.window_points(time, wave.real("headroom"), t0, t1)[1]))
    current = 1e3 * spectrum.mean(time, wave.real("ichain"), t0, t1)

    # Match the LO port at the LO tone
    s11 = conversion.s11_db(time, wave.real("lo"), wave.real("ilo"), frequency, t0, t1, SOURCE_OHMS, frequency)

    # Take the amplifier's headroom over the whole record, the LO's start included
    vce = float(np.min(wave.real("vce_gain")))
    vbc = float(np.max(wave.real("vbc_gain")))
    return {"gate_edge_ps": 1e12 * gate_edge, "gate_swing_v": gate_swing, "overlap_margin_v": margin,
            "duty_pct": duty, "vg0_headroom_v": headroom, "chain_current_ma": current, "s11_db": s11,
            "loamp_vce_min_v": vce, "loamp_vbc_max_v": vbc}


def figures(results, current_label):
    if current_label not in results:
        raise MeasureError(f"no run labelled {current_label} for the chain current")
    printed = [("chain_current_ma", results[current_label]["chain_current_ma"])]

    # Print the worst over the runs, then each run
    printed.append(("gate_edge_ps", max(run["gate_edge_ps"] for run in results.values())))
    printed.append(("gate_swing_v", min(run["gate_swing_v"] for run in results.values())))
    printed.append(("overlap_margin_v", min(run["overlap_margin_v"] for run in results.values())))
    printed.append(("duty_pct", worst_duty(run["duty_pct"] for run in results.values())))
    printed.append(("vg0_headroom_v", min(run["vg0_headroom_v"] for run in results.values())))
    printed.append(("lo_s11_db", max(run["s11_db"] for run in results.values())))
    printed.append(("loamp_vce_min_v", min(run["loamp_vce_min_v"] for run in results.values())))
    printed.append(("loamp_vbc_max_v", max(run["loamp_vbc_max_v"] for run in results.values())))
    for label, run in results.items():
        for name in ("gate_edge_ps", "gate_swing_v", "overlap_margin_v", "duty_pct", "s11_db", "loamp_vce_min_v"):
            stem_name, unit = name.rsplit("_", 1)
            printed.append((f"{stem_name}_{label}_{unit}", run[name]))
    return printed


def main(argv=None):
    args = arguments(argv)
    results = {}
    for text in args.runs:
        label, name, frequency = parse_run(text)
        if label in results:
            raise MeasureError(f"two runs share the label {label}")
        path = run_path(name)
        progress(SCRIPT, f"reading {path} at {frequency / 1e9:g} GHz")
        results[label] = run_figures(wavefile.read(path), frequency, args.periods)
        progress(SCRIPT, f"{label}: " + ", ".join(f"{key} {value:.4g}" for key, value in results[label].items()))
    print_figures(figures(results, args.current))


if __name__ == "__main__":
    main_guard(SCRIPT, main)
