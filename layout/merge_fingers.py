"""Finger merge for extracted netlists"""

import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class MergeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    scale = SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def engineering(number):
    for suffix, scale in (("u", 1e-6), ("p", 1e-12)):
        scaled = number / scale
        if 1e-3 <= abs(scaled) < 1e6:
            return f"{scaled:.6g}{suffix}"
    return f"{number:.6g}"


def logical_lines(text):
    """Join continuation lines, keeping each line's number for messages."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def parse_mos(number, line):
    tokens = line.split()
    if tokens[0][:1].lower() != "x" or len(tokens) < 7 or not MOS_MODEL.match(tokens[5]):
        raise MergeError(f"line {number}: a MOS line needs four nets, a model and sizes: '{line}'")
    params = {}
    for token in tokens[6:]:
        if token.count("=") != 1:
            raise MergeError(f"line {number}: '{token}' is not name=value")
        name, text = token.split("=")
        params[name.lower()] = text
    for name in ("w", "l"):
        if name not in params:
            raise MergeError(f"line {number}: no {name}")
    numbers = {name: value(text, f"line {number}") for name, text in params.items()}
    return {"name": tokens[0], "nets": tokens[1:5], "model": tokens[5], "params": params,
            "numbers": numbers}


def merge(text):
    """Merge parallel fingers that share all four nets and the finger size."""
    out = []
    groups = {}
    fingers = 0
    inside = False
    for number, line in logical_lines(text):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise MergeError(f"line {number}: .ends without .subckt")
            inside = False
        if any(MOS_MODEL.match(token) for token in stripped.split()):
            device = parse_mos(number, stripped)
            fingers += 1
            drain, gate, source, bulk = device["nets"]
            numbers = device["numbers"]
            count = int(round(numbers.get("ng", 1)))
            finger_w = numbers["w"] / count
            rest = tuple(sorted((k, v) for k, v in device["params"].items()
                                if k not in SUMMED + ("ng", "l")))
            key = (device["model"], frozenset((drain, source)), gate, bulk,
                   round(numbers["l"] * 1e9), round(finger_w * 1e9), rest)
            group = groups.get(key)
            if group is None:
                group = {"device": device, "ng": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
                groups[key] = group
                out.append(group)
            swapped = (drain, source) != (group["device"]["nets"][0], group["device"]["nets"][2])
            for name in SUMMED:
                source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) \
                    if swapped else name
                group["sums"][name] += numbers.get(source_name, 0.0)
            group["ng"] += count
            continue
        if stripped[:1] in ("+",):
            raise MergeError(f"line {number}: stray continuation")
        out.append(line)
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    if fingers == 0:
        raise MergeError("the netlist has no MOS device")

    lines = []
    devices = 0
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        devices += 1
        device = item["device"]
        params = dict(device["params"])
        for name in SUMMED:
            if name in params or name == "w":
                params[name] = engineering(item["sums"][name])
        params["ng"] = str(item["ng"])
        text = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {text}")
    return "\n".join(lines) + "\n", fingers, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {args.netlist}: {fingers} fingers into {devices} devices, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
