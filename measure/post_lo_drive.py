"""LO drive range"""
import argparse

from measure import MeasureError, main_guard, print_figures, progress, read_runs
from measure import conversion

SCRIPT = "post_lo_drive"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("--gain", nargs="+", required=True, help="one mixer transient per LO power")
    parser.add_argument("--rf", type=float, required=True, help="RF tone, Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO tone, Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="RF source resistance, ohm")
    parser.add_argument("--rl", type=float, default=400.0, help="differential IF load, ohm")
    parser.add_argument("--t0", type=float, default=50e-9, help="window start for gain, s")
    parser.add_argument("--t1", type=float, default=150e-9, help="window end for gain, s")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    if len(args.gain) < 2:
        raise MeasureError("a gain spread needs at least two gain files")
    progress(SCRIPT, f"gain window {args.t0 * 1e9:g} ns to {args.t1 * 1e9:g} ns")

    # Measure gain at each LO power
    gains = {key: conversion.gain_db(wave.axis("time"), wave.real("ifd"), wave.real("vs"), args.rf, args.lo,
                                     args.t0, args.t1, args.rs, args.rl)
             for key, wave in read_runs(SCRIPT, args.gain).items()}
    figures = [(f"gain_{key}_db", value) for key, value in gains.items()]
    figures.append(("gain_spread_db", max(gains.values()) - min(gains.values())))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(SCRIPT, main)
