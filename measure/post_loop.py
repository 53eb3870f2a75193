"""Loop phase margins"""
import argparse

from measure import MeasureError, main_guard, print_figures, progress, read_runs
from measure import loop

SCRIPT = "post_loop"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("files", nargs="+", help="return ratio sweeps with frequency and complex lg")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    loops = {}
    for key, wave in read_runs(SCRIPT, args.files).items():
        loops[key] = loop.assess(wave.axis("frequency"), wave.complex("lg"))
        if loops[key]["crosses"]:
            progress(SCRIPT, f"{key}: {loops[key]['margin']:.2f} deg at {loops[key]['unity'] / 1e9:.4g} GHz")
        else:
            progress(SCRIPT, f"{key}: never reaches a gain of one, largest {loops[key]['largest_gain']:.4g}")

    # Judge the margin over the loops that cross; a loop below one has no margin to judge
    margins = [result["margin"] for result in loops.values() if result["crosses"]]
    if not margins:
        raise MeasureError(f"none of the loops {', '.join(loops)} reaches a gain of one")
    figures = [("phase_margin_deg", min(margins))]
    for key, result in loops.items():
        if result["crosses"]:
            figures.append((f"phase_margin_{key}_deg", result["margin"]))
            figures.append((f"unity_gain_{key}_ghz", result["unity"] / 1e9))
        else:
            figures.append((f"largest_gain_{key}", result["largest_gain"]))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(SCRIPT, main)
