# Typical curves for the datasheet

import argparse
import csv
import glob
import io
import math
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

PLOTS = ("pm_load", "q_load", "load_step", "startup", "psr_spectrum")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
DRAWN_CELLS = ("schtill_ea", "schtill_ccfb", "schtill_comp", "schtill_pass")

LOADS = 21
PM_LIMIT_DEG = 45.0
ZERO_LOAD_UA = 3.0
STARTUP_PEAK_V = 1.32
NO_LOAD_OHM = 1e8
FULL_LOAD_OHM = 120.0
PSR_LOAD_MA = 10.0
PSR_LIMIT_HZ = 1e4
PSR_LIMIT_DB = 36.0
PSR_COLUMNS = ["view", "corner", "load_ma", "frequency_hz", "psr_db"]
PSR_VIEWS = ("model", "transistors")

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
MAX_PNG_BYTES = 100_000
PALETTE_COLOURS = 64

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FB_NOTE = re.compile(r"^fb load (\d+): (.+)$")
CELL_TITLE = re.compile(r"^\*\s+(\w+)(, extracted by \w+)?\s*$")


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise PlotError(f"{path}: file is missing") from None
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: garbled number {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not a finite number")
    return value


def read_corners(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise PlotError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    conditions = {corner["name"]: f"{corner['vdd']:g} V, {corner['temp']:g} C" for corner in limits.get("corner", [])}
    if missing := [name for name in CORNERS if name not in conditions]:
        raise PlotError(f"{path}: no corner {', '.join(missing)}")
    return conditions


class Runs:
    # Run folders of a sign-off run, or of one signoff sim for each bench beside it

    def __init__(self, root):
        self.root = root.rstrip("/")

    def bench_root(self, bench):
        # Take one source per bench, so that no plot mixes a full run with a later sim
        full = os.path.join(self.root, "spec", bench)
        single = os.path.join(f"{self.root}.sim.{bench}", "spec", bench)
        for folder in (full, single):
            if os.path.isdir(folder):
                return folder
        raise PlotError(f"no run of bench {bench}: neither {full} nor {single} exists")

    def source(self, bench):
        folder = self.bench_root(bench)
        if folder.startswith(os.path.join(self.root, "spec")):
            return f"signoff run ({self.root})"
        return f"signoff sim, bench {bench} ({self.root}.sim.{bench})"

    def exists(self, bench):
        try:
            self.bench_root(bench)
        except PlotError:
            return False
        return True

    def folder(self, bench, point):
        folder = os.path.join(self.bench_root(bench), point)
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: no run of bench {bench} at {point}")
        return folder

    def has(self, bench, point):
        return self.exists(bench) and os.path.isdir(os.path.join(self.bench_root(bench), point))

    def points(self, bench, corner, parameter):
        # Map each value of an `at` parameter to its run folder, from names such as tt_rload_120
        found = {}
        for folder in sorted(glob.glob(os.path.join(self.bench_root(bench), f"{corner}_{parameter}_*"))):
            text = os.path.basename(folder)[len(corner) + len(parameter) + 2 :]
            try:
                found[float(text)] = folder
            except ValueError:
                continue
        return found


class Figures:
    # Figures printed as name = number, and the loop's sentences in place of a Q

    def __init__(self, folder):
        self.folder = folder
        self.values = {}
        self.fb_notes = {}
        logs = [os.path.join(folder, name) for name in ("run.log", "post.log", "command.log")]
        logs = [path for path in logs if os.path.exists(path)]
        if not logs:
            raise PlotError(f"{folder}: no run.log, post.log or command.log")

        for path in logs:
            say(f"reading {path}")
            for number, line in enumerate(read_text(path).splitlines(), 1):
                where = f"{path} line {number}"
                if line.startswith("Error:") and path.endswith("run.log"):
                    raise PlotError(f"{where}: the run reports {line.strip()!r}")
                if match := FB_NOTE.match(line):
                    self.fb_notes[int(match[1])] = match[2]
                    continue
                if match := FIGURE.match(line):
                    self.values.setdefault(match[1].lower(), []).append((match[2], where))

    def all(self, name):
        if name not in self.values:
            raise PlotError(f"{self.folder}: no figure {name} in its logs")
        return [to_number(text, where) for text, where in self.values[name]]

    def one(self, name):
        numbers = self.all(name)
        if len(set(numbers)) != 1:
            raise PlotError(f"{self.folder}: {name} is printed {len(numbers)} times with different values")
        return numbers[0]

    def has(self, name):
        return name in self.values

    def indexed(self, prefix):
        # Check the KK suffixes run from 00 to 20 with none missing and none extra
        found = sorted(int(name[len(prefix) :]) for name in self.values if re.fullmatch(rf"{prefix}\d\d", name))
        if found != list(range(LOADS)):
            extra = [kk for kk in found if kk >= LOADS]
            missing = [kk for kk in range(LOADS) if kk not in found]
            words = (f"missing {', '.join(f'{kk:02d}' for kk in missing)}" if missing else "") + (
                f" extra {', '.join(f'{kk:02d}' for kk in extra)}" if extra else ""
            )
            raise PlotError(f"{self.folder}: {prefix}KK should run from 00 to {LOADS - 1:02d}, {words.strip()}")
        return [self.one(f"{prefix}{kk:02d}") for kk in range(LOADS)]


def read_view(folder):
    # Tell extracted cells from schematic ones by the title line above each subcircuit
    path = os.path.join(folder, "cells.spice")
    lines = read_text(path).splitlines()
    extracted = {}
    for above, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            match = CELL_TITLE.match(above)
            if not match or match[1] != words[1]:
                raise PlotError(f"{path}: cannot tell whether {words[1]} is extracted, the line above it is {above!r}")
            extracted[words[1]] = bool(match[2])

    if missing := [cell for cell in DRAWN_CELLS if cell not in extracted]:
        raise PlotError(f"{path}: no subcircuit {', '.join(missing)}")
    drawn = [extracted[cell] for cell in DRAWN_CELLS]
    if all(drawn):
        return "transistors, drawn core extracted"
    if not any(drawn):
        return "transistors, schematic"
    return "transistors, " + ", ".join(cell for cell in DRAWN_CELLS if extracted[cell]) + " extracted"


def one_view(views):
    found = set(views.values())
    if len(found) != 1:
        raise PlotError("the runs mix views: " + "; ".join(f"{corner} {view}" for corner, view in views.items()))
    return found.pop()


def read_wave(path, names):
    text = read_text(path)
    if not text.endswith("\n"):
        raise PlotError(f"{path}: the file ends in the middle of a line, so the waveform is truncated")
    lines = text.splitlines()
    header = lines[0].split() if lines else []
    expected = ["time", *names]
    if [word.lower() for word in header] != expected:
        raise PlotError(f"{path}: the first line should be {' '.join(expected)!r}, found {' '.join(header)[:80]!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise PlotError(f"{path} line {number}: {len(fields)} columns where {len(expected)} are expected")
        rows.append([to_number(field, f"{path} line {number}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: the time column goes backwards")
    return {name: data[:, column] for column, name in enumerate(expected)}


def require_span(wave, start, stop, path):
    if wave["time"][0] > start or wave["time"][-1] < stop:
        raise PlotError(
            f"{path}: the waveform runs from {wave['time'][0] * 1e6:.3g} to {wave['time'][-1] * 1e6:.3g} us "
            f"and misses {start * 1e6:.3g} to {stop * 1e6:.3g} us"
        )


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)
    return figure, axes


def footer(figure, source):
    figure.text(0.01, 0.01, f"python3 -m schtill.plots, from {source}", fontsize=7, color="dimgray", ha="left", va="bottom")


def save(figure, path, source):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Store a palette image, which keeps each plot well under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "python3 -m schtill.plots (matplotlib)")
    text.add_text("Source", source)
    image.save(path, optimize=True, pnginfo=text)
    size = os.path.getsize(path)
    say(f"wrote {path} ({size // 1000} kB)")
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")


def load_axis(axes, loads_ua):
    # Draw zero load at a fixed place left of the lightest load, with a break in the axis
    lightest = min(load for load in loads_ua if load > 0)
    if lightest <= ZERO_LOAD_UA * 2:
        raise PlotError(f"the lightest load {lightest:g} uA is too close to the zero-load mark at {ZERO_LOAD_UA:g} uA")
    axes.set_xscale("log")
    axes.set_xlim(ZERO_LOAD_UA / 1.5, max(loads_ua) * 1.5)
    ticks = [ZERO_LOAD_UA] + [10.0**power for power in range(1, 6) if 10.0**power <= max(loads_ua) * 1.5]
    axes.set_xticks(ticks, ["0"] + [f"{tick:g}" for tick in ticks[1:]])
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.axvline(math.sqrt(ZERO_LOAD_UA * lightest), color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("load current (uA, zero load at the left edge)")


def load_positions(loads_ua):
    return np.array([ZERO_LOAD_UA if load == 0 else load for load in loads_ua])


def draw_against_load(axes, corner, loads_ua, values, label):
    # Join the loaded points and mark zero load on its own, since the gap between is no real span
    x = load_positions(loads_ua)
    values = np.array(values, dtype=float)
    colour = COLOURS[corner]
    zero = np.array([load == 0 for load in loads_ua])
    axes.plot(x[~zero], values[~zero], "o-", color=colour, markersize=3, linewidth=1.2, label=label)
    axes.plot(x[zero], values[zero], "s", color=colour, markersize=5)


# Each panel: bench, figure prefix, title
PM_PANELS = (
    ("loop_g", "g_pm_deg_", "every loop broken at G (row 2)"),
    ("loop", "vpt_pm_deg_", "VPT probe, Cc and Cf closed"),
)


def plot_pm_load(runs, corners, out):
    views, loads, margins = {}, {}, {}
    for bench, prefix, _ in PM_PANELS:
        for corner in CORNERS:
            folder = runs.folder(bench, corner)
            figures = Figures(folder)
            views[f"{bench} {corner}"] = read_view(folder)
            loads[bench, corner] = figures.indexed("load_ua_")
            margins[bench, corner] = figures.indexed(prefix)
            say(f"pm_load: {bench} {corner} worst {min(margins[bench, corner]):.2f} deg")
    view = one_view(views)
    reference = loads["loop", "tt"]
    for key, found in loads.items():
        if not np.allclose(found, reference, rtol=1e-3):
            raise PlotError(f"{runs.folder(*key)}: its loads differ from those of loop at tt")

    figure, axes = new_figure(1, 2, sharey=True)
    for panel, (bench, _, title) in zip(axes, PM_PANELS):
        for corner in CORNERS:
            draw_against_load(panel, corner, loads[bench, corner], margins[bench, corner], f"{corner} ({corners[corner]})")
        panel.axhline(PM_LIMIT_DEG, color="red", linestyle="--", linewidth=1.0, label=f"limit {PM_LIMIT_DEG:g} deg")
        load_axis(panel, reference)
        panel.set_title(title, fontsize=9)
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("margin (deg)")
    axes[1].legend(fontsize=7, loc="best")
    figure.suptitle(f"Loop margins against load, 100 pF, five corners\n{view}", fontsize=10)
    source = "; ".join(sorted({runs.source(bench) for bench, _, _ in PM_PANELS}))
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, os.path.join(out, "pm_load.png"), source)


def fb_bench(runs):
    # Read the split FB bench once it has run, and the combined loop bench before that
    if runs.exists("loop_fb"):
        return "loop_fb"
    say("q_load: no run of bench loop_fb, so the FB figures are read from bench loop")
    return "loop"


def plot_q_load(runs, corners, out):
    bench = fb_bench(runs)
    views, curves, left_out = {}, {}, {}
    for corner in CORNERS:
        folder = runs.folder(bench, corner)
        figures = Figures(folder)
        views[corner] = read_view(folder)
        loads = figures.indexed("load_ua_")

        # Take fb_q_KK, or the sentence that stands in its place, for every load
        points, missed = [], 0
        for kk, load in enumerate(loads):
            name = f"fb_q_{kk:02d}"
            if figures.has(name):
                points.append((load, figures.one(name)))
            elif kk in figures.fb_notes:
                missed += 1
            else:
                raise PlotError(f"{folder}: neither {name} nor a sentence for fb load {kk:02d} in its logs")
        curves[corner], left_out[corner] = (loads, points), missed
        say(f"q_load: {corner} {len(points)} loads with a Q, {missed} left out")
    view = one_view(views)
    all_loads = curves["tt"][0]
    for corner in CORNERS:
        if not np.allclose(curves[corner][0], all_loads, rtol=1e-3):
            raise PlotError(f"{runs.folder(bench, corner)}: its loads differ from those at tt")

    figure, axes = new_figure()
    for corner in CORNERS:
        loads, points = curves[corner]
        label = f"{corner} ({corners[corner]}), {left_out[corner]} of {len(loads)} left out"
        if points:
            draw_against_load(axes, corner, [load for load, _ in points], [q for _, q in points], label)
        else:
            axes.plot([], [], "o-", color=COLOURS[corner], label=label)
    load_axis(axes, all_loads)
    axes.set_ylabel("Q of the main loop's complex pair")
    axes.set_title(
        f"Q of the main loop's complex pair (FB probe) against load, 100 pF, five corners\n{view}, "
        "a load without a complex pair is left out",
        fontsize=10,
    )
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    source = runs.source(bench)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, os.path.join(out, "q_load.png"), source)


STEP_NAMES = ["v(vout)", "@iload[current]"]
STEP_BEFORE_US, STEP_AFTER_US = 3.0, 12.0


def read_step(runs, corner):
    folder = runs.folder("step", corner)
    figures = Figures(folder)
    path = os.path.join(folder, "step_wave.dat")
    say(f"reading {path}")
    wave = read_wave(path, STEP_NAMES)
    return {"wave": wave, "path": path, "view": read_view(folder), "dev": max(figures.all("dev_peak_mv"))}


def step_edges(wave, path):
    # Find both edges at half the load, from the simulated load current
    current = wave["@iload[current]"]
    half = 0.5 * current.max()
    if current.max() <= 0:
        raise PlotError(f"{path}: the load current never rises")
    above = current > half
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 2 or above[changes[0]]:
        raise PlotError(f"{path}: the load current should rise once and fall once, it crosses half its peak {len(changes)} times")
    return [wave["time"][k + 1] for k in changes]


def plot_load_step(runs, corners, out):
    found = {corner: read_step(runs, corner) for corner in CORNERS if corner == "tt" or runs.has("step", corner)}
    worst = max(found, key=lambda corner: found[corner]["dev"])
    drawn = ["tt"] if worst == "tt" else ["tt", worst]
    if len(found) == 1:
        say("load_step: only tt has a step run, so tt alone is drawn")
    else:
        say(f"load_step: the worst deviation of {', '.join(found)} is at {worst} ({found[worst]['dev']:.1f} mV)")
    view = one_view({corner: found[corner]["view"] for corner in drawn})

    edges = step_edges(found["tt"]["wave"], found["tt"]["path"])
    for corner in drawn:
        here = step_edges(found[corner]["wave"], found[corner]["path"])
        if not np.allclose(here, edges, atol=1e-8):
            raise PlotError(f"{found[corner]['path']}: its load edges differ from those at tt")
        require_span(found[corner]["wave"], edges[0] - STEP_BEFORE_US * 1e-6, edges[1] + STEP_AFTER_US * 1e-6, found[corner]["path"])

    figure, axes = new_figure(2, 2, sharex="col", sharey="row", gridspec_kw={"height_ratios": [1, 3]})
    for column, (edge, name) in enumerate(zip(edges, ("rising edge", "falling edge"))):
        for corner in drawn:
            wave = found[corner]["wave"]
            time_us = (wave["time"] - edge) * 1e6
            keep = (time_us >= -STEP_BEFORE_US) & (time_us <= STEP_AFTER_US)
            label = f"{corner} ({corners[corner]}), {found[corner]['dev']:.0f} mV"
            axes[0, column].plot(time_us[keep], wave["@iload[current]"][keep] * 1e3, color=COLOURS[corner], linewidth=1.0)
            axes[1, column].plot(time_us[keep], wave["v(vout)"][keep], color=COLOURS[corner], linewidth=1.0, label=label)
        axes[0, column].set_title(name, fontsize=9)
        axes[1, column].set_xlabel("time from the edge's midpoint (us)")
        for row in (0, 1):
            axes[row, column].grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("load (mA)")
    axes[1, 0].set_ylabel("VOUT (V)")
    axes[1, 1].legend(fontsize=8, loc="upper right", title="largest deviation", title_fontsize=8)
    corners_drawn = "tt" if len(drawn) == 1 else f"tt and {worst} (worst of the {len(found)} corners run)"
    figure.suptitle(f"0 to 10 mA load step with 1 us edges, 100 pF, {corners_drawn}\n{view}", fontsize=10)
    source = runs.source("step")
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, os.path.join(out, "load_step.png"), source)


# Each panel: title, bench, wave file, its columns, input column and label, output column, end time
STARTUP_PANELS = (
    ("EN edges at 5, 30 and 51.6 us", "startup", "startup_wave.dat", ["v(en)", "v(vout)"], "v(en)", "EN", "v(vout)", 72e-6),
    ("10 us VIN ramp, EN tied to VIN", "startup_supply", "startup_supply_wave.dat", ["v(vin_fast)", "v(vout_fast)"],
     "v(vin_fast)", "VIN", "v(vout_fast)", 40e-6),
    ("200 us VIN ramp, EN tied to VIN", "startup_ramp", "startup_ramp_wave.dat", ["v(vin_slow)", "v(vout_slow)"],
     "v(vin_slow)", "VIN", "v(vout_slow)", 220e-6),
)


def startup_loads(runs, bench, corner):
    points = runs.points(bench, corner, "rload")
    loads = {}
    for ohms, folder in points.items():
        if ohms >= NO_LOAD_OHM:
            loads.setdefault("no load", folder)
        elif math.isclose(ohms, FULL_LOAD_OHM):
            loads.setdefault("10 mA", folder)
    if missing := [name for name in ("no load", "10 mA") if name not in loads]:
        raise PlotError(
            f"{runs.bench_root(bench)}: no {corner} run at {' or '.join(missing)} "
            f"(rload of at least {NO_LOAD_OHM:g} Ohm and {FULL_LOAD_OHM:g} Ohm)"
        )
    return loads


def plot_startup(runs, corners, out, corner="tt"):
    # One wave per panel and load, each from its own bench
    waves, views = {}, {}
    for title, bench, file_name, names, _, _, _, stop in STARTUP_PANELS:
        for name, folder in startup_loads(runs, bench, corner).items():
            # Check that the run printed its figures before its waveform is trusted
            Figures(folder).all("vout_peak_v")
            path = os.path.join(folder, file_name)
            say(f"reading {path}")
            waves[title, name] = read_wave(path, names)
            views[f"{bench}, {name}"] = read_view(folder)
            require_span(waves[title, name], 0.0, stop, path)
    view = one_view(views)

    figure, axes = new_figure(1, 3, sharey=True)
    styles = {"no load": "-", "10 mA": "--"}
    for panel, (title, _, _, _, source_name, source_label, output, stop) in zip(axes, STARTUP_PANELS):
        for name in ("no load", "10 mA"):
            wave = waves[title, name]
            keep = wave["time"] <= stop
            time_us = wave["time"][keep] * 1e6
            if name == "no load":
                panel.plot(time_us, wave[source_name][keep], color="gray", linewidth=1.0, label="EN or VIN")
            panel.plot(time_us, wave[output][keep], color="black", linestyle=styles[name], linewidth=1.1, label=f"VOUT, {name}")
        panel.axhline(STARTUP_PEAK_V, color="red", linestyle=":", linewidth=1.0, label=f"peak limit {STARTUP_PEAK_V:g} V")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time (us)")
        panel.set_xlim(0, stop * 1e6)
        panel.grid(True, alpha=0.3)
    axes[0].set_ylim(-0.1, 2.0)
    axes[2].legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("voltage (V)")
    figure.suptitle(f"Start-up at {corner} ({corners[corner]}), no load and 10 mA, 100 pF\n{view}", fontsize=10)
    source = "; ".join(sorted({runs.source(panel[1]) for panel in STARTUP_PANELS}))
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, os.path.join(out, "startup.png"), source)


def read_psr(path):
    text = read_text(path)
    if text and not text.endswith("\n"):
        raise PlotError(f"{path}: the file ends in the middle of a line")

    # Skip the comment lines that name the file's generator
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path}: no header")
    rows = list(csv.reader([line for _, line in lines]))
    if [word.strip() for word in rows[0]] != PSR_COLUMNS:
        raise PlotError(f"{path}: the columns should be {','.join(PSR_COLUMNS)}, found {','.join(rows[0])[:80]!r}")

    table = []
    for (number, _), fields in zip(lines[1:], rows[1:]):
        where = f"{path} line {number}"
        if not fields:
            continue
        if len(fields) != len(PSR_COLUMNS):
            raise PlotError(f"{where}: {len(fields)} fields where {len(PSR_COLUMNS)} are expected")
        view, corner = fields[0].strip(), fields[1].strip()
        if view not in PSR_VIEWS:
            raise PlotError(f"{where}: view {view!r} is neither model nor transistors")
        if corner not in CORNERS:
            raise PlotError(f"{where}: unknown corner {corner!r}")
        load, frequency, psr = (to_number(field.strip(), where) for field in fields[2:])
        if frequency <= 0:
            raise PlotError(f"{where}: frequency {frequency:g} Hz is not positive")
        table.append((view, corner, load, frequency, psr))
    return table


def select_psr(table, view, corner, path):
    points = sorted((frequency, psr) for row_view, row_corner, load, frequency, psr in table
                    if row_view == view and row_corner == corner and math.isclose(load, PSR_LOAD_MA))
    if not points:
        raise PlotError(f"{path}: no {view} rows at {corner}, {PSR_LOAD_MA:g} mA")
    frequencies = [frequency for frequency, _ in points]
    if len(set(frequencies)) != len(frequencies):
        raise PlotError(f"{path}: the {view} rows at {corner}, {PSR_LOAD_MA:g} mA repeat a frequency")
    return np.array(points)


def plot_psr_spectrum(path, corners, out):
    say(f"reading {path}")
    table = read_psr(path)
    model = {corner: select_psr(table, "model", corner, path) for corner in CORNERS}
    for corner in CORNERS:
        if len(model[corner]) < 2:
            raise PlotError(f"{path}: the model at {corner}, {PSR_LOAD_MA:g} mA has a single frequency, so no line can be drawn")
    transistors = select_psr(table, "transistors", "tt", path)
    say(f"psr_spectrum: {sum(len(points) for points in model.values())} model points, {len(transistors)} transistor points at tt")

    figure, axes = new_figure()
    for corner in CORNERS:
        points = model[corner]
        axes.plot(points[:, 0], points[:, 1], color=COLOURS[corner], linewidth=1.2, label=f"model, {corner}")
    axes.plot(transistors[:, 0], transistors[:, 1], "D", color=COLOURS["tt"], markerfacecolor="white", markersize=6,
              label="transistors, tt")
    axes.plot([PSR_LIMIT_HZ], [PSR_LIMIT_DB], "^", color="red", markersize=9, label=f"limit: at least {PSR_LIMIT_DB:g} dB at 10 kHz")
    axes.axvline(PSR_LIMIT_HZ, color="red", linestyle=":", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(f"Supply rejection against frequency at {PSR_LOAD_MA:g} mA, 100 pF\n"
                   "Verilog-A model at each corner (lines), transistors at tt (markers)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    source = path
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, os.path.join(out, "psr_spectrum.png"), source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m schtill.plots", description="Draw the datasheet's typical curves.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--runs", default="build/signoff/schtill", help="sign-off build folder")
    parser.add_argument("--psr", default="runs/psr_spectrum.csv", help="supply-rejection spectra")
    parser.add_argument("--limits", default="signoff/schtill.limits.toml", help="file that defines the corners")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    for name in arguments.plots:
        if name not in PLOTS:
            parser.error(f"unknown plot {name}")

    runs = Runs(arguments.runs)
    chosen = arguments.plots or list(PLOTS)
    try:
        corners = read_corners(arguments.limits)
    except PlotError as error:
        say(str(error))
        return 1
    os.makedirs(arguments.out, exist_ok=True)

    failed = []
    for name in chosen:
        say(f"drawing {name}")
        try:
            if name == "pm_load":
                plot_pm_load(runs, corners, arguments.out)
            elif name == "q_load":
                plot_q_load(runs, corners, arguments.out)
            elif name == "load_step":
                plot_load_step(runs, corners, arguments.out)
            elif name == "startup":
                plot_startup(runs, corners, arguments.out)
            else:
                plot_psr_spectrum(arguments.psr, corners, arguments.out)
        except PlotError as error:
            say(f"{name} failed: {error}")
            failed.append(name)

    say(f"{len(chosen) - len(failed)} drawn, {len(failed)} failed" + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
