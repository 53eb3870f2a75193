"""Two-tone summary over levels and corners"""
import argparse
import glob
import json
import os

from measure import MeasureError, main_guard, progress

SCRIPT = "im3_summary"
KEYS = ("corner", "prf_dbm", "gain_db", "im3_low_dbm", "im3_high_dbm", "clearance_low_db",
        "clearance_high_db", "accepted_products")


def read_records(folder):
    paths = sorted(glob.glob(os.path.join(folder, "*.json")))
    if not paths:
        raise MeasureError(f"{folder} holds no two-tone records")
    records = []
    for path in paths:
        progress(SCRIPT, f"reading {path}")
        try:
            with open(path) as handle:
                record = json.load(handle)
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: {error}") from error
        missing = [key for key in KEYS if key not in record]
        if missing:
            raise MeasureError(f"{path}: {', '.join(missing)} missing")
        records.append(record)
    return records


def slopes(records):
    """IM3 slope in dB per dB of each product between the two lowest levels of each corner."""
    result = {}
    for corner in sorted({record["corner"] for record in records}):
        levels = sorted((record for record in records if record["corner"] == corner),
                        key=lambda record: record["prf_dbm"])
        if len(levels) < 2:
            continue
        lower, upper = levels[0], levels[1]
        step = upper["prf_dbm"] - lower["prf_dbm"]
        result[corner] = {side: (upper[f"im3_{side}_dbm"] - lower[f"im3_{side}_dbm"]) / step
                          for side in ("low", "high")}
    return result


def table(records):
    lines = ["| Corner | Tone level | Gain | IM3 15 MHz (clearance) | IM3 30 MHz (clearance) | IIP3 |",
             "|---|---|---|---|---|---|"]
    for record in sorted(records, key=lambda record: (record["corner"], record["prf_dbm"])):
        iip3 = f"{record['iip3_dbm']:+.1f} dBm" if "iip3_dbm" in record else "at the floor"
        lines.append(
            f"| {record['corner']} | {record['prf_dbm']:g} dBm | {record['gain_db']:.2f} dB"
            f" | {record['im3_low_dbm']:.1f} dBm ({record['clearance_low_db']:.0f} dB)"
            f" | {record['im3_high_dbm']:.1f} dBm ({record['clearance_high_db']:.0f} dB) | {iip3} |")
    for corner, slope in slopes(records).items():
        lines.append(f"\nIM3 slope at {corner}: {slope['low']:.2f} dB/dB at 15 MHz,"
                     f" {slope['high']:.2f} dB/dB at 30 MHz (3 for a cubic product).")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{SCRIPT}")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    print(table(read_records(args.folder)))


if __name__ == "__main__":
    main_guard(SCRIPT, main)
