"""TIA two-tone intercept"""
import argparse
import math
from fractions import Fraction

from measure import MeasureError, main_guard, print_figures, progress, run_path
from measure import intercept, wavefile

SCRIPT = "post_twotone"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("files", nargs="+", help="one record, or two records 6 dB apart, the lower level first")
    parser.add_argument("--f1", type=float, required=True, help="first tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="second tone, Hz")
    parser.add_argument("--load", type=float, default=400.0, help="differential load, ohm")
    parser.add_argument("--t0", type=float, help="window start, s")
    parser.add_argument("--t1", type=float, help="window end, s")
    parser.add_argument("--gain", type=float, help="gain ahead of the output, dB, for IIP3")
    parser.add_argument("--max-input", help="a further record at the maximum input, reported on its own")
    return parser.parse_args(argv)


def common_period(f1, f2):
    first = Fraction(f1).limit_denominator(1000)
    second = Fraction(f2).limit_denominator(1000)
    denominator = first.denominator * second.denominator
    step = math.gcd(first.numerator * second.denominator, second.numerator * first.denominator)
    return float(denominator / Fraction(step))


def window(time, f1, f2, t0, t1):
    end = time[-1] if t1 is None else t1
    if t0 is not None:
        return t0, end

    # Default to the last common period of the two tones
    period = common_period(f1, f2)
    start = end - period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(
            f"record spans {time[-1] - time[0]:.6g} s, shorter than the common period {period:.6g} s")
    return max(start, time[0]), end


def measure_record(args, name):
    path = run_path(name)
    progress(SCRIPT, f"reading {path}")
    wave = wavefile.read(path)
    time = wave.axis("time")
    output = wave.real("ifd")
    t0, t1 = window(time, args.f1, args.f2, args.t0, args.t1)
    progress(SCRIPT, f"window {t0 * 1e9:g} ns to {t1 * 1e9:g} ns")
    return intercept.two_tone(time, output, args.f1, args.f2, t0, t1, args.load, args.gain)


def level_figures(result, suffix):
    figures = [
        (f"oip3{suffix}_dbm", result["oip3_dbm"]),
        (f"oip3_low{suffix}_dbm", result["oip3_low_dbm"]),
        (f"oip3_high{suffix}_dbm", result["oip3_high_dbm"]),
        (f"fund{suffix}_dbm", (result["fund_low_dbm"] + result["fund_high_dbm"]) / 2.0),
        (f"im3{suffix}_dbm", max(result["im3_low_dbm"], result["im3_high_dbm"])),
    ]
    if "iip3_dbm" in result:
        figures.append((f"iip3{suffix}_dbm", result["iip3_dbm"]))
    return figures


def main(argv=None):
    args = arguments(argv)
    if len(args.files) > 2:
        raise MeasureError(f"{len(args.files)} records given, at most two levels are compared")
    results = [measure_record(args, name) for name in args.files]
    extra = level_figures(measure_record(args, args.max_input), "_max") if args.max_input else []
    if len(results) == 1:
        print_figures(level_figures(results[0], "") + extra)
        return

    # Compare the two levels
    small, large = results
    rise = (large["fund_low_dbm"] + large["fund_high_dbm"] - small["fund_low_dbm"] - small["fund_high_dbm"]) / 2.0
    if rise <= 0.0:
        raise MeasureError(f"the second record is {-rise:.3g} dB below the first, not above it")
    progress(SCRIPT, f"the tones rise {rise:.2f} dB from the first record to the second")
    figures = [
        ("oip3_dbm", min(small["oip3_dbm"], large["oip3_dbm"])),
        ("oip3_spread_db", abs(large["oip3_dbm"] - small["oip3_dbm"])),
        ("level_step_db", rise),
    ]
    figures += level_figures(small, "_small")
    figures += level_figures(large, "_large")
    print_figures(figures + extra)


if __name__ == "__main__":
    main_guard(SCRIPT, main)
