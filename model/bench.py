"""ilomix model bench"""
import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

from measure import MeasureError, print_figures, progress
from measure import conversion, edges, fit, intercept, spectrum, wavefile
from measure.post_mixer_im3 import FLOOR_CLEARANCE_DB, judge_products

SCRIPT = "model.bench"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LO_HZ = 1.98e9
RF_HZ = 2.00e9
RF2_HZ = 2.005e9
LO_PERIODS = 8

# Fit ranges
TIA_TONES_HZ = (20e6, 25e6)
TIA_WINDOW_S = (300e-9, 500e-9)
CHANNEL_SPAN_V = 0.3
CHANNEL_ORDER = 3
NETWORK_BAND_HZ = (10e6, 8e9)

# Model levels: available power of each tone, dBm, and the one that is the figure
LEVELS_DBM = (-27.0, -21.0, -15.0, -9.0)
FIGURE_LEVEL_DBM = -15.0
GAIN_LEVEL_DBM = -25.0
MODEL_WINDOW_S = (50e-9, 250e-9)
LOAD_OHMS = 400.0
TRANSISTOR_WINDOW_S = (10e-9, 60e-9)

# Simulated span of every finished run
SIMULATED_NS = []

# ngspice lines that void a run
FAILURE = re.compile(r"error|timestep too small|singular matrix|no convergence|aborted", re.IGNORECASE)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run this through signoff")
    return {name: os.environ[name] for name in names}


def write_deck(template, folder, includes=(), params=None, words=None):
    """Copy a deck into a run folder with the includes after its title and the parameters set."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.9g}", body, flags=re.M)
        if count != 1:
            raise MeasureError(f"{template} has no single .param {name} line to set")
    for word, value in (words or {}).items():
        if word not in body:
            raise MeasureError(f"{template} has no {word} to replace")
        body = body.replace(word, value)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(lines[0] + "\n")
        handle.writelines(f'.include "{path}"\n' for path in includes)
        handle.write(body + "\n")
    return deck


def start(deck):
    folder = os.path.dirname(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env={**os.environ, "ROOT": ROOT})
    return process, log


def finish(run, records):
    """Wait for a run, refuse it on a failed exit, an error line or a missing record, and read its figures.

    The run's simulated span is added to SIMULATED_NS.
    """
    process, log = run
    code = process.wait()
    log.close()
    folder = os.path.dirname(log.name)
    with open(log.name) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if code != 0 or bad:
        raise MeasureError(f"ngspice in {folder} exited with {code}" + (f": {bad[0].strip()}" if bad else ""))
    waves = {}
    for name in records:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise MeasureError(f"ngspice in {folder} wrote no {name}")
        waves[name] = wavefile.read(path)
    printed = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, flags=re.M))
    if "sim_span_ns" not in printed:
        raise MeasureError(f"ngspice in {folder} printed no sim_span_ns")
    SIMULATED_NS.append(printed["sim_span_ns"])
    return waves, printed


def cpu_seconds():
    """CPU time of every child that has finished: the model compiler and the simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def stop(runs):
    """Kill every run of a dict that is still going."""
    for process, _ in runs.values():
        process.kill()


def gate_drive(wave):
    """Gate levels, edge, turn-on and crossing margin over the record's last LO periods."""
    time = wave.axis("time")
    t1 = float(time[-1])
    t0 = t1 - LO_PERIODS / LO_HZ
    gates = [wave.real("gp"), wave.real("gn")]
    levels = [edges.plateaus(time, gate, t0, t1) for gate in gates]
    return {
        "gate_low": float(np.mean([low for low, _ in levels])),
        "gate_high": float(np.mean([high for _, high in levels])),
        "edge": max(edges.worst_edge(time, gate, t0, t1) for gate in gates),
        "turn_on": spectrum.mean(time, wave.real("von"), t0, t1),
        "margin": edges.overlap_margin(time, gates[0], gates[1], wave.real("von"), t0, t1),
    }


def switch_coefficients(wave, channel_ref):
    channel = wave.axis("v-sweep")
    resistance = wave.real("ron")
    near = np.abs(channel - channel_ref) <= CHANNEL_SPAN_V
    coefficients, residual = fit.polynomial(channel_ref - channel[near], resistance[near], CHANNEL_ORDER,
                                            what="switch on-resistance")
    progress(SCRIPT, f"switch: ron {coefficients[0]:.4g} ohm, rms residual {residual:.3g} ohm")
    return coefficients


def tia_coefficients(ac_wave, twotone_wave):
    # Fit the summing-node network, then the pole of the amplifier branch alone
    frequency = ac_wave.axis("frequency")
    band = (frequency >= NETWORK_BAND_HZ[0]) & (frequency <= NETWORK_BAND_HZ[1])
    impedance = ac_wave.complex("zin")
    (resistance, shunt, inductance, capacitance), misfit = fit.input_network(frequency[band], impedance[band])
    progress(SCRIPT, f"TIA input: {resistance:.4g} ohm + ({shunt:.4g} ohm || {inductance * 1e12:.4g} pH)"
             f" beside {capacitance * 1e12:.4g} pF, rms log misfit {misfit:.3g}")
    transfer = ac_wave.complex("zt")
    share = impedance / fit.summing_impedance(frequency, resistance, shunt, inductance, 0.0)
    pole = fit.pole_hz(frequency, transfer / share)
    linear = float(abs(transfer[np.argmin(frequency)]))
    progress(SCRIPT, f"TIA: {linear:.4g} ohm, output pole {pole / 1e6:.4g} MHz")

    # Take the curvature of the output and of the input from the two tones at the IF
    time = twotone_wave.axis("time")
    f1, f2 = TIA_TONES_HZ
    frequencies = [f1, f2, f2 - f1, 2.0 * f1 - f2, 2.0 * f2 - f1]
    current = spectrum.phasors(time, twotone_wave.real("iin"), frequencies, *TIA_WINDOW_S)
    output = spectrum.phasors(time, -twotone_wave.real("ifd"), frequencies, *TIA_WINDOW_S)
    voltage = spectrum.phasors(time, twotone_wave.real("vin"), frequencies, *TIA_WINDOW_S)
    a2, *a3 = fit.two_tone_polynomial(frequencies, current, output, linear, fit.one_pole(frequencies, pole))
    branch = fit.summing_impedance(frequencies, resistance, shunt, inductance, 0.0)
    _, *r3 = fit.two_tone_polynomial(frequencies, current, voltage, branch)
    progress(SCRIPT, f"TIA: a2 {a2:.4g} V/A2, a3 {a3[0]:.4g} and {a3[1]:.4g} V/A3, input r3 {r3[0]:.4g}"
             f" and {r3[1]:.4g} V/A3, fundamental {abs(output[0] / (current[0] * fit.one_pole(f1, pole))):.4g} ohm")
    return {"zt1": linear, "zt2": a2, "zt3": worse(a3), "pole_hz": pole, "sum_res": resistance,
            "sum_res3": worse(r3), "sum_shunt": shunt, "sum_ind": inductance, "sum_cap": capacitance}


def worse(values):
    """The coefficient of larger magnitude."""
    return max(values, key=abs)


def model_card(drive, ron, tia, vcm):
    width, overlap = fit.commutation(drive["edge"], drive["gate_low"], drive["gate_high"], drive["turn_on"],
                                     drive["margin"], LO_HZ, 1.0)
    card = {"lo_width": width, "lo_overlap": overlap, "gate_on": drive["gate_high"], "channel_ref": vcm,
            "ron0": ron[0], "ron1": ron[1], "ron2": ron[2], "ron3": ron[3], **tia}
    if card["ron0"] <= 0.0 or card["zt1"] <= 0.0:
        raise MeasureError(f"fitted on-resistance {card['ron0']:.4g} ohm or transimpedance"
                           f" {card['zt1']:.4g} ohm is not positive")
    return card


def write_card(path, card):
    values = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    with open(path, "w") as handle:
        handle.write(f"* Model card fitted by the model bench\n.model ilomix ilomix_model {values}\n")


def start_model(folder, name, osdi, card, vcm, prf, tones):
    run = os.path.join(folder, name)
    deck = write_deck("model_run.sp", run, params={"prf": prf, "tones": tones, "vcm": vcm},
                      words={"$OSDI": osdi, "$RECORD": "model.txt"})
    write_card(os.path.join(run, "model_card.spice"), card)
    return start(deck)


def record_of(run):
    return finish(run, ["model.txt"])[0]["model.txt"]


def linear(card):
    return {**card, "ron1": 0.0, "ron2": 0.0, "ron3": 0.0, "zt2": 0.0, "zt3": 0.0, "sum_res3": 0.0}


def intercept_level(two, floor, prf):
    """Intercepts of one level, each IM3 product judged against the linear card's record in its bin."""
    low, high = RF_HZ - LO_HZ, RF2_HZ - LO_HZ
    bins = [2.0 * low - high, 2.0 * high - low]
    time = two.axis("time")
    gain = conversion.gain_db(time, two.real("ifd"), two.real("vs"), RF_HZ, LO_HZ, *MODEL_WINDOW_S)
    tones = spectrum.phasors(time, two.real("ifd"), [low, high, *bins], *MODEL_WINDOW_S, LO_HZ)
    result = intercept.intercepts(*tones, LOAD_OHMS)
    residue = spectrum.phasors(floor.axis("time"), floor.real("ifd"), bins, *MODEL_WINDOW_S, LO_HZ)
    figures = {"prf_dbm": prf, "gain_db": gain, "fund_low_dbm": result["fund_low_dbm"],
               **judge_products(result, residue, gain, LOAD_OHMS)}
    figures["resolved"] = min(figures["clearance_low_db"], figures["clearance_high_db"]) >= FLOOR_CLEARANCE_DB
    figures["iip3_dbm"] = min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])
    return figures


def model_runs(folder, osdi, card, vcm):
    """The model's gain and its intercept at each level, all runs side by side."""
    runs = {"gain": start_model(folder, "gain", osdi, card, vcm, GAIN_LEVEL_DBM, 1)}
    for prf in LEVELS_DBM:
        label = f"m{-prf:g}"
        runs[f"two_{label}"] = start_model(folder, f"two_{label}", osdi, card, vcm, prf, 2)
        runs[f"linear_{label}"] = start_model(folder, f"linear_{label}", osdi, linear(card), vcm, prf, 2)
    try:
        records = {name: record_of(run) for name, run in runs.items()}
    except BaseException:
        stop(runs)
        raise

    gain = records["gain"]
    model_gain = conversion.gain_db(gain.axis("time"), gain.real("ifd"), gain.real("vs"), RF_HZ, LO_HZ,
                                    *MODEL_WINDOW_S)
    levels = []
    for prf in LEVELS_DBM:
        label = f"m{-prf:g}"
        figures = intercept_level(records[f"two_{label}"], records[f"linear_{label}"], prf)
        progress(SCRIPT, f"model at {prf:g} dBm a tone: " + ", ".join(
            f"{key} {value:.4g}" for key, value in figures.items()))
        levels.append(figures)
    return model_gain, levels


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    progress(SCRIPT, f"corner {env['SIGNOFF_CORNER']}, runs in {folder}")

    # Build the model
    osdi = os.path.join(folder, "ilomix.osdi")
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "ilomix.va"), "-o", osdi], check=True,
                   stdout=subprocess.DEVNULL)

    # Start the whole-mixer gain run and the blocks side by side
    progress(SCRIPT, "starting the whole-mixer gain run, the LO path and the TIA")
    runs = {name: start(write_deck(template, os.path.join(folder, name), includes)) for name, template in (
        ("transistor", "model_gain.sp"), ("lo", "model_lo.sp"), ("tia", "model_tia.sp"),
        ("tia_twotone", "model_tia_twotone.sp"))}
    try:
        # Take the gate drive, then the switch at its high level
        waves, _ = finish(runs.pop("lo"), ["lo_gates.txt"])
        drive = gate_drive(waves["lo_gates.txt"])
        progress(SCRIPT, "gate drive: " + ", ".join(f"{key} {value:.4g}" for key, value in drive.items()))
        runs["switch"] = start(write_deck("model_quad.sp", os.path.join(folder, "switch"), includes,
                                          params={"gate_on": drive["gate_high"]}))

        # Take the TIA
        waves, printed = finish(runs.pop("tia"), ["tia_ac.txt"])
        if "tia_vcm_v" not in printed:
            raise MeasureError("the TIA run printed no tia_vcm_v")
        vcm = printed["tia_vcm_v"]
        twotone, _ = finish(runs.pop("tia_twotone"), ["tia_twotone.txt"])
        tia = tia_coefficients(waves["tia_ac.txt"], twotone["tia_twotone.txt"])
        waves, _ = finish(runs.pop("switch"), ["quad_ron.txt"])
        ron = switch_coefficients(waves["quad_ron.txt"], vcm)

        # Fit and run the model
        card = model_card(drive, ron, tia, vcm)
        write_card(os.path.join(folder, "model_card.spice"), card)
        progress(SCRIPT, "model card: " + ", ".join(f"{key} {value:.4g}" for key, value in card.items()))
        model_gain, levels = model_runs(os.path.join(folder, "model"), osdi, card, vcm)

        # Take the transistor gain
        progress(SCRIPT, "waiting for the whole-mixer gain run")
        waves, _ = finish(runs.pop("transistor"), ["mixer.txt"])
    except BaseException:
        stop(runs)
        raise
    wave = waves["mixer.txt"]
    transistor_gain = conversion.gain_db(wave.axis("time"), wave.real("ifd"), wave.real("vs"), RF_HZ, LO_HZ,
                                         *TRANSISTOR_WINDOW_S)

    # Keep the levels for the datasheet
    with open(os.path.join(folder, "model_im3.json"), "w") as handle:
        json.dump({"corner": env["SIGNOFF_CORNER"], "card": card, "levels": levels,
                   "model_gain_db": model_gain, "transistor_gain_db": transistor_gain}, handle, indent=1)

    # Take the figure at the maximum input, every product clear of the floor
    chosen = [level for level in levels if level["prf_dbm"] == FIGURE_LEVEL_DBM][0]
    if not chosen["resolved"]:
        raise MeasureError(f"an IM3 product at {FIGURE_LEVEL_DBM:g} dBm a tone lies within"
                           f" {FLOOR_CLEARANCE_DB:g} dB of the linear card's floor, so the model gives no intercept")
    resolved = [level["iip3_dbm"] for level in levels if level["resolved"]]
    print_figures([
        ("iip3_dbm", chosen["iip3_dbm"]),
        ("iip3_level_spread_db", max(resolved) - min(resolved)),
        ("im3_clearance_db", min(chosen["clearance_low_db"], chosen["clearance_high_db"])),
        ("model_gain_db", model_gain),
        ("transistor_gain_db", transistor_gain),
        ("gain_error_db", abs(model_gain - transistor_gain)),
        ("sim_span_ns", sum(SIMULATED_NS)),
        ("cpu_s", cpu_seconds()),
    ])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        sys.exit(1)
