"""Whole-mixer figures"""
import argparse

from measure import MeasureError, main_guard, print_figures, progress, run_path
from measure import conversion, edges, wavefile

SCRIPT = "post_mixer"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("--rf", type=float, required=True, help="RF tone, Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO tone, Hz")
    parser.add_argument("--file", default="mixer.txt")
    parser.add_argument("--large", help="a second record at the largest RF input, for the compression")
    parser.add_argument("--rs", type=float, default=50.0, help="RF source resistance, ohm")
    parser.add_argument("--rl", type=float, default=400.0, help="differential IF load, ohm")
    parser.add_argument("--t0", type=float, default=50e-9, help="window start, s")
    parser.add_argument("--t1", type=float, default=150e-9, help="window end, s")
    return parser.parse_args(argv)


def present(wave, *names):
    found = [name for name in names if name in wave]
    if found and len(found) < len(names):
        missing = ", ".join(name for name in names if name not in wave)
        progress(SCRIPT, f"{', '.join(found)} without {missing}, figure skipped")
    return len(found) == len(names)


def figures(wave, rf, lo, t0, t1, source_ohms, load_ohms):
    time = wave.axis("time")
    highest = max(rf, lo)
    result = [("conv_gain_db", conversion.gain_db(
        time, wave.real("ifd"), wave.real("vs"), rf, lo, t0, t1, source_ohms, load_ohms))]

    # Match the RF port
    if present(wave, "rf", "irf"):
        result.append(("s11_db", conversion.s11_db(
            time, wave.real("rf"), wave.real("irf"), rf, t0, t1, source_ohms, highest)))

    # Average supply power, balun loss at the RF tone
    if present(wave, "pdd"):
        power = conversion.average_mw(time, wave.real("pdd"), t0, t1)
        if power <= 0.0:
            raise MeasureError(f"mean of pdd is {power:.4g} mW, pdd must be the power the supply delivers")
        result.append(("supply_power_mw", power))
    if present(wave, "rf", "irf", "sp", "sn", "ct", "isp", "isn"):
        centre = wave.real("ct")
        secondary = [(wave.real("sp") - centre, wave.real("isp")), (wave.real("sn") - centre, wave.real("isn"))]
        result.append(("balun_loss_db", conversion.balun_loss_db(
            time, (wave.real("rf"), wave.real("irf")), secondary, rf, t0, t1, highest)))

    # Time the switch gate drive
    if present(wave, "lop"):
        result.append(("gate_edge_ps", 1e12 * edges.worst_edge(time, wave.real("lop"), t0, t1)))
    if present(wave, "gp", "gn", "von"):
        result.append(("overlap_margin_v", edges.overlap_margin(
            time, wave.real("gp"), wave.real("gn"), wave.real("von"), t0, t1)))
    return result


def main(argv=None):
    args = arguments(argv)
    path = run_path(args.file)
    progress(SCRIPT, f"reading {path}, window {args.t0 * 1e9:g} ns to {args.t1 * 1e9:g} ns")
    wave = wavefile.read(path)
    result = figures(wave, args.rf, args.lo, args.t0, args.t1, args.rs, args.rl)

    # Compare the gain at the largest input with the small-signal gain
    if args.large:
        path = run_path(args.large)
        progress(SCRIPT, f"reading {path}")
        large = wavefile.read(path)
        gain = conversion.gain_db(large.axis("time"), large.real("ifd"), large.real("vs"), args.rf, args.lo,
                                  args.t0, args.t1, args.rs, args.rl)
        result += [("gain_large_db", gain), ("gain_compression_db", result[0][1] - gain)]
    print_figures(result)


if __name__ == "__main__":
    main_guard(SCRIPT, main)
