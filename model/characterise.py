"""Model bench: simulates the blocks at signoff's corner, fits the model and compares it.

Run by signoff as a command bench, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set. Every figure is printed as
'name = value'. Any failed simulation or fit ends the run with a non-zero exit.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_IF = 20e6
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
DECKS = [
    ("mixer", "benches/mixer.sp"),
    ("ifchain", "benches/ifchain.sp"),
    ("noise", "benches/noise.sp"),
    ("ifstages", "model/decks/ifstages.sp"),
]
SOURCE_DECKS = [
    ("detector", "model/decks/detector.sp"),
    ("slicer", "model/decks/slicer.sp"),
]

# the transistor burst takes about 150 s at ss, so it runs at the corner of the main figure alone
BURST_DECK = ("burst", "benches/rx_burst.sp")
BURST_CORNERS = ("ss",)
BURST_MV = 3.0

# the correlator's bench reads the parameters committed from the fit at ss
COMMITTED_CORNER = "ss"
COMMITTED_PARAMETERS = "model/parameters_ss.txt"
GAIN_TOLERANCE = 0.02
RELATIVE_TOLERANCE = 0.02
LEVEL_TOLERANCE_V = 0.2e-3
TOLERANCES = {
    "MIX_GAIN_DB": "gain", "MIX_GAIN_LOW_DB": "gain", "IF1_GAIN_DB": "gain", "IF2_GAIN_DB": "gain",
    "IF1_F_HP": "relative", "IF1_F_LP": "relative", "IF2_F_HP": "relative", "IF2_F_LP": "relative",
    "IF_V_LIM": "relative", "DET_K": "relative", "DET_STEP_MAX": "relative", "DET_V_TH": "relative",
    "DET_F1": "relative", "DET_F2": "relative", "REF_F1": "relative", "REF_F2": "relative",
    "SLC_HYST": "level", "SLC_OFFSET": "level", "SLC_T0_NS": "relative", "SLC_Q": "relative",
    "NOISE_NV": "relative", "SENSITIVITY_MV": "relative",
}
SOURCES = ["kw_mixer_m.sv", "kw_ifstage_m.sv", "kw_det_m.sv", "kw_slicer_m.sv", "kw_rx_m.sv", "bench/measure_tb.sv"]
NOISY_MV = [1.0, 3.0]
NOISY_BURSTS = 40
SWEEP_MV = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.25, 1.5, 2.0, 3.0, 5.0, 10.0]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def deck_text(title_and_body, header, netlist, parameters=None):
    """The deck with the corner's models, netlist and parameters after its title, and project paths made absolute."""
    title, _, body = title_and_body.partition("\n")
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda m: m.group(1) + os.path.join(ROOT, m.group(2)),
                  body, flags=re.MULTILINE)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value!r}" for name, value in sorted((parameters or {}).items())]
    return "\n".join(lines) + "\n" + body


def simulate(name, path, work, header, netlist, parameters=None):
    with open(os.path.join(ROOT, path)) as handle:
        text = deck_text(handle.read(), header, netlist, parameters)
    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=work))
    log = result.stdout + result.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    for line in log.splitlines():
        if re.match(r"^\s*error", line, re.IGNORECASE):
            raise BenchError(f"{path}: {line.strip()}")
    return log


def printed(log, name):
    """The value of a 'name = value' line of a log."""
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError(f"no '{name} = ' line")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"'{name}' is not a number: {match.group(1)}")


def fit_parameters(logs, work):
    parameters = {}

    # mixer: conversion gain at the lo's two high levels
    parameters["MIX_GAIN_DB"] = printed(logs["mixer"], "conv_gain_db")
    parameters["MIX_GAIN_LOW_DB"] = printed(logs["mixer"], "conv_gain_low_db")

    # if stages: one zero and two poles each, from the ac response in the chain
    stage_rows = fit.read_columns(os.path.join(work, "ifstages.data"), 4)
    frequencies = [row[0] for row in stage_rows]
    for stage, column in (("IF1", 1), ("IF2", 3)):
        gain_db, f_hp, f_lp = fit.stage(frequencies, [row[column] for row in stage_rows], F_IF)
        parameters[f"{stage}_GAIN_DB"] = gain_db
        parameters[f"{stage}_F_HP"] = f_hp
        parameters[f"{stage}_F_LP"] = f_lp

    # both if stages are the same pair at the same tail current, so one limit level,
    # found from kw_if2's output at 3 mV against the small-signal chain gain
    small_gain = 10 ** (printed(logs["ifchain"], "chain_gain_db") / 20)
    rf_pk = printed(logs["ifchain"], "rf_pk_mv") * 1e-3
    pins_pk = printed(logs["ifchain"], "if_pins_pk_mv") * 1e-3
    stage_gain = 10 ** (parameters["IF2_GAIN_DB"] / 20)
    parameters["IF_V_LIM"] = fit.limit_level(stage_gain, small_gain * rf_pk / stage_gain, pins_pk)

    # detector: threshold step, square law and saturation, and the output poles
    points = fit.tagged_lines(logs["detector"], "step", 2)
    v_th, k, step_max, worst = fit.detector([tuple(point) for point in points])
    parameters["DET_V_TH"] = v_th
    parameters["DET_K"] = k
    parameters["DET_STEP_MAX"] = step_max
    for output, prefix in (("zdet", "DET"), ("zref", "REF")):
        rows = fit.read_columns(os.path.join(work, f"detector_{output}.data"), 2)
        f_low, f_high = fit.two_poles([row[0] for row in rows], [row[1] for row in rows])
        parameters[f"{prefix}_F1"] = f_low
        parameters[f"{prefix}_F2"] = f_high

    # slicer: trip points, and decision time against overdrive
    decisions = [tuple(values) for values in fit.tagged_lines(logs["slicer"], "decision", 3)]
    ramp = tuple(fit.tagged_lines(logs["slicer"], "ramp", 3)[0])
    hysteresis, offset, t0, q = fit.slicer(decisions, ramp)
    slicer_error = fit.slicer_fit_error(decisions, hysteresis, t0, q)
    parameters["SLC_HYST"] = hysteresis
    parameters["SLC_OFFSET"] = offset
    parameters["SLC_T0_NS"] = t0 * 1e9
    parameters["SLC_Q"] = q

    # input-referred noise density, quad held, through the conversion gain
    parameters["NOISE_NV"] = printed(logs["noise"], "vn_in_nv")
    write_curves(work, parameters, frequencies, stage_rows, points)
    return parameters, worst, slicer_error


def write_curves(work, parameters, frequencies, rows, points):
    """Transistor curves beside the fitted model's, for the datasheet's plots."""
    with open(os.path.join(work, "response.csv"), "w") as handle:
        handle.write("frequency_hz,if1_gain,if2_gain,if1_model,if2_model\n")
        for f, row in zip(frequencies, rows):
            model = []
            for stage in ("IF1", "IF2"):
                gain = 10 ** (parameters[f"{stage}_GAIN_DB"] / 20)
                f_hp, f_lp = parameters[f"{stage}_F_HP"], parameters[f"{stage}_F_LP"]
                model.append(gain / math.sqrt(1 + (f_hp / f) ** 2) / math.sqrt(1 + (f / f_lp) ** 2))
            handle.write(f"{f:.6g},{row[1]:.6g},{row[3]:.6g},{model[0]:.6g},{model[1]:.6g}\n")
    with open(os.path.join(work, "detector.csv"), "w") as handle:
        handle.write("pins_pk_mv,det_ref_mv,model_det_ref_mv\n")
        v_th, k, step_max = parameters["DET_V_TH"], parameters["DET_K"], parameters["DET_STEP_MAX"]
        for amplitude, level in points:
            model = v_th - fit.square_law_mean(k, step_max, amplitude)
            handle.write(f"{1e3 * amplitude:.4g},{1e3 * level:.4g},{1e3 * model:.4g}\n")


def compile_model(parameters, work, name="model"):
    binary = os.path.join(work, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model", "bench"), "-o", binary]
    for parameter, value in sorted(parameters.items()):
        command += ["-P", f"measure_tb.{parameter}={value!r}"]
    command += [os.path.join(ROOT, "model", source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    return binary


def run_model(binary, record, vin_pk, bursts=0):
    result = subprocess.run(["vvp", "-n", binary, f"+record={record}", f"+vin_pk={vin_pk!r}", f"+bursts={bursts}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {record} at {vin_pk:g} V: " + result.stderr.strip())
    return result.stdout


def decoding_margin(output):
    """Least margin of a burst record, or no more than zero when a sample was wrong."""
    margin = printed(output, "margin_mv")
    return margin if printed(output, "bit_errors") == 0 else min(margin, 0.0)


def source_parameters(ifchain_log):
    """kw_if2's source at the detector's pins, as the ifchain deck measured it at this corner."""
    return {"rif_diff": 1e3 * printed(ifchain_log, "rout_kohm"), "vif_cm": printed(ifchain_log, "vout_cm")}


def read_parameters(path):
    """Parameters of a 'NAME = value' file, as the correlator's bench reads it."""
    parameters = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^([A-Z][A-Z0-9_]*) = (\S+)$", line)
        if not match:
            raise BenchError(f"{path}:{number}: unreadable line '{line}'")
        name, text = match.groups()
        if name in parameters:
            raise BenchError(f"{path}:{number}: {name} given twice")
        try:
            parameters[name] = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {text}")
    if not parameters:
        raise BenchError(f"{path}: no parameters")
    return parameters


def drift(name, committed, fitted):
    """Difference of a committed parameter from the run's fit, as a share of its tolerance."""
    kind = TOLERANCES.get(name)
    if kind == "gain":
        return abs(10 ** ((committed - fitted) / 20) - 1) / GAIN_TOLERANCE
    if kind == "level":
        return abs(committed - fitted) / LEVEL_TOLERANCE_V
    if kind == "relative":
        if fitted == 0:
            raise BenchError(f"{name} is fitted as zero")
        return abs(committed / fitted - 1) / RELATIVE_TOLERANCE
    raise BenchError(f"no tolerance for {name}")


def worst_drift(committed, fitted):
    """The largest drift over the parameters, and the parameter's name."""
    missing = sorted(set(fitted) ^ set(committed))
    if missing:
        raise BenchError("committed and fitted parameters differ in " + ", ".join(missing))
    return max((drift(name, committed[name], fitted[name]), name) for name in sorted(fitted))


def printed_as(name):
    """The printed name of a parameter, with its unit, and the scale to that unit."""
    if re.search(r"_F\d?(_HP|_LP)?$", name):
        return name.lower() + "_mhz", 1e-6
    if name in ("SLC_HYST", "SLC_OFFSET", "DET_V_TH", "DET_STEP_MAX", "IF_V_LIM"):
        return name.lower() + "_mv", 1e3
    if name == "SLC_Q":
        return "slc_q_mv_ns", 1e12
    if name == "DET_K":
        return "det_k_per_v", 1.0
    return name.lower(), 1.0


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")

    # one single-threaded ngspice a deck, all at once, so that a lone run of the bench
    # (a planted fault's) takes as long as its longest chain of decks
    decks = DECKS + ([BURST_DECK] if corner in BURST_CORNERS else [])
    with concurrent.futures.ThreadPoolExecutor(len(decks) + len(SOURCE_DECKS)) as pool:
        runs = {name: pool.submit(simulate, name, path, work, header, netlist,
                                  {"vin_pk": BURST_MV * 1e-3} if name == BURST_DECK[0] else None)
                for name, path in decks}

        # the detector and the slicer take kw_if2's source from this corner's ifchain run
        source = source_parameters(runs["ifchain"].result())
        runs.update({name: pool.submit(simulate, name, path, work, header, netlist, source)
                     for name, path in SOURCE_DECKS})
        logs = {name: run.result() for name, run in runs.items()}
    parameters, detector_error, slicer_error = fit_parameters(logs, work)

    # gain and margins are noiseless, as on the transistors, and the noise counts errors apart
    binary = compile_model(dict(parameters, NOISE_NV=0.0), work)
    noisy_binary = compile_model(parameters, work, "model_noisy")
    model_gain = printed(run_model(binary, "gain", 1e-3), "gain_db")
    transistor_gain = printed(logs["ifchain"], "chain_gain_db")

    # least margin of the 1011 burst against amplitude, noiseless as on the transistors
    margins = []
    for amplitude_mv in SWEEP_MV:
        output = run_model(binary, "burst", amplitude_mv * 1e-3)
        margins.append((amplitude_mv, decoding_margin(output)))
        if amplitude_mv == BURST_MV:
            slicer_1250 = printed(output, "slicer_1250_mv")
            margin_3mv = printed(output, "margin_mv")
            decoded_3mv = decoding_margin(output)
        if amplitude_mv == 1.0:
            margin_1mv = printed(output, "margin_mv")
    passing = [amplitude for amplitude, margin in margins if margin > 0]
    failing = [amplitude for amplitude, margin in margins if margin <= 0]
    if not passing or not failing or max(failing) > min(passing):
        raise BenchError(f"the margin is not monotonic in the amplitude: {margins}")
    low, high = max(failing), min(passing)
    for _ in range(8):
        middle = math.sqrt(low * high)
        if decoding_margin(run_model(binary, "burst", middle * 1e-3)) > 0:
            high = middle
        else:
            low = middle

    noisy_errors = {}
    for amplitude_mv in NOISY_MV:
        output = run_model(noisy_binary, "noisy", amplitude_mv * 1e-3, NOISY_BURSTS)
        noisy_errors[amplitude_mv] = printed(output, "noisy_bit_errors")

    figures = {
        "gain_error_db": abs(model_gain - transistor_gain),
        "model_gain_db": model_gain,
        "transistor_gain_db": transistor_gain,
        "sensitivity_mv": high,
        "margin_1mv_mv": margin_1mv,
        "margin_3mv_mv": margin_3mv,
        "slicer_1250_mv": slicer_1250,
        "detector_fit_error_pct": 100 * detector_error,
        "slicer_fit_error_pct": 100 * slicer_error,
        "noisy_errors_1mv": noisy_errors[1.0],
        "noisy_errors_3mv": noisy_errors[3.0],
    }

    # the model's least margin at 3 mV against the transistors' in this run
    if corner in BURST_CORNERS:
        transistor_margin = decoding_margin(logs["burst"])
        figures["transistor_margin_3mv_mv"] = transistor_margin
        figures["margin_3mv_error_mv"] = abs(decoded_3mv - transistor_margin)

    with open(os.path.join(work, "margin.csv"), "w") as handle:
        handle.write("vin_pk_mv,margin_mv\n")
        for amplitude_mv, margin in margins:
            handle.write(f"{amplitude_mv},{margin:.3f}\n")

    # parameters for the correlator's bench, written once every simulation and fit has passed
    fitted = dict(parameters, SENSITIVITY_MV=high)
    path = os.path.join(work, "parameters.txt")
    with open(path + ".partial", "w") as handle:
        handle.write(f"# model parameters fitted at {corner} by model/characterise.py\n")
        for name, value in sorted(fitted.items()):
            handle.write(f"{name} = {value!r}\n")
    os.replace(path + ".partial", path)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in sorted(parameters.items()):
        label, scale = printed_as(name)
        print(f"{label} = {value * scale:.6g}")
    print(f"parameters_written = {len(fitted)}", flush=True)

    # the committed parameters of the correlator's bench against this run's fit, last,
    # so that make model-params can replace a committed file that no longer compares
    if corner == COMMITTED_CORNER:
        committed = read_parameters(os.path.join(ROOT, COMMITTED_PARAMETERS))
        ratio, name = worst_drift(committed, fitted)
        print(f"parameter_drift = {ratio:.6g}")
        print(f"parameter_drift is {name}: {committed[name]:.6g} committed, {fitted[name]:.6g} fitted")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
