"""CPU time of a bench's analyses"""
import argparse
import re

from measure import MeasureError, main_guard, print_figures, progress, run_path

SCRIPT = "cost"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def cpu_seconds(log):
    """Sum of the analysis times that ngspice printed before each reset and at the end."""
    found = ANALYSIS.findall(log)
    if not found:
        raise MeasureError("the log holds no analysis time: the deck must end with benches/cost.spi")
    try:
        times = [float(text) for text in found]
    except ValueError:
        raise MeasureError(f"unreadable analysis time among {found}") from None
    if any(not time >= 0.0 for time in times):
        raise MeasureError(f"negative or missing analysis time among {found}")
    return sum(times)


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("--log", default="run.log", help="ngspice's log in the run folder")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    path = run_path(args.log)
    progress(SCRIPT, f"reading {path}")
    with open(path) as file:
        seconds = cpu_seconds(file.read())
    print_figures([("cpu_s", seconds)])


if __name__ == "__main__":
    main_guard(SCRIPT, main)
