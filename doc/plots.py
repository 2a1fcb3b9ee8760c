import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
CORE = ["kw_bias", "kw_mixer", "kw_if1"]
BURSTS = [("tt", 0.001), ("tt", 0.003), ("ss", 0.003), ("ff", 0.003)]
F_IF = 20e6
F_RANGE = (1e5, 1e9)
VIN_RANGE_MV = (0.3, 10.0)
OUTPUT = Path(__file__).resolve().parent / "plots"
SIZE = (6.4, 4.2)
DPI = 100


def fail(message):
    sys.exit(f"plots.py: {message}")


# reading the run

def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path} is not a text file")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        fail(f"{where}: {text!r} is not a finite number")
    return value


def read_table(path, columns, least_rows=2):
    rows = [row for row in csv.reader(read_text(path).splitlines()) if row]
    if not rows or [name.strip() for name in rows[0]] != columns:
        fail(f"{path}: the header must be {','.join(columns)}")
    if len(rows) - 1 < least_rows:
        fail(f"{path}: {len(rows) - 1} data rows, at least {least_rows} needed")
    table = {name: [] for name in columns}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            fail(f"{path}:{line}: {len(row)} values where {len(columns)} are expected")
        for name, text in zip(columns, row):
            table[name].append(number(text, f"{path}:{line}"))
    return table


def log_figures(path, names):
    printed = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            printed.setdefault(match.group(1), set()).add(match.group(2))
    figures = {}
    for name in names:
        if name not in printed:
            fail(f"{path}: no line '{name} = ...'")
        if len(printed[name]) > 1:
            fail(f"{path}: {name} is printed with different values")
        figures[name] = number(printed[name].pop(), f"{path}: {name}")
    return figures


def read_values(path):
    columns = ["row", "where", "value", "unit", "netlist"]
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames != columns:
        fail(f"{path}: the header must be {','.join(columns)}")
    return list(reader)


def spec_value(values, path, row, where, unit):
    found = [entry for entry in values if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        fail(f"{path}: {len(found)} rows for {row} at '{where}', exactly one expected")
    if found[0]["unit"] != unit:
        fail(f"{path}: {row} at '{where}' is in {found[0]['unit']!r}, not {unit}")
    return number(found[0]["value"], f"{path}: {row} at '{where}'")


def netlist(folder, cells):
    path = folder / "cells.spice"
    text = read_text(path)
    extracted = []
    for cell in cells:
        match = re.search(rf"^\* {cell}(, extracted by Magic)?\n\.subckt {cell}\s", text, re.M)
        if not match:
            fail(f"{path}: no subcircuit {cell}")
        if match.group(1):
            extracted.append(cell)
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted layout"
    fail(f"{path}: only {', '.join(extracted)} of {', '.join(cells)} are extracted")


def load(model_dir, spec_dir):
    data = {"model": {}, "bursts": [], "mixer": {}}
    values_path = spec_dir / "values.csv"
    values = read_values(values_path)

    # model benches
    for corner in CORNERS:
        folder = model_dir / "model" / corner
        data["model"][corner] = {
            "margin": read_table(folder / "margin.csv", ["vin_pk_mv", "margin_mv"]),
            "response": read_table(
                folder / "response.csv",
                ["frequency_hz", "if1_gain", "if2_gain", "if1_model", "if2_model"],
            ),
            "detector": read_table(folder / "detector.csv", ["pins_pk_mv", "det_ref_mv", "model_det_ref_mv"]),
            "if1": netlist(folder, ["kw_if1"]),
            "if2": netlist(folder, ["kw_if2"]),
            "det": netlist(folder, ["kw_det"]),
        }

    # conversion gain
    for corner in CORNERS:
        folder = spec_dir / "mixer" / corner
        gain = spec_value(values, values_path, "mixer_gain", corner, "dB")
        droop = spec_value(values, values_path, "mixer_lo_droop", corner, "dB")
        # the droop in values.csv is unsigned, and the gain at 0.7 VDD comes from the bench's own log
        log = log_figures(folder / "run.log", ["conv_gain_db", "conv_gain_low_db"])
        if abs(log["conv_gain_db"] - gain) > 1e-3 or abs(abs(gain - log["conv_gain_low_db"]) - droop) > 1e-3:
            fail(f"{folder / 'run.log'} does not match {values_path} at {corner}")
        data["mixer"][corner] = {
            "gain_db": gain,
            "gain_low_db": log["conv_gain_low_db"],
            "netlist": netlist(folder, CORE),
        }

    # whole receiver
    for corner, vin_pk in BURSTS:
        folder = spec_dir / "rx_burst" / f"{corner}_vin_pk_{vin_pk}"
        figures = log_figures(folder / "run.log", ["margin_mv", "supply_mw", "vdd_level"])
        data["bursts"].append({
            "corner": corner,
            "vin_pk_mv": vin_pk * 1e3,
            "margin_mv": figures["margin_mv"],
            "supply_ua": figures["supply_mw"] / figures["vdd_level"] * 1e3,
            "vdd": figures["vdd_level"],
            "netlist": netlist(folder, CORE),
        })
    return data


def one_netlist(entries, what):
    names = {entry["netlist"] for entry in entries}
    if len(names) != 1:
        fail(f"the {what} runs mix netlists ({', '.join(sorted(names))})")
    return names.pop()


# plots

def core_words(source):
    return "extracted layout of the core" if source == "extracted layout" else source


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, layout="constrained")
    return figure, axes


def corner_handles():
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]


def conversion_gain(data):
    figure, axes = new_figure()
    source = one_netlist(data["mixer"].values(), "mixer")
    levels = [1.0, 0.7]
    for corner in CORNERS:
        mixer = data["mixer"][corner]
        gains = [mixer["gain_db"], mixer["gain_low_db"]]
        axes.plot(levels, gains, "o-", color=COLOURS[corner], label=corner)
        for level, gain, offset in zip(levels, gains, [(6, -3), (-30, -3)]):
            axes.annotate(f"{gain:.2f}", (level, gain), textcoords="offset points", xytext=offset,
                          fontsize=8, color=COLOURS[corner])
    axes.set_xlim(0.62, 1.08)
    axes.set_xticks(levels)
    axes.set_xlabel("LO high level (fraction of VDD)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(f"Mixer conversion gain at 20 MHz IF, {source}")
    axes.grid(True, alpha=0.3)
    axes.legend(title="corner")
    return figure


def if_response(data):
    figure, panels = new_figure(2)
    for axes, stage in zip(panels, ["if1", "if2"]):
        sources = {data["model"][corner][stage] for corner in CORNERS}
        if len(sources) != 1:
            fail(f"kw_{stage} is simulated from different netlists at different corners")
        for corner in CORNERS:
            response = data["model"][corner]["response"]
            frequency = response["frequency_hz"]
            inside = [i for i, f in enumerate(frequency) if F_RANGE[0] <= f <= F_RANGE[1]]
            if not inside or frequency[inside[0]] > F_RANGE[0] * 1.2 or frequency[inside[-1]] < F_RANGE[1] / 1.2:
                fail(f"the response at {corner} does not span 100 kHz to 1 GHz")
            span = [frequency[i] for i in inside]
            transistor = [20 * math.log10(response[f"{stage}_gain"][i]) for i in inside]
            model = [20 * math.log10(response[f"{stage}_model"][i]) for i in inside]
            axes.semilogx(span, transistor, color=COLOURS[corner])
            axes.semilogx(span, model, "--", color=COLOURS[corner])
            axes.plot(F_IF, log_interpolate(span, transistor, F_IF), "o", color=COLOURS[corner], markersize=5)
        axes.set_xlim(*F_RANGE)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title(f"kw_{stage}, {sources.pop()}", fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("Gain (dB)")
    styles = [
        Line2D([], [], color="grey", label="transistors"),
        Line2D([], [], color="grey", linestyle="--", label="model"),
        Line2D([], [], color="grey", marker="o", linestyle="", label="20 MHz"),
    ]
    panels[1].legend(handles=corner_handles() + styles, fontsize=8, loc="lower center")
    figure.suptitle("IF stage gain, loaded in the chain")
    return figure


def log_interpolate(frequency, gain, target):
    for i in range(len(frequency) - 1):
        if frequency[i] <= target <= frequency[i + 1]:
            weight = math.log(target / frequency[i]) / math.log(frequency[i + 1] / frequency[i])
            return gain[i] + weight * (gain[i + 1] - gain[i])
    fail(f"the response does not reach {target:g} Hz")


def detector(data):
    figure, axes = new_figure()
    sources = {data["model"][corner]["det"] for corner in CORNERS}
    if len(sources) != 1:
        fail("kw_det is simulated from different netlists at different corners")
    source = sources.pop()
    for corner in CORNERS:
        table = data["model"][corner]["detector"]
        axes.plot(table["pins_pk_mv"], table["model_det_ref_mv"], "-", color=COLOURS[corner])
        axes.plot(table["pins_pk_mv"], table["det_ref_mv"], "o", color=COLOURS[corner], markersize=5)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("Peak differential amplitude at kw_det pins, 20 MHz (mV)")
    axes.set_ylabel("DET - REF (mV)")
    axes.set_title("Detector transfer")
    axes.grid(True, alpha=0.3)
    styles = [
        Line2D([], [], color="grey", marker="o", linestyle="", label=f"kw_det {source}"),
        Line2D([], [], color="grey", label="model"),
    ]
    axes.legend(handles=corner_handles() + styles, fontsize=8)
    return figure


def margin(data):
    figure, axes = new_figure()
    source = one_netlist(data["bursts"], "rx_burst")
    for corner in CORNERS:
        table = data["model"][corner]["margin"]
        axes.semilogx(table["vin_pk_mv"], table["margin_mv"], "-", color=COLOURS[corner])
    for burst in data["bursts"]:
        axes.plot(burst["vin_pk_mv"], burst["margin_mv"], "s", color=COLOURS[burst["corner"]],
                  markersize=7, markeredgecolor="black")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlim(*VIN_RANGE_MV)
    axes.set_xticks([0.3, 0.5, 1, 2, 3, 5, 10])
    axes.set_xticklabels(["0.3", "0.5", "1", "2", "3", "5", "10"])
    axes.set_xlabel("Carrier peak amplitude at the mixer input (mV)")
    axes.set_ylabel("Least slicer margin, 1011 burst (mV)")
    axes.set_title("Slicer margin against carrier amplitude")
    axes.grid(True, which="both", alpha=0.3)
    styles = [
        Line2D([], [], color="grey", label="model, noiseless"),
        Line2D([], [], color="grey", marker="s", markeredgecolor="black", linestyle="",
               label=f"transistors, {core_words(source)}"),
    ]
    axes.legend(handles=corner_handles() + styles, fontsize=8, loc="lower right")
    return figure


def supply(data):
    figure, axes = new_figure()
    source = one_netlist(data["bursts"], "rx_burst")
    labels = [f"{burst['corner']}, {burst['vin_pk_mv']:g} mV\n{burst['vdd']:.1f} V" for burst in data["bursts"]]
    currents = [burst["supply_ua"] for burst in data["bursts"]]
    bars = axes.bar(labels, currents, color=[COLOURS[burst["corner"]] for burst in data["bursts"]], width=0.6)
    axes.bar_label(bars, fmt="%.0f", fontsize=9)
    axes.set_ylim(0, max(currents) * 1.15)
    axes.set_ylabel("Supply current (uA)")
    axes.set_title(f"Receiver supply current, transistors, {core_words(source)}", fontsize=10)
    axes.grid(True, axis="y", alpha=0.3)
    return figure


PLOTS = {
    "conversion_gain": conversion_gain,
    "if_response": if_response,
    "detector": detector,
    "margin": margin,
    "supply": supply,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/receiver", help="signoff run folder")
    parser.add_argument("--model", help="folder holding model/ (default RUN/spec)")
    parser.add_argument("--spec", help="folder holding values.csv, mixer/ and rx_burst/ (default RUN/spec)")
    arguments = parser.parse_args()
    spec_dir = Path(arguments.run) / "spec"
    model_dir = Path(arguments.model) if arguments.model else spec_dir
    if arguments.spec:
        spec_dir = Path(arguments.spec)
    for folder in [model_dir / "model", spec_dir / "rx_burst"]:
        if not folder.is_dir():
            fail(f"{folder} is missing (run signoff run signoff/receiver.toml first)")
    data = load(model_dir, spec_dir)

    # every figure is drawn before any file is written, so a failure leaves the old set whole
    figures = {name: draw(data) for name, draw in PLOTS.items()}
    OUTPUT.mkdir(exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(OUTPUT / f"{name}.png", dpi=DPI, pil_kwargs={"optimize": True})
        plt.close(figure)
        print(OUTPUT / f"{name}.png")


if __name__ == "__main__":
    main()
