"""Bias start-up settling"""
import argparse

from measure import main_guard, print_figures, progress, read_runs
from measure import settle

SCRIPT = "post_settle"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("files", nargs="+", help="transients with time, vdd and ib_ columns, one for each supply ramp")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    times = {}
    for key, wave in read_runs(SCRIPT, args.files).items():
        time = wave.axis("time")
        currents = {column: wave.real(column) for column in wave.names() if column.startswith("ib_")}
        progress(SCRIPT, f"judging {', '.join(currents) or 'no currents'} against vdd")
        times[key] = settle.settle_time(time, wave.real("vdd"), currents)
        progress(SCRIPT, f"{key}: settled {times[key] * 1e6:.3g} us after the supply reached 90 %")

    # Report the slower ramp
    figures = [("settle_us", max(times.values()) * 1e6)]
    if len(times) > 1:
        figures += [(f"settle_{key}_us", seconds * 1e6) for key, seconds in times.items()]
    print_figures(figures)


if __name__ == "__main__":
    main_guard(SCRIPT, main)
