# Long records outside CI

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from schtill import model

LOW_LIMIT = 1.164
HIGH_LIMIT = 1.236
DRAWN = "schtill_ea, schtill_ccfb, schtill_comp and schtill_pass from their extracted layouts (capacitance only), schtill_bias and schtill_div from their schematics"
SAMPLE = re.compile(r"^(\S+) vdd=([0-9.]+) sample (\d+)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^param_(\w+)\s*=\s*(\S+)\s*$")
HEADER_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
HEADER_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODEL_INSTANCE = "nldo vin 0 en vref vout vout fb fb schtill_model"
MODEL_SIM = "signoff sim signoff/schtill.toml model --corner C"
# The model bench leaves the enable shape, the shutdown pull-up and the rails at their defaults
UNFITTED = ("ven_trip", "ven_width", "gpull", "grail", "vrail")

# Supply-rejection spectra
DECADES = (1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
PSR_LOADS = (10, 0)
PSR_POINTS_PER_DECADE = 20
PSR_MIN_POINTS_PER_DECADE = 10
PSR_BENCH = "psr_spectrum"
PSR_CONFIG_NAME = "schtill_records"

# Burst loads: each row ramps the block's current to a new level (time in us, current in mA, edge in ns)
SYNTHESIZER = ((20, 3, 1000), (330, 0, 500))
LNA = ((60, 7, 100), (100, 0, 100), (130, 7, 300), (150, 0, 1000), (175, 7, 100), (182, 0, 100),
       (200, 7, 200), (260, 0, 100), (300, 7, 1000), (360, 0, 100), (380, 7, 100), (395, 0, 100))
BURST_BLOCKS = (("synthesizer", SYNTHESIZER), ("lna", LNA))
BURST_STOP_US = 420
SETTLE_BAND = 0.01
FINAL_WINDOW_US = 1.0


class RecordError(Exception):
    pass


def commit_label(root="."):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        # Leave out the records themselves, which one target rewrites before the next one reads the commit
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}")
    return head + (" with local changes" if dirty else "")


# Read the mismatch samples of the dc bench
def read_samples(path, corner):
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing")
    samples = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in ("vout_mismatch_min", "vout_mismatch_max"):
                continue
            match = SAMPLE.match(line["where"].strip())
            if not match:
                raise RecordError(f"{path}: cannot read the condition '{line['where']}'")
            if match.group(1) != corner:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: '{line['value']}' is not a number")
            if not math.isfinite(value):
                raise RecordError(f"{path}: {line['row']} at {line['where']} is {value}")
            key = (float(match.group(2)), int(match.group(3)))
            samples.setdefault(key, {})[line["row"]] = value
    return samples


def summarise(samples, expected):
    supplies = sorted({vdd for vdd, _ in samples})
    if not supplies:
        raise RecordError("no mismatch sample was found")
    rows = []
    for vdd in supplies:
        lows, highs = [], []
        for (supply, number), values in sorted(samples.items()):
            if supply != vdd:
                continue
            if set(values) != {"vout_mismatch_min", "vout_mismatch_max"}:
                raise RecordError(f"sample {number} at {vdd} V lacks a figure")
            lows.append((values["vout_mismatch_min"], number))
            highs.append((values["vout_mismatch_max"], number))
        if len(lows) != expected:
            raise RecordError(f"{len(lows)} samples at {vdd} V, {expected} expected")
        centres = [(low + high) / 2 for (low, _), (high, _) in zip(lows, highs)]
        mean = sum(centres) / len(centres)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in centres) / (len(centres) - 1))
        lowest, highest = min(lows), max(highs)
        outside = sum(1 for (low, _), (high, _) in zip(lows, highs) if low < LOW_LIMIT or high > HIGH_LIMIT)
        rows.append({"vdd": vdd, "samples": len(lows), "mean": mean, "sigma": sigma,
                     "lowest": lowest, "highest": highest, "outside": outside})
    return rows


def mismatch_text(rows, command, commit, corner):
    lines = [f"# Output spread over mismatch at {corner}", "",
             f"- command: `{command}`",
             f"- commit: {commit}",
             f"- view: transistors, {DRAWN}",
             f"- limits: {LOW_LIMIT} to {HIGH_LIMIT} V over 0 to 10 mA (specification, row 1)", "",
             "The centre is the mean of each sample's lowest and highest output over the load sweep.", "",
             "| VIN | samples | mean centre | sigma | lowest output (sample) | highest output (sample) | samples outside |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['vdd']:.1f} V | {row['samples']} | {row['mean']:.4f} V | {row['sigma'] * 1e3:.2f} mV | "
                     f"{row['lowest'][0]:.4f} V ({row['lowest'][1]}) | {row['highest'][0]:.4f} V ({row['highest'][1]}) | {row['outside']} |")
    return "\n".join(lines) + "\n"


def failure_text(title, command, commit, reason):
    return "\n".join([f"# {title}", "", f"- command: `{command}`", f"- commit: {commit}", "",
                      f"FAILED: {reason}", ""])


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: the value is {value}")
    return value


def read_text(path, what):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing, so there is no {what}")
    with open(path) as handle:
        return handle.read()


def check_vout(value, where):
    if not LOW_LIMIT <= value <= HIGH_LIMIT:
        raise RecordError(f"VOUT is {value:.4f} V {where}, so the regulator does not regulate")


# Model fits

@dataclass
class Fit:
    corner: str
    directory: str
    parameters: dict
    conditions: dict

    @property
    def label(self):
        return f"{self.corner} ({self.conditions['vdd']:g} V, {self.conditions['temp']:g} C)"


def fit_parameters(text, where="the model bench's log"):
    values = {}
    for line in text.splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            values[match.group(1)] = number(match.group(2), f"{where}, param_{match.group(1)}")
    with open(model.MODEL_SOURCE) as handle:
        declared = set(re.findall(r"parameter real (\w+)", handle.read()))
    missing = sorted(declared - set(UNFITTED) - set(values))
    if missing:
        raise RecordError(f"{where} gives no {', '.join('param_' + name for name in missing)}")
    unknown = sorted(set(values) - declared)
    if unknown:
        raise RecordError(f"{where} gives {', '.join('param_' + name for name in unknown)}, which the model does not declare")
    return values


def header_conditions(text, where="the header"):
    values = {name: number(value, f"{where}, {name}") for name, value in HEADER_PARAMETER.findall(text)}
    temp = HEADER_TEMP.search(text)
    if temp:
        values["temp"] = number(temp.group(1), f"{where}, .temp")
    missing = [name for name in ("vdd", "vref", "ven", "temp") if name not in values]
    if missing:
        raise RecordError(f"{where} sets no {', '.join(missing)}")
    return values


def fit_failure(directory):
    # Take the model bench's own last message, else the last line that signoff printed
    for name, prefix in (("command.log", "model: "), ("signoff.log", "")):
        path = os.path.join(directory, name)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and line.startswith(prefix)]
        if lines:
            return lines[-1][len(prefix):]
    return "no log was left"


def read_fit(directory, corner):
    status_text = read_text(os.path.join(directory, "status"), f"fit at {corner}").strip()
    try:
        status = int(status_text)
    except ValueError:
        raise RecordError(f"{directory}/status holds '{status_text}', not an exit status") from None
    if status:
        raise RecordError(f"the model bench failed at {corner} (status {status}): {fit_failure(directory)}")
    for name in ("cells.spice", "schtill_ldo.osdi"):
        if not os.path.isfile(os.path.join(directory, name)):
            raise RecordError(f"{directory}/{name} is missing, so the fit at {corner} cannot be simulated")
    parameters = fit_parameters(read_text(os.path.join(directory, "command.log"), f"fit at {corner}"),
                                f"the model bench's log at {corner}")
    conditions = header_conditions(read_text(os.path.join(directory, "header.spice"), f"header at {corner}"),
                                   f"the header at {corner}")
    return Fit(corner, directory, parameters, conditions)


def model_run(fit, directory):
    os.makedirs(directory, exist_ok=True)
    model.write_spiceinit(directory, [os.path.join(os.path.abspath(fit.directory), "schtill_ldo.osdi")])
    conditions = fit.conditions
    return model.Run(directory, os.path.abspath(os.path.join(fit.directory, "header.spice")),
                     os.path.abspath(os.path.join(fit.directory, "cells.spice")), fit.corner,
                     conditions["vdd"], conditions["temp"], conditions["vref"], conditions["ven"])


def run_model_deck(fit, directory, name, deck):
    try:
        return model.run_decks([(directory, name, deck)])[name]
    except model.ModelError as error:
        raise RecordError(str(error)) from None


# Supply-rejection spectra

def decade_label(hertz):
    for scale, unit in ((1e6, "mhz"), (1e3, "khz"), (1.0, "hz")):
        if hertz >= scale:
            return f"{hertz / scale:g}{unit}"
    raise RecordError(f"no label for {hertz} Hz")


def transistor_figure(load, hertz):
    return f"psr_{load}ma_{decade_label(hertz)}_db"


def psr_bench_deck(bench_path, deck_dir):
    # Keep the psr bench's circuit as it is and replace its control block
    text = read_text(bench_path, "psr bench")
    circuit, marker, _ = text.partition("\n.control")
    if not marker:
        raise RecordError(f"{bench_path} has no .control block")
    lines = circuit.rstrip().splitlines()
    for start in ("rload vout 0 120", "xcload vout 0 cap_cmim", "vin vin 0 dc {vdd} ac 1"):
        if not any(line.startswith(start) for line in lines):
            raise RecordError(f"{bench_path} no longer has '{start}', so the spectrum would not be the psr bench's")

    # Resolve the includes from the new deck's folder
    bench_dir = os.path.dirname(os.path.abspath(bench_path))
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            lines[index] = f".include {os.path.relpath(os.path.join(bench_dir, fields[1]), os.path.abspath(deck_dir))}"
    lines[0] = "schtill psr spectrum: supply rejection from 10 Hz to 100 MHz at 10 mA and no load"

    control = [".control",
               "* operating point by a 100 us transient from the full supply, as in the psr bench",
               "optran 0 0 0 10n 100u 0",
               "save v(vout)"]
    for load in PSR_LOADS:
        if load == 0:
            control += ["", "* lift the load resistor, so the divider alone loads VOUT", "alter rload = 1e12"]
        control += ["op", f"let vout_{load}ma_v = v(vout)", f"print vout_{load}ma_v",
                    f"if (vout_{load}ma_v lt {LOW_LIMIT}) or (vout_{load}ma_v gt {HIGH_LIMIT})",
                    f"  echo \"Error: VOUT is outside {LOW_LIMIT} to {HIGH_LIMIT} V at the operating point, {load} mA\"",
                    "end", "ac dec 10 10 100meg"]
        for hertz in DECADES:
            gain = f"gain_{load}ma_{decade_label(hertz)}"
            control += [f"meas ac {gain} find vdb(vout) at={hertz:g}", f"let {transistor_figure(load, hertz)} = -{gain}"]
        control.append("print " + " ".join(transistor_figure(load, hertz) for hertz in DECADES))
    control += [".endc", "", ".end", ""]
    return "\n".join(lines + [""] + control)


def psr_config(deck_path):
    return "\n".join([
        "# Sign-off's cells and views with the supply-rejection spectrum bench added",
        'include = "signoff/schtill.toml"',
        f'name = "{PSR_CONFIG_NAME}"', "",
        "[[bench]]", f'name = "{PSR_BENCH}"', f'deck = "{deck_path}"', ""])


def read_transistor_psr(path):
    text = read_text(path, "transistor run log")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    spectra = {}
    for load in PSR_LOADS:
        name = f"vout_{load}ma_v"
        if name not in values:
            raise RecordError(f"{path} prints no {name}")
        check_vout(number(values[name], f"{path}, {name}"), f"at {load} mA on the transistors")
        rejection = []
        for hertz in DECADES:
            name = transistor_figure(load, hertz)
            if name not in values:
                raise RecordError(f"{path} prints no {name}")
            rejection.append(number(values[name], f"{path}, {name}"))
        spectra[load] = (np.array(DECADES), np.array(rejection))
    return spectra


def read_spectrum(path):
    try:
        data = model.read_table(path, 3)
    except model.ModelError as error:
        raise RecordError(str(error)) from None
    frequency = data[:, 0]
    gain = np.hypot(data[:, 1], data[:, 2])
    if np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the frequencies do not rise")
    if frequency[0] > DECADES[0] * 1.001 or frequency[-1] < DECADES[-1] * 0.999:
        raise RecordError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not {DECADES[0]:g} to {DECADES[-1]:g} Hz")
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) < PSR_MIN_POINTS_PER_DECADE * decades:
        raise RecordError(f"{path}: {len(frequency)} points over {decades:.1f} decades")
    if np.any(gain <= 0):
        raise RecordError(f"{path}: the output has no ripple at some frequency")
    return frequency, -20.0 * np.log10(gain)


def simulate_psr(fit, directory):
    run = model_run(fit, directory)
    deck = model.psr_spectrum_deck(run, MODEL_INSTANCE, model.model_card(fit.parameters), PSR_POINTS_PER_DECADE)
    values = model.printed(run_model_deck(fit, directory, PSR_BENCH, deck))
    spectra = {}
    for load in PSR_LOADS:
        name = f"vout_{load}ma"
        if name not in values:
            raise RecordError(f"the model's spectrum run at {fit.corner} prints no {name}")
        check_vout(number(values[name], name), f"at {load} mA on the model at {fit.corner}")
        spectra[load] = read_spectrum(os.path.join(directory, f"psr_{load}ma.dat"))
    return spectra


def at_decades(spectrum):
    frequency, rejection = spectrum
    return np.interp(np.log10(DECADES), np.log10(frequency), rejection)


def lowest_rejection(spectra, load):
    # spectra maps a name (corner or view) to its spectra by load
    worst = None
    for name, by_load in spectra.items():
        frequency, rejection = by_load[load]
        index = int(np.argmin(rejection))
        if worst is None or rejection[index] < worst[0]:
            worst = (float(rejection[index]), name, float(frequency[index]))
    if worst is None:
        raise RecordError("no spectrum to search")
    return worst


def largest_difference(model_spectrum, transistor_spectrum):
    difference = at_decades(model_spectrum) - at_decades(transistor_spectrum)
    index = int(np.argmax(np.abs(difference)))
    return float(difference[index]), DECADES[index]


def frequency_text(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if hertz >= scale:
            return f"{hertz / scale:.3g} {unit}"
    return f"{hertz:.3g} Hz"


def load_text(load):
    return "no load" if load == 0 else f"{load} mA"


def psr_findings(model_spectra, transistor_spectra):
    sentences = []
    for load in PSR_LOADS:
        if not model_spectra:
            break
        value, corner, hertz = lowest_rejection(model_spectra, load)
        at_10k = {corner: float(np.interp(4.0, np.log10(spectra[load][0]), spectra[load][1]))
                  for corner, spectra in model_spectra.items()}
        low_corner = min(at_10k, key=at_10k.get)
        sentences.append(f"At {load_text(load)} the model's rejection is lowest at {corner}, {value:.1f} dB at "
                         f"{frequency_text(hertz)}, and at 10 kHz it ranges from {at_10k[low_corner]:.1f} dB "
                         f"({low_corner}) to {max(at_10k.values()):.1f} dB.")
    if transistor_spectra and "tt" in model_spectra:
        parts = []
        for load in PSR_LOADS:
            difference, hertz = largest_difference(model_spectra["tt"][load], transistor_spectra[load])
            parts.append(f"{abs(difference):.1f} dB at {load_text(load)} (the model {'higher' if difference > 0 else 'lower'}, "
                         f"at {frequency_text(hertz)})")
        sentences.append("At tt the model's largest difference from the transistors over the decades from 10 Hz "
                         f"to 100 MHz is {' and '.join(parts)}.")
    return " ".join(sentences)


def psr_rows(model_spectra, transistor_spectra):
    rows = []
    for corner, spectra in model_spectra.items():
        for load in PSR_LOADS:
            for hertz, rejection in zip(*spectra[load]):
                rows.append(("model", corner, load, hertz, rejection))
    for load in PSR_LOADS:
        for hertz, rejection in zip(*transistor_spectra.get(load, ((), ()))):
            rows.append(("transistors", "tt", load, hertz, rejection))
    return rows


def write_psr_csv(path, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["view", "corner", "load_ma", "frequency_hz", "psr_db"])
        for view, corner, load, hertz, rejection in rows:
            writer.writerow([view, corner, load, f"{hertz:.6g}", f"{rejection:.3f}"])


def psr_text(fits, model_spectra, transistor_spectra, failures, command, commit, csv_path):
    lines = ["# Supply-rejection spectra", "",
             f"- command: `{command}`",
             f"- commit: {commit}",
             f"- model: model/schtill_ldo.va with the parameters that `{MODEL_SIM}` fits at each corner, "
             f"simulated by `python3 -m schtill.records psr` in ngspice",
             f"- transistors at tt: `signoff sim build/records/{PSR_CONFIG_NAME}.toml {PSR_BENCH} --corner tt`, "
             f"{DRAWN}",
             f"- data: {csv_path} is generated by `python3 -m schtill.records psr` and holds every point", "",
             "Rejection is the gain from VIN to VOUT in dB with its sign changed, at each corner's own supply. "
             "Both views use the psr bench's circuit and its 100 us transient for the operating point, except the model "
             "at no load, whose operating point comes from Newton and is checked for regulation. "
             "The 10 mA load is the bench's rload of 120 Ohm, and for no load rload is set to 1 TOhm, so the divider alone "
             "loads VOUT. VOUT carries the bench's 100 pF of cap_cmim (258.2 x 258.2 um). "
             f"The model is swept at {PSR_POINTS_PER_DECADE} points per decade and the transistors at 10 per decade, "
             "and the tables give the decades. "
             "The transistors' bench is a copy of benches/psr.sp with a wider sweep and both loads, "
             f"written with its configuration by `python3 -m schtill.records psr-bench`.", ""]
    if failures:
        lines += ["## Failures", ""] + [f"FAILED: {failure}" for failure in failures] + [""]
    findings = psr_findings(model_spectra, transistor_spectra) if model_spectra else ""
    if findings:
        lines += ["## Result", "", findings, ""]
    for corner in CORNERS:
        if corner not in model_spectra:
            continue
        lines += [f"## {fits[corner].label}", ""]
        model_points = {load: at_decades(model_spectra[corner][load]) for load in PSR_LOADS}
        if corner == "tt" and transistor_spectra:
            lines += ["| frequency | model, 10 mA | transistors, 10 mA | model, no load | transistors, no load |",
                      "|---|---|---|---|---|"]
            for index, hertz in enumerate(DECADES):
                cells = []
                for load in PSR_LOADS:
                    cells += [f"{model_points[load][index]:.1f} dB", f"{transistor_spectra[load][1][index]:.1f} dB"]
                lines.append(f"| {frequency_text(hertz)} | " + " | ".join(cells) + " |")
        else:
            lines += ["| frequency | model, 10 mA | model, no load |", "|---|---|---|"]
            for index, hertz in enumerate(DECADES):
                lines.append(f"| {frequency_text(hertz)} | {model_points[10][index]:.1f} dB | {model_points[0][index]:.1f} dB |")
        lines.append("")
    return "\n".join(lines)


# Burst loads

@dataclass
class Edge:
    number: int
    block: str
    time_us: float
    load_from: float
    load_to: float
    edge_ns: float


def burst_edges(blocks=BURST_BLOCKS):
    events = []
    for block, rows in blocks:
        level = 0.0
        for time_us, current, edge_ns in rows:
            events.append((time_us, block, level, current, edge_ns))
            level = current
    events.sort()
    edges, levels = [], {block: 0.0 for block, _ in blocks}
    for index, (time_us, block, before, after, edge_ns) in enumerate(events, 1):
        total = sum(levels.values())
        levels[block] = after
        edges.append(Edge(index, block, time_us, total, sum(levels.values()), edge_ns))
    for first, second in zip(edges, edges[1:]):
        if first.time_us + first.edge_ns * 1e-3 >= second.time_us:
            raise RecordError(f"edge {first.number} runs into edge {second.number}")
    return edges


def burst_sources(blocks=BURST_BLOCKS):
    sources = []
    for block, rows in blocks:
        points, level = [(0.0, 0.0)], 0.0
        for time_us, current, edge_ns in rows:
            points += [(time_us, level), (time_us + edge_ns * 1e-3, current)]
            level = current
        sources.append((block, points))
    return sources


def mean_over(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise RecordError(f"fewer than two samples from {start * 1e6:g} to {stop * 1e6:g} us")
    t, v = time[keep], values[keep]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (t[-1] - t[0]))


def edge_figures(time, vout, edges, stop_us, finals):
    # Deviation from the settled output at the new load and settling to 1% of it, for each edge up to the next
    figures = []
    for index, edge in enumerate(edges):
        start = edge.time_us * 1e-6
        end = (edges[index + 1].time_us if index + 1 < len(edges) else stop_us) * 1e-6
        if edge.load_to not in finals:
            raise RecordError(f"no settled output at {edge.load_to:g} mA")
        final = finals[edge.load_to]

        # Stop at the first edge that the regulator does not recover from
        level = mean_over(time, vout, end - FINAL_WINDOW_US * 1e-6, end)
        if not LOW_LIMIT <= level <= HIGH_LIMIT:
            return figures, (f"VOUT ends at {level:.4g} V after {edge_text(edge)}, so the regulator does not regulate "
                             "from there on and the later edges are not judged")
        keep = (time >= start) & (time < end)
        t, error = time[keep], vout[keep] - final
        worst = int(np.argmax(np.abs(error)))
        band = SETTLE_BAND * final
        outside = np.flatnonzero(np.abs(error) > band)
        if len(outside) == 0:
            settle = 0.0
        elif outside[-1] + 1 >= len(t):
            settle = None
        else:
            # Interpolate the last exit from the band
            last = outside[-1]
            above, below = abs(error[last]) - band, band - abs(error[last + 1])
            crossing = t[last] + (t[last + 1] - t[last]) * above / (above + below)
            settle = (crossing - start) * 1e6
        figures.append({"edge": edge, "final_v": final, "deviation_mv": float(error[worst]) * 1e3, "settle_us": settle})
    return figures, None


def read_burst(path, stop_us):
    try:
        data = model.read_table(path, 2)
    except model.ModelError as error:
        raise RecordError(str(error)) from None
    time, vout = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: the times do not rise")
    if time[-1] < stop_us * 1e-6 * 0.999:
        raise RecordError(f"{path}: the run ends at {time[-1] * 1e6:.3g} us, before {stop_us:g} us")
    return time, vout


def simulate_burst(fit, directory):
    run = model_run(fit, directory)
    edges = burst_edges()
    levels = sorted({edge.load_to for edge in edges} | {0})
    deck = model.burst_deck(run, MODEL_INSTANCE, burst_sources(), BURST_STOP_US, levels, model.model_card(fit.parameters))
    values = model.printed(run_model_deck(fit, directory, "burst", deck))
    finals = {}
    for level in levels:
        name = model.level_name(level)
        if name not in values:
            raise RecordError(f"the model's burst run at {fit.corner} prints no {name}")
        finals[level] = number(values[name], name)
        check_vout(finals[level], f"at {level:g} mA on the model at {fit.corner}")
    if "vout_dc" not in values:
        raise RecordError(f"the model's burst run at {fit.corner} prints no operating point")
    check_vout(number(values["vout_dc"], "vout_dc"), f"at the start of the model's burst run at {fit.corner}")
    time, vout = read_burst(os.path.join(directory, "burst.dat"), BURST_STOP_US)
    return edge_figures(time, vout, edges, BURST_STOP_US, finals)


def worst_deviation(figures):
    return max(figures, key=lambda figure: abs(figure["deviation_mv"]))


def slowest_settling(figures):
    # An edge that does not settle before the next one counts as the slowest
    return max(figures, key=lambda figure: math.inf if figure["settle_us"] is None else figure["settle_us"])


def settle_text(value):
    return "does not settle before the next edge" if value is None else f"{value:.2f} us"


def edge_text(edge):
    return f"edge {edge.number} at {edge.time_us:g} us ({edge.load_from:g} to {edge.load_to:g} mA, {edge.edge_ns:g} ns)"


def burst_findings(results):
    worst = [(corner, worst_deviation(figures)) for corner, figures in results.items()]
    corner, figure = max(worst, key=lambda pair: abs(pair[1]["deviation_mv"]))
    slow = [(corner, slowest_settling(figures)) for corner, figures in results.items()]
    slow_corner, slow_figure = max(slow, key=lambda pair: math.inf if pair[1]["settle_us"] is None else pair[1]["settle_us"])
    unsettled = sum(1 for figures in results.values() for entry in figures if entry["settle_us"] is None)
    sentences = [f"The largest deviation is {figure['deviation_mv']:.1f} mV at {corner}, on {edge_text(figure['edge'])}."]
    if slow_figure["settle_us"] is None:
        sentences.append(f"At {slow_corner} {edge_text(slow_figure['edge'])} does not settle to 1% before the next edge, "
                         f"and {unsettled} edges over all corners do not.")
    else:
        sentences.append(f"Every edge judged settles to 1% before the next one, the slowest in {slow_figure['settle_us']:.2f} us "
                         f"at {slow_corner} on {edge_text(slow_figure['edge'])}.")
    return " ".join(sentences)


def burst_rows(results):
    rows = []
    for corner, figures in results.items():
        for figure in figures:
            edge = figure["edge"]
            settle = "" if figure["settle_us"] is None else f"{figure['settle_us']:.3f}"
            rows.append([corner, edge.number, f"{edge.time_us:g}", f"{edge.load_from:g}", f"{edge.load_to:g}",
                         f"{edge.edge_ns:g}", f"{figure['deviation_mv']:.2f}", settle])
    return rows


def write_burst_csv(path, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "edge", "time_us", "load_from_ma", "load_to_ma", "edge_ns", "deviation_mv", "settle_us"])
        writer.writerows(rows)


def burst_text(fits, results, failures, command, commit, csv_path):
    lines = ["# Burst loads on the model", "",
             f"- command: `{command}`",
             f"- commit: {commit}",
             f"- view: model/schtill_ldo.va with the parameters that `{MODEL_SIM}` fits at each corner, "
             "simulated by `python3 -m schtill.records burst` in ngspice",
             f"- data: {csv_path} is generated by `python3 -m schtill.records burst` and holds every edge", "",
             "The synthesizer and the LNA draw their currents from VOUT through PWL sources, with the bench's "
             "supply, reference, enable and 100 pF of cap_cmim at each corner's own supply. The transient starts "
             f"from the model's operating point at no load and runs for {BURST_STOP_US} us with steps of at most 5 ns. "
             "Each edge is judged from its start to the start of the next edge. The final "
             "value is the model's operating point at the load after the edge, the deviation is the output's largest "
             "distance from it, and the settling time ends at the last exit from a band of 1% of the final value. "
             "An edge whose output is still outside that band at the next edge does not settle, and its settle_us "
             "is left empty in the data. The operating points come from Newton and are checked for regulation. "
             "A settling time of 0 means that the output stays within the band.", "",
             "Note that the model's stages are linear about their working point between soft rails at VIN and GND, "
             "so they cannot slew, and on the fastest edges its deviation can read lower than the transistors' would.", "",
             "## Sequence", "",
             "Each row ramps the block's current to the new level over the edge time.", "",
             "| block | time | current | edge |", "|---|---|---|---|"]
    for block, rows in BURST_BLOCKS:
        for time_us, current, edge_ns in rows:
            lines.append(f"| {block} | {time_us:g} us | {current:g} mA | {edge_ns:g} ns |")
    lines.append("")
    if failures:
        lines += ["## Failures", ""] + [f"FAILED: {failure}" for failure in failures] + [""]
    if results:
        lines += ["## Result", "", burst_findings(results), "",
                  "| corner | edges judged | worst deviation | edge | slowest settling | edge |", "|---|---|---|---|---|---|"]
        for corner, figures in results.items():
            worst, slow = worst_deviation(figures), slowest_settling(figures)
            lines.append(f"| {corner} | {len(figures)} of {len(burst_edges())} | {worst['deviation_mv']:.1f} mV | "
                         f"{worst['edge'].number} | {settle_text(slow['settle_us'])} | {slow['edge'].number} |")
        lines.append("")
    for corner, figures in results.items():
        lines += [f"## {fits[corner].label}", "",
                  "| edge | time | block | load | edge time | final value | deviation | settling to 1% |",
                  "|---|---|---|---|---|---|---|---|"]
        for figure in figures:
            edge = figure["edge"]
            lines.append(f"| {edge.number} | {edge.time_us:g} us | {edge.block} | {edge.load_from:g} to {edge.load_to:g} mA | "
                         f"{edge.edge_ns:g} ns | {figure['final_v']:.4f} V | {figure['deviation_mv']:.1f} mV | "
                         f"{settle_text(figure['settle_us'])} |")
        lines.append("")
    return "\n".join(lines)


def write_record(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"records: wrote {path}", flush=True)


def load_fits(fits_dir, corners, failures):
    fits = {}
    for corner in corners:
        print(f"records: reading the fit at {corner}", flush=True)
        try:
            fits[corner] = read_fit(os.path.join(fits_dir, corner), corner)
        except RecordError as error:
            failures.append(str(error))
    return fits


def psr_main(args, commit):
    failures = []
    fits = load_fits(args.fits, args.corners, failures)
    model_spectra = {}
    for corner, fit in fits.items():
        print(f"records: model spectrum at {corner}", flush=True)
        try:
            model_spectra[corner] = simulate_psr(fit, os.path.join(args.work, corner))
        except RecordError as error:
            failures.append(f"model at {corner}: {error}")
    transistor_spectra = {}
    print(f"records: reading {args.transistors}", flush=True)
    try:
        if args.transistor_status:
            raise RecordError(f"the simulation exited with status {args.transistor_status}")
        transistor_spectra = read_transistor_psr(args.transistors)
    except RecordError as error:
        failures.append(f"transistors at tt: {error}")
    write_psr_csv(args.csv, psr_rows(model_spectra, transistor_spectra))
    print(f"records: wrote {args.csv}", flush=True)
    text = psr_text(fits, model_spectra, transistor_spectra, failures, args.command, commit, args.csv)
    write_record(args.out, text)
    return text, 1 if failures else 0


def burst_main(args, commit):
    failures = []
    fits = load_fits(args.fits, args.corners, failures)
    results = {}
    for corner, fit in fits.items():
        print(f"records: burst sequence at {corner}", flush=True)
        try:
            figures, failure = simulate_burst(fit, os.path.join(args.work, corner))
        except RecordError as error:
            failures.append(f"model at {corner}: {error}")
            continue
        if failure:
            failures.append(f"model at {corner}: {failure}")
        if figures:
            results[corner] = figures
    write_burst_csv(args.csv, burst_rows(results))
    print(f"records: wrote {args.csv}", flush=True)
    text = burst_text(fits, results, failures, args.command, commit, args.csv)
    write_record(args.out, text)
    return text, 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m schtill.records")
    sub = parser.add_subparsers(dest="record", required=True)
    mismatch = sub.add_parser("mismatch", help="summarise a mismatch run of the dc bench")
    mismatch.add_argument("values", help="values.csv of the signoff sim run")
    mismatch.add_argument("--corner", default="tt")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--command", required=True)
    mismatch.add_argument("--status", type=int, default=0, help="exit status of the simulation")
    mismatch.add_argument("--out", required=True)

    bench = sub.add_parser("psr-bench", help="write the transistors' spectrum deck and its configuration")
    bench.add_argument("--bench", default="benches/psr.sp")
    bench.add_argument("--out-dir", required=True)

    for name, what in (("psr", "supply-rejection spectra on the model and the transistors"),
                       ("burst", "burst-load sequences on the model")):
        record = sub.add_parser(name, help=f"simulate and summarise the {what}")
        record.add_argument("--fits", required=True, help="folder with one model bench run per corner")
        record.add_argument("--corners", nargs="+", default=list(CORNERS))
        record.add_argument("--work", required=True, help="folder for the model's runs")
        record.add_argument("--command", required=True)
        record.add_argument("--out", required=True)
        record.add_argument("--csv", required=True)
        if name == "psr":
            record.add_argument("--transistors", required=True, help="run.log of the transistors' spectrum run")
            record.add_argument("--transistor-status", type=int, default=0, help="exit status of that run")
    args = parser.parse_args(argv)

    # Write the deck and configuration for signoff sim
    if args.record == "psr-bench":
        deck = os.path.join(args.out_dir, f"{PSR_BENCH}.sp")
        config = os.path.join(args.out_dir, f"{PSR_CONFIG_NAME}.toml")
        try:
            text = psr_bench_deck(args.bench, args.out_dir)
        except RecordError as error:
            print(f"records: {error}", file=sys.stderr)
            return 1
        os.makedirs(args.out_dir, exist_ok=True)
        with open(deck, "w") as handle:
            handle.write(text)
        with open(config, "w") as handle:
            handle.write(psr_config(deck))
        print(f"records: wrote {deck} and {config}", flush=True)
        return 0

    commit = commit_label()
    if args.record in ("psr", "burst"):
        text, status = (psr_main if args.record == "psr" else burst_main)(args, commit)
        print(text, end="")
        return status

    # Write the record, a failed one too
    print(f"records: reading {args.values}", flush=True)
    title = f"Output spread over mismatch at {args.corner}"
    try:
        if args.status:
            raise RecordError(f"the simulation exited with status {args.status}")
        rows = summarise(read_samples(args.values, args.corner), args.samples)
        text, status = mismatch_text(rows, args.command, commit, args.corner), 0
    except RecordError as error:
        text, status = failure_text(title, args.command, commit, error), 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    print(f"records: wrote {args.out}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
