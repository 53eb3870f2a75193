"""Whole-mixer intercept on transistors"""
import json
import os
import sys

from measure import MeasureError, print_figures, progress
from measure import conversion, intercept, spectrum
from model.bench import LO_HZ, RF_HZ, RF2_HZ, SIMULATED_NS, cpu_seconds, environment, finish, start, stop, write_deck

SCRIPT = "model.iip3_transistor"
LEVELS_DBM = (-21.0, -15.0, -9.0)
WINDOW_S = (50e-9, 250e-9)
LOAD_OHMS = 400.0
SILENCE_FIRST = f"alter @Vrf[sin] = [ 0 0 {RF_HZ:.6g} ]"

# Runs of each level: tones, and the line that silences the first tone or not
PARTS = {"both": (2, "* both tones"), "first": (1, "* first tone alone"), "second": (2, SILENCE_FIRST)}


def products(both, first, second):
    """Tone and IM3 phasors of the two-tone record, with what each tone alone puts in the same bins taken off.

    A tone alone leaves its own settling skirt and errors in the IM3 bins. The same skirts are in the
    two-tone record, so the difference holds the products that need both tones.
    """
    low, high = RF_HZ - LO_HZ, RF2_HZ - LO_HZ
    bins = [low, high, 2.0 * low - high, 2.0 * high - low]
    phasors = {name: spectrum.phasors(wave.axis("time"), wave.real("ifd"), bins, *WINDOW_S, LO_HZ)
               for name, wave in (("both", both), ("first", first), ("second", second))}
    residue = [phasors["both"][k] - phasors["first"][k] - phasors["second"][k] for k in range(4)]
    return phasors["both"][:2], residue, phasors["first"][2:], phasors["second"][2:]


def level_figures(both, first, second, prf):
    tones, residue, first_skirt, second_skirt = products(both, first, second)
    gain = conversion.gain_db(first.axis("time"), first.real("ifd"), first.real("vs"), RF_HZ, LO_HZ, *WINDOW_S)
    result = intercept.intercepts(tones[0], tones[1], residue[2], residue[3], LOAD_OHMS, gain)
    skirt = max(intercept.power_dbm(value, LOAD_OHMS) for value in (*first_skirt, *second_skirt))
    return {
        "prf_dbm": prf, "gain_db": gain,
        "fund_low_dbm": result["fund_low_dbm"], "fund_high_dbm": result["fund_high_dbm"],
        "im3_low_dbm": result["im3_low_dbm"], "im3_high_dbm": result["im3_high_dbm"],
        "skirt_dbm": skirt,
        "tone_residue_dbm": max(intercept.power_dbm(value, LOAD_OHMS) for value in residue[:2]),
        "iip3_low_dbm": result["iip3_low_dbm"], "iip3_high_dbm": result["iip3_high_dbm"],
        "iip3_dbm": result["iip3_dbm"],
    }


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]

    # Start every run of every level side by side
    runs = {}
    for prf in LEVELS_DBM:
        for part, (tones, silence) in PARTS.items():
            name = f"m{-prf:g}_{part}"
            deck = write_deck("mixer_iip3.sp", os.path.join(folder, name), includes,
                              params={"prf": prf, "tones": tones}, words={"$SILENCE": silence})
            progress(SCRIPT, f"starting {name}")
            runs[name] = start(deck)

    # Take each level as its runs end
    levels = []
    try:
        for prf in LEVELS_DBM:
            waves = {}
            for part in PARTS:
                name = f"m{-prf:g}_{part}"
                waves[part] = finish(runs.pop(name), ["mixer.txt"])[0]["mixer.txt"]
                progress(SCRIPT, f"{name} done")
            figures = level_figures(waves["both"], waves["first"], waves["second"], prf)
            progress(SCRIPT, f"{prf:g} dBm a tone: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
            levels.append(figures)
    except BaseException:
        stop(runs)
        raise

    with open(os.path.join(folder, "iip3_transistor.json"), "w") as handle:
        json.dump({"corner": env["SIGNOFF_CORNER"], "levels": levels}, handle, indent=1)

    # Print each level and the IM3 slope from each level to the next
    printed = []
    for level in levels:
        label = f"m{-level['prf_dbm']:g}"
        printed += [(f"iip3_{label}_dbm", level["iip3_dbm"]),
                    (f"im3_{label}_dbm", max(level["im3_low_dbm"], level["im3_high_dbm"])),
                    (f"skirt_{label}_dbm", level["skirt_dbm"])]
    for lower, upper in zip(levels, levels[1:]):
        step = upper["prf_dbm"] - lower["prf_dbm"]
        label = f"m{-lower['prf_dbm']:g}_m{-upper['prf_dbm']:g}"
        for side in ("low", "high"):
            printed.append((f"im3_slope_{label}_{side}", (upper[f"im3_{side}_dbm"] - lower[f"im3_{side}_dbm"]) / step))
    printed += [("sim_span_ns", sum(SIMULATED_NS)), ("cpu_s", cpu_seconds())]
    print_figures(printed)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        sys.exit(1)
