"""Datasheet tables and points from a sign-off run"""
import csv
import json
import math
import os
import re
import shlex
import tomllib

from measure import MeasureError
from measure import intercept, post_twotone, spectrum, wavefile

MODEL_BENCH = "model"
MODEL_RECORD = "model_im3.json"
LOAD_OHMS = 400.0

# A plot agrees with the table to the digits that values.csv prints
AGREEMENT_DB = 1e-3


def significant(value, digits=3):
    """A number to a few significant digits, keeping trailing zeros and no bare point."""
    if not math.isfinite(value):
        raise MeasureError(f"{value} is not a finite number")
    if value == 0.0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0.0 else text


def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value, unit), in file order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise MeasureError(f"{path}: header is not row,where,value,unit")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) < 4 or not fields[0] or not fields[1]:
            raise MeasureError(f"{path}: line {number} is not a row of the table: {','.join(fields)[:60]}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds {fields[2]!r} where a value is expected")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} holds {fields[2]} for row {fields[0]}")
        values.append((fields[0], fields[1], value, fields[3]))
    return values


def read_config(path):
    """The [[spec]] rows, corners and cells of a configuration, with its included files."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from error

    # Take the included rows first, as sign-off lists them
    merged = {"spec": [], "corner": [], "cell": [], "library": {}}
    include = config.get("include")
    if include:
        root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
        included = read_config(os.path.join(root, include))
        for key in ("spec", "corner", "cell"):
            merged[key] += included[key]
        merged["library"].update(included["library"])
    for key in ("spec", "corner", "cell"):
        merged[key] += config.get(key, [])
    merged["library"].update(config.get("library", {}))
    return merged


def split_where(where):
    """Corner and the crossing or sample of a values.csv place, as words."""
    parts = where.split()
    corner, rest = parts[0], parts[1:]
    sample = ""
    if len(rest) >= 2 and rest[-2] == "sample" and rest[-1].isdigit():
        sample, rest = f"sample {rest[-1]}", rest[:-2]
    words = []
    for part in rest:
        key, _, number = part.partition("=")
        if not number:
            raise MeasureError(f"place {where!r} is not a corner with a crossing or sample")
        words.append({"temp": f"{number} C", "vdd": f"{number} V"}.get(key, part))
    crossing = ", ".join(words)
    if sample and crossing:
        return corner, f"{sample} at {crossing}"
    return corner, sample or crossing


def place_words(where):
    corner, label = split_where(where)
    if label.startswith("sample "):
        return f"{corner} {label}"
    return f"{corner} at {label}" if label else corner


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    raise MeasureError(f"row {row['name']} has neither min nor max")


def judged_corners(row, corners):
    # Mismatch samples run at the typical corner unless the row names its corners
    default = corners[:1] if row.get("samples") else corners
    return row.get("corners", default)


def expected_count(row, corners):
    count = len(judged_corners(row, corners))
    for setting in row.get("at", {}).values():
        count *= len(setting) if isinstance(setting, list) else 1
    return count * row.get("samples", 1)


def status(row, values, corners):
    """met, missed or not measured, with stretch and an incomplete count said plainly."""
    stretch = " (stretch)" if row.get("stretch") else ""
    if not values:
        return "not measured" + stretch
    low, high = row.get("min"), row.get("max")
    missed = [value for value in values
              if (low is not None and value < low) or (high is not None and value > high)]
    words = "missed" if missed else "met"
    expected = expected_count(row, corners)
    if len(values) < expected:
        words += f", {len(values)} of {expected} measured"
    return words + stretch


def corner_cell(entries):
    """One corner's cell: plain values, crossings by name, samples as a range."""
    parts = []
    samples = {}
    for label, value in entries:
        if label.startswith("sample "):
            samples.setdefault(label.partition(" at ")[2], []).append(value)
        elif label:
            parts.append(f"{significant(value)} at {label}")
        else:
            parts.append(significant(value))
    for crossing, values in samples.items():
        where = f" at {crossing}" if crossing else ""
        parts.append(f"{significant(min(values))} to {significant(max(values))} over {len(values)} samples{where}")
    return ", ".join(parts)


def bench_view(run, bench):
    """Which blocks of a bench's run were extracted, from the cells sign-off gave it."""
    if bench == MODEL_BENCH:
        return "model"
    folder = os.path.join(run, "spec", bench)
    corners = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    for corner in corners:
        path = os.path.join(folder, corner, "cells.spice")
        if os.path.isfile(path):
            with open(path) as handle:
                extracted = re.findall(r"^\* (\w+), extracted by ", handle.read(), re.MULTILINE)
            if not extracted:
                return "schematic"
            return "extracted " + " and ".join(sorted(extracted))
    raise MeasureError(f"{folder}: no run of bench {bench} holds a cells.spice")


def results_table(config, values, run):
    """The list-table of every [[spec]] row at every corner, as reStructuredText lines."""
    corners = [corner["name"] for corner in config["corner"]]
    names = {row["name"] for row in config["spec"]}
    strays = sorted({row for row, _, _, _ in values} - names)
    if strays:
        raise MeasureError(f"values.csv has rows the configuration does not list: {', '.join(strays)}")

    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 11 11 11 11 10 16", "",
             "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Status", "     - Bench and view"]
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        mine = [(where, value) for name, where, value, _ in values if name == row["name"]]
        by_corner = {corner: [] for corner in corners}
        for where, value in mine:
            corner, label = split_where(where)
            if corner not in by_corner:
                raise MeasureError(f"row {row['name']} has a value at {where}, not at a known corner")
            by_corner[corner].append((label, value))

        judged = judged_corners(row, corners)
        cells = []
        for corner in corners:
            if corner not in judged:
                cells.append("")
            elif by_corner[corner]:
                cells.append(corner_cell(by_corner[corner]))
            else:
                cells.append("not measured")
        view = bench_view(run, bench) if mine or bench == MODEL_BENCH else "not run"

        lines.append(f"   * - ``{row['name']}``, {row.get('about', '').strip()}")
        lines.append(f"     - {limit_words(row)}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]
        lines.append(f"     - {status(row, [value for _, value in mine], corners)}")
        lines.append(f"     - {bench}" if view == bench else f"     - {bench}, {view}")
    return lines


def worst(row, places):
    """The (place, value) furthest toward the row's limit: the largest under a max, the smallest over a min."""
    if not places:
        raise MeasureError(f"row {row['name']} has no value")
    if row.get("max") is not None and row.get("min") is None:
        return max(places, key=lambda item: item[1])
    if row.get("min") is not None and row.get("max") is None:
        return min(places, key=lambda item: item[1])
    raise MeasureError(f"row {row['name']} has two limits or none, so no single worst")


def table_value(config, values, figure, corner):
    """The value of the first plain-corner row that judges a bench figure."""
    for row in config["spec"]:
        if row["figure"] == figure and not row.get("at") and not row.get("samples"):
            found = [value for name, where, value, _ in values if name == row["name"] and where == corner]
            if found:
                return row["name"], found[0]
    raise MeasureError(f"values.csv holds no row of figure {figure} at {corner}")


def check_agreement(config, values, figure, corner, computed):
    """Refuse records whose figure differs from the run's table, because they are of another run."""
    name, value = table_value(config, values, figure, corner)
    if abs(computed - value) > AGREEMENT_DB + 1e-5 * abs(value):
        raise MeasureError(f"the records give {computed:.6g} for {name} at {corner}, values.csv {value:.6g},"
                           " so they are not of one run")


def value_at(values, row, where):
    found = [value for name, place, value, _ in values if name == row and place == where]
    if len(found) != 1:
        raise MeasureError(f"values.csv holds {len(found)} values of row {row} at {where}, one is expected")
    return found[0]


def post_arguments(run, bench, corner, module):
    """The arguments that sign-off gave a bench's post script, read from its command file."""
    path = os.path.join(run, "spec", bench, corner, "post.log.cmd")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    with open(path) as handle:
        words = shlex.split(handle.read())
    if "-c" not in words or words.index("-c") + 1 >= len(words):
        raise MeasureError(f"{path}: no shell command follows -c")
    # Take the one command of a chain that runs the module
    commands = [[]]
    for word in shlex.split(words[words.index("-c") + 1]):
        if word == "&&":
            commands.append([])
        else:
            commands[-1].append(word)
    mine = [command for command in commands if command[1:3] == ["-m", f"measure.{module}"]]
    if len(mine) != 1:
        ran = "; ".join(" ".join(command[:3]) for command in commands)
        raise MeasureError(f"{path}: runs {ran}, not measure.{module} once")
    return mine[0][3:]


def lo_power_dbm(name):
    """LO power of a lo_drive record name such as lo_m3dbm, lo_0dbm or lo_p6dbm."""
    match = re.fullmatch(r"lo_([mp]?)(\d+(?:p\d+)?)dbm(?:\.txt)?", os.path.basename(name))
    if not match:
        raise MeasureError(f"record name {name} does not give an LO power (lo_m3dbm, lo_0dbm, lo_p6dbm)")
    sign, digits = match.groups()
    power = float(digits.replace("p", "."))
    if sign == "m":
        return -power
    if sign == "" and power != 0.0:
        raise MeasureError(f"record name {name} gives a nonzero power without its sign (m or p)")
    return power


def deck_levels(path, parameter="prf"):
    """Values a deck gives one parameter, by .param and then by each alterparam, in order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    pattern = re.compile(rf"^\s*(?:\.param|alterparam)\s+{parameter}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    levels = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = pattern.match(line)
            if match:
                try:
                    levels.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"{path}: line {number} sets {parameter} to {match.group(1)}, not a number")
    if not levels:
        raise MeasureError(f"{path}: no line sets {parameter}")
    return levels


def intercept_point(level_dbm, fund_dbm, im3_dbm):
    """Input level and output power where the slope-1 and slope-3 lines through one level meet."""
    if im3_dbm >= fund_dbm:
        raise MeasureError(f"IM3 at {im3_dbm:.4g} dBm is not below the tone at {fund_dbm:.4g} dBm")
    rise = (fund_dbm - im3_dbm) / 2.0
    return level_dbm + rise, fund_dbm + rise


def two_tone_levels(paths, f1, f2, load=LOAD_OHMS):
    """Tone power and worse IM3 product at the output of each two-tone record, as post_twotone reads them."""
    points = []
    for path in paths:
        wave = wavefile.read(path)
        time = wave.axis("time")
        t0, t1 = post_twotone.window(time, f1, f2, None, None)
        result = intercept.two_tone(time, wave.real("ifd"), f1, f2, t0, t1, load)
        points.append({
            "fund_dbm": (result["fund_low_dbm"] + result["fund_high_dbm"]) / 2.0,
            "im3_dbm": max(result["im3_low_dbm"], result["im3_high_dbm"]),
            "oip3_dbm": result["oip3_dbm"],
        })
    return points


def model_im3_points(run, corner):
    """The model's tone and worse IM3 product at each level of one corner, or None without a model run."""
    path = os.path.join(run, "spec", MODEL_BENCH, corner, MODEL_RECORD)
    if not os.path.isfile(path):
        return None
    try:
        with open(path) as handle:
            levels = json.load(handle)["levels"]
        points = [{"level_dbm": float(level["prf_dbm"]), "fund_dbm": float(level["fund_low_dbm"]),
                   "im3_dbm": max(float(level["im3_low_dbm"]), float(level["im3_high_dbm"])),
                   "resolved": bool(level["resolved"])} for level in levels]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not a model record ({error})") from error
    if not points:
        raise MeasureError(f"{path}: the model record holds no level")
    return sorted(points, key=lambda point: point["level_dbm"])


def output_spectrum(time, values, t0, t1, step, top, load=LOAD_OHMS):
    """Output power in dBm at every multiple of step up to top, from tone phasors over the window."""
    count = int(round(top / step))
    frequencies = [step * k for k in range(1, count + 1)]
    phasors = spectrum.phasors(time, values, frequencies, t0, t1)
    return frequencies, [intercept.power_dbm(phasor, load) for phasor in phasors]


def block_report(folder, cell):
    """Area, DRC, LVS and own rows of a drawn block from its own sign-off run."""
    path = os.path.join(folder, cell, "report.json")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing, so the area of {cell} is unknown")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    if area is None:
        raise MeasureError(f"{path}: no figure {cell}.area_um2")

    def items(check):
        found = [item for item in report.get("checks", {}).get(check, {}).get("items", [])
                 if item.get("name") == cell]
        if not found:
            raise MeasureError(f"{path}: check {check} has no item for {cell}")
        return f"{found[0]['status']}, {found[0]['text']}"

    rows = [f"{item['name']} {item['text']} ({item['status']})"
            for item in report.get("checks", {}).get("spec", {}).get("items", [])
            if item.get("name") != "corners"]
    return {"area_um2": area, "drc": items("drc"), "lvs": items("lvs"), "rows": rows,
            "verdict": report.get("verdict", "unknown")}
