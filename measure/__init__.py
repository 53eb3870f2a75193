"""ilomix measurements"""
import math
import os
import re
import sys

# Hold numpy to one thread, because sign-off runs many post scripts side by side and
# none of them needs BLAS
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")


class MeasureError(Exception):
    pass


def run_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def stem(path):
    name = os.path.splitext(os.path.basename(path))[0]
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise MeasureError(f"{path}: file name {name} cannot form a figure name")
    return name


def read_runs(script, names):
    """Read run files into a dict keyed by file name, refusing two files of one name."""
    from measure import wavefile

    waves = {}
    for name in names:
        key = stem(name)
        if key in waves:
            raise MeasureError(f"two files share the name {key}")
        path = run_path(name)
        progress(script, f"reading {path}")
        waves[key] = wavefile.read(path)
    return waves


def progress(script, text):
    print(f"{script}: {text}", file=sys.stderr)


def print_figures(figures):
    # Check every figure before printing any, so that a failure leaves stdout empty
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number ({value})")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main_guard(script, body):
    try:
        body()
    except (MeasureError, OSError) as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
