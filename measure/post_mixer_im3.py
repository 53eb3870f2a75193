"""Whole-mixer two-tone intercept"""
import argparse
import json
import os

from measure import MeasureError, main_guard, print_figures, progress, run_path
from measure import conversion, intercept, spectrum, wavefile

SCRIPT = "post_mixer_im3"

# An IM3 product counts only this far above the one-tone record in its bin
FLOOR_CLEARANCE_DB = 10.0
EMPTY_BIN_DBM = -999.0
SIDES = ("low", "high")


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("--two", default="twotone.txt", help="record with both RF tones")
    parser.add_argument("--one", default="onetone.txt", help="record with the first RF tone alone")
    parser.add_argument("--f1", type=float, required=True, help="first RF tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="second RF tone, Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO tone, Hz")
    parser.add_argument("--prf", type=float, required=True, help="available power of each RF tone, dBm")
    parser.add_argument("--rs", type=float, default=50.0, help="RF source resistance, ohm")
    parser.add_argument("--rl", type=float, default=400.0, help="differential IF load, ohm")
    parser.add_argument("--t0", type=float, required=True, help="window start, s")
    parser.add_argument("--t1", type=float, required=True, help="window end, s")
    parser.add_argument("--record", help="folder for a JSON record of this level, named by corner and level")
    return parser.parse_args(argv)


def judge_products(result, floor, gain, load_ohms):
    """Each IM3 product's power, the floor's power in its bin, the clearance between them and the IIP3."""
    figures = {}
    for side, amplitude in zip(SIDES, floor):
        level = intercept.power_dbm(amplitude, load_ohms) if abs(amplitude) > 0.0 else EMPTY_BIN_DBM
        figures[f"im3_{side}_dbm"] = result[f"im3_{side}_dbm"]
        figures[f"floor_{side}_dbm"] = level
        figures[f"clearance_{side}_db"] = result[f"im3_{side}_dbm"] - level
        figures[f"iip3_{side}_dbm"] = result[f"oip3_{side}_dbm"] - gain
    return figures


def analyse(two, one, f1, f2, lo, prf, t0, t1, source_ohms, load_ohms):
    """Intercepts from the two-tone record, each product judged against the one-tone floor."""
    if1, if2 = abs(f1 - lo), abs(f2 - lo)
    highest = max(f1, f2, lo)

    # Gain of the first tone alone, then the products with both
    gain = conversion.gain_db(one.axis("time"), one.real("ifd"), one.real("vs"), f1, lo, t0, t1,
                              source_ohms, load_ohms)
    low, high = sorted((if1, if2))
    bins = [2.0 * low - high, 2.0 * high - low]
    tones = spectrum.phasors(two.axis("time"), two.real("ifd"), [low, high, *bins], t0, t1, highest)
    result = intercept.intercepts(*tones, load_ohms)
    floor = spectrum.phasors(one.axis("time"), one.real("ifd"), bins, t0, t1, highest)

    figures = {"gain_db": gain, "prf_dbm": prf, **judge_products(result, floor, gain, load_ohms)}
    accepted = [figures[f"iip3_{side}_dbm"] for side in SIDES
                if figures[f"clearance_{side}_db"] >= FLOOR_CLEARANCE_DB]
    figures["accepted_products"] = float(len(accepted))
    if accepted:
        figures["iip3_dbm"] = min(accepted)
    return figures


def main(argv=None):
    args = arguments(argv)
    waves = []
    for name in (args.two, args.one):
        path = run_path(name)
        progress(SCRIPT, f"reading {path}")
        waves.append(wavefile.read(path))
    figures = analyse(*waves, args.f1, args.f2, args.lo, args.prf, args.t0, args.t1, args.rs, args.rl)
    if "iip3_dbm" not in figures:
        progress(SCRIPT, f"both IM3 products lie within {FLOOR_CLEARANCE_DB:g} dB of the one-tone floor,"
                 " so this level gives no intercept")

    # Keep a record for the summary of both levels
    if args.record:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set, so the record cannot be named")
        os.makedirs(args.record, exist_ok=True)
        path = os.path.join(args.record, f"{corner}_{-args.prf:g}.json")
        with open(path, "w") as handle:
            json.dump({"corner": corner, **figures}, handle, indent=1)
        progress(SCRIPT, f"record written to {path}")
    print_figures(list(figures.items()))


if __name__ == "__main__":
    main_guard(SCRIPT, main)
