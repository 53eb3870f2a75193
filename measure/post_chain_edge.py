"""LO chain edge figures"""
import argparse

from measure import main_guard, print_figures, progress, run_path
from measure import edges, wavefile

SCRIPT = "post_chain_edge"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("--file", default="chain.txt")
    parser.add_argument("--t0", type=float, default=12e-9, help="window start, s")
    parser.add_argument("--t1", type=float, default=20e-9, help="window end, s")
    return parser.parse_args(argv)


def figures(wave, t0, t1):
    time = wave.axis("time")
    worst = max(edges.worst_edge(time, wave.real(name), t0, t1) for name in ("lop", "lon"))
    levels = [edges.plateaus(time, wave.real(name), t0, t1) for name in ("lop", "lon")]
    swing = min(high - low for low, high in levels)
    return [("chain_edge_ps", 1e12 * worst), ("chain_swing_v", swing)]


def main(argv=None):
    args = arguments(argv)
    path = run_path(args.file)
    progress(SCRIPT, f"reading {path}, window {args.t0 * 1e9:g} ns to {args.t1 * 1e9:g} ns")
    print_figures(figures(wavefile.read(path), args.t0, args.t1))


if __name__ == "__main__":
    main_guard(SCRIPT, main)
