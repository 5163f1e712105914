import argparse
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

import model
import stage

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
MARKERS = {"typ": "o", "slow_hot": "s", "slow_cold": "^", "fast_cold": "v"}

# STAGE BENCH RECORD (benches/stage.sp, benches/clocks.spice)
WARMUP = 3
LEVELS = 16
PHI2_RISE = 25.0e-9
PHI2_FALL = 48.5e-9
THRESHOLDS = (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125)
VREF = 0.5
FULL_SCALE = 0.5
SETTLING_LEVELS = (0.5, -0.5)   # the last two of the sixteen
LEVEL_TOLERANCE = 5e-3
MIN_HOLD_POINTS = 20

# OFFSET BENCH
# The binary searches of benches/offset.sp end on odd multiples of half their last step
# (0.5 mV after auto-zero, 6 mV before), so each bin is one step wide and holds one end value.
OFFSET_FIGURES = ("after_mv", "before_mv")
BIN_MV = {"after_mv": 0.5, "before_mv": 6.0}
SAMPLES = 30

# MODEL TONE (measure/model.py)
SPECTRUM_CORNER = "typ"

# PICTURES
SIZE = (8.0, 5.0)
DPI = 100


class PlotError(Exception):
    pass


# RUN FOLDERS

def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no {bench} run at {corner}: {folder} is missing")
    return folder


def overrange_folder(run):
    """The stage run of the overrange target: one typ folder named after the levels it sets."""
    parent = run / "spec" / "stage"
    if not parent.is_dir():
        raise PlotError(f"no stage run in {run}: {parent} is missing")
    folders = sorted(path for path in parent.iterdir() if path.is_dir() and re.fullmatch(r"typ(_.*)?", path.name))
    if len(folders) != 1:
        names = ", ".join(path.name for path in folders) or "none"
        raise PlotError(f"{parent}: expected one stage run at typ, found {names}")
    return folders[0]


def sample_folders(run, bench, corner, count):
    parent = run / "spec" / bench
    if not parent.is_dir():
        raise PlotError(f"no {bench} run in {run}: {parent} is missing")
    found = {}
    for path in parent.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if sorted(found) != list(range(1, count + 1)):
        have = ", ".join(str(number) for number in sorted(found)) or "none"
        raise PlotError(f"{parent}: {bench} at {corner} needs samples 1 to {count}, found {have}")
    return [found[number] for number in range(1, count + 1)]


def netlist_source(folders):
    """What the runs simulated, from the cell list that signoff writes into each run folder."""
    sources = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"no cell list {path}")
        lines = path.read_text().splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise PlotError(f"{path}: no cell list header")
        extracted = sorted(re.findall(r"^\* (\w+), extracted by ", "\n".join(lines), re.MULTILINE))
        sources.add(tuple(extracted))
    if len(sources) != 1:
        raise PlotError("the runs differ in which cells are extracted: " + "; ".join(
            ", ".join(names) or "none" for names in sorted(sources)))
    extracted = sources.pop()
    if not extracted:
        return "schematic only"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


# STAGE BENCH

def stage_table(folder):
    return stage.read_table(str(folder / "stage.txt"))


def stage_levels(table, path):
    try:
        records = stage.conversions(table, WARMUP, LEVELS)
    except stage.MeasureError as error:
        raise PlotError(f"{path}: {error}")
    vin = np.array([record["vin"] for record in records])
    residue = np.array([record["residue"] for record in records])
    return vin, residue


def hold_trace(table, index, path):
    start = stage.TSTART + index * stage.TPERIOD
    try:
        times = stage.column(table, "time")
        residue = stage.column(table, "v(res_p)") - stage.column(table, "v(res_n)")
    except stage.MeasureError as error:
        raise PlotError(f"{path}: {error}")
    if start + PHI2_RISE < times[0] or start + PHI2_FALL > times[-1]:
        raise PlotError(f"{path}: the hold of conversion {index} lies outside the data")
    inside = (times >= start + PHI2_RISE) & (times <= start + PHI2_FALL)
    if np.count_nonzero(inside) < MIN_HOLD_POINTS:
        raise PlotError(f"{path}: only {np.count_nonzero(inside)} points in the hold of conversion {index}")
    return (times[inside] - start - PHI2_RISE) * 1e9, residue[inside]


def settling_traces(table, path):
    traces = []
    for offset, level in enumerate(SETTLING_LEVELS):
        index = WARMUP + LEVELS - len(SETTLING_LEVELS) + offset
        try:
            record = stage.conversion(table, index)
        except stage.MeasureError as error:
            raise PlotError(f"{path}: {error}")
        if abs(record["vin"] - level) > LEVEL_TOLERANCE:
            raise PlotError(f"{path}: conversion {index} holds {record['vin']:+.4f} V, not {level:+.1f} V")
        times, residue = hold_trace(table, index, path)
        traces.append((level, times, residue, record["residue"]))
    return traces


def ideal_residue(vin):
    level = np.sum([vin > threshold for threshold in THRESHOLDS], axis=0) - 3
    return 4 * vin - level * VREF


# OFFSET BENCH

def printed_figures(folder, names):
    path = folder / "run.log"
    if not path.is_file():
        raise PlotError(f"no log {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise PlotError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number ({text!r})")
        if not np.isfinite(value):
            raise PlotError(f"{path}: {name} is {text}")
        values[name] = value
    for name in names:
        if name not in values:
            raise PlotError(f"{path}: no {name} printed")
    return values


def offset_samples(run, count):
    figures = {}
    folders = []
    for corner in CORNERS:
        corner_folders = sample_folders(run, "offset", corner, count)
        folders += corner_folders
        values = [printed_figures(folder, OFFSET_FIGURES) for folder in corner_folders]
        figures[corner] = {name: np.array([value[name] for value in values]) for name in OFFSET_FIGURES}
    return figures, netlist_source(folders)


def sigma(values):
    return float(np.std(values, ddof=1))


def model_tone(run):
    """The model bench's 4096-point tone at typ, rebuilt with its ideal back end, and its vref."""
    folder = bench_folder(run, "model", SPECTRUM_CORNER)
    parameters = folder / "model_tone.params"
    if not parameters.is_file():
        raise PlotError(f"no model parameters {parameters}")
    vref = None
    for line in parameters.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "vref":
            try:
                vref = float(fields[1])
            except ValueError:
                raise PlotError(f"{parameters}: vref is no number")
    if vref is None or not 0.4 < vref < 0.6:
        raise PlotError(f"{parameters}: no usable vref")
    rows = model.read_record(folder / "model_tone.record")
    rows = rows[model.TONE_WARMUP:]
    if len(rows) != model.TONE_POINTS:
        raise PlotError(f"model tone has {len(rows)} conversions after its warm-up, not {model.TONE_POINTS}")
    samples = model.rebuilt_tone(rows, vref)
    return {"samples": samples, "sndr": model.sndr_db(samples, model.TONE_CYCLES)}


# DRAWING

def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path, label):
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Description": f"made by measure/plots.py from {label}"})
    print(f"{path}: {path.stat().st_size / 1024:.1f} kB")


def draw_transfer(levels, overrange, source, label, path):
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    span = FULL_SCALE
    if overrange is not None:
        span = max(span, float(np.max(np.abs(overrange["vin"]))) + 0.05)

    grid = np.linspace(-span, span, 4001)
    ideal = ideal_residue(grid)
    ideal[np.flatnonzero(np.abs(np.diff(ideal)) > VREF / 2) + 1] = np.nan
    inside = np.abs(grid) <= FULL_SCALE
    axes.plot(grid, np.where(inside, ideal, np.nan), color="0.6", linewidth=1.2, label="ideal, 4 vin - D Vref")
    if overrange is not None:
        axes.plot(grid, np.where(inside, np.nan, ideal), color="0.6", linewidth=1.0, linestyle="--")
    for threshold in THRESHOLDS:
        axes.axvline(threshold, color="0.85", linewidth=0.8, zorder=0)

    for corner in CORNERS:
        vin, residue = levels[corner]
        axes.plot(vin, residue, linestyle="none", marker=MARKERS[corner], markersize=5,
                  markerfacecolor="none", color=COLOURS[corner], label=corner)
    if overrange is not None:
        axes.plot(overrange["vin"], overrange["residue"], linestyle="none", marker="D", markersize=7,
                  markerfacecolor="none", color="black", label="overrange run, typ")

    axes.set_xlabel("held input vin (V)")
    axes.set_ylabel("residue res_p - res_n (V)")
    axes.set_title(f"Residue transfer, {LEVELS} held levels at four corners")
    axes.grid(True, color="0.93")
    axes.legend(fontsize=8, loc="upper left")
    note = f"measure/plots.py from {label}, stage bench, {source}"
    if overrange is not None:
        note += f"\noverrange levels from {overrange['label']}, stage bench at typ, {overrange['source']}"
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.06 if overrange is not None else 0.04, 1, 1))
    save(figure, path, label)


def draw_settling(traces, source, label, path):
    figure = Figure(figsize=SIZE)
    full, zoom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    read = (stage.T_RESIDUE - PHI2_RISE) * 1e9
    for corner in CORNERS:
        for level, times, residue, final in traces[corner]:
            style = "-" if level > 0 else "--"
            full.plot(times, residue, style, color=COLOURS[corner], linewidth=1.0, label=corner if level > 0 else None)
            zoom.plot(times, (residue - final) * 1e3, style, color=COLOURS[corner], linewidth=1.0)
    for axes in (full, zoom):
        axes.axvline(read, color="0.5", linewidth=0.8, linestyle=":")
        axes.grid(True, color="0.93")
    full.set_ylabel("residue (V)")
    full.set_title("Residue through the hold, +0.5 V (solid) and -0.5 V (dashed) levels")
    full.legend(fontsize=8, loc="center right", ncol=2)
    zoom.set_ylim(-4, 4)
    zoom.set_ylabel("from the read value (mV)")
    zoom.set_xlabel(f"time from the rise of phi2 (ns), residue read at {read:.1f} ns")
    footnote(figure, f"measure/plots.py from {label}, stage bench, {source}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label)


def draw_offset(figures, source, count, label, path):
    figure = Figure(figsize=SIZE)
    grid = figure.subplots(2, 2, sharex=True, sharey=True)
    largest = max(float(np.max(np.abs(values))) for corner in CORNERS for values in figures[corner].values())
    coarse = max(BIN_MV.values())
    edge = coarse * max(1.0, np.ceil(largest / coarse + 1e-9))
    bins = {name: np.linspace(-edge, edge, int(round(2 * edge / width)) + 1) for name, width in BIN_MV.items()}
    for axes, corner in zip(grid.flat, CORNERS):
        after = figures[corner]["after_mv"]
        before = figures[corner]["before_mv"]
        axes.hist(before, bins=bins["before_mv"], color="tab:orange", alpha=0.5,
                  label=f"before auto-zero, sigma {sigma(before):.2f} mV")
        axes.hist(after, bins=bins["after_mv"], color="tab:blue", alpha=0.8,
                  label=f"after auto-zero, sigma {sigma(after):.2f} mV")
        axes.set_title(corner, fontsize=9)
        axes.legend(fontsize=7, loc="upper left")
        axes.grid(True, color="0.93")
    tallest = max(np.max(np.histogram(figures[corner][name], bins=bins[name])[0])
                  for corner in CORNERS for name in OFFSET_FIGURES)
    grid[0, 0].set_ylim(0, 1.7 * tallest)
    for axes in grid[1]:
        axes.set_xlabel("comparator 4 offset (mV)")
    for axes in grid[:, 0]:
        axes.set_ylabel("samples")
    figure.suptitle(f"Comparator offset, {count} seeded samples at each corner", fontsize=11)
    footnote(figure, f"measure/plots.py from {label}, offset bench, {source}, sigma with n - 1")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label)


def draw_spectrum(tone, label, path):
    samples = tone["samples"] - np.mean(tone["samples"])
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(len(samples)))) ** 2
    spectrum_db = 10 * np.log10(spectrum / np.max(spectrum) + 1e-30)
    frequency_mhz = np.arange(len(spectrum)) * 20.0 / len(samples)
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.plot(frequency_mhz[1:], spectrum_db[1:], color="tab:blue", linewidth=0.7)
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power relative to the tone (dB)")
    axes.set_title(f"Model output, {model.TONE_POINTS}-point tone in {model.TONE_CYCLES} cycles at 20 MS/s, "
                   f"ideal {model.BACKEND_BITS}-bit back end: SNDR {tone['sndr']:.2f} dB", fontsize=10)
    axes.grid(True, color="0.93")
    footnote(figure, f"measure/plots.py from {label}, model bench at {SPECTRUM_CORNER}, model with that run's block "
                     f"figures,\nnoise a .noise estimate, Hann window")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label)


# MAIN

def collect(run, samples, overrange, overrange_label):
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    stage_folders = [bench_folder(run, "stage", corner) for corner in CORNERS]
    levels, traces = {}, {}
    for corner, folder in zip(CORNERS, stage_folders):
        table = stage_table(folder)
        levels[corner] = stage_levels(table, folder / "stage.txt")
        traces[corner] = settling_traces(table, folder / "stage.txt")
    stage_source = netlist_source(stage_folders)
    offsets, offset_source = offset_samples(run, samples)
    extra = None
    if overrange is not None:
        if not overrange.is_dir():
            raise PlotError(f"no overrange folder {overrange}")
        folder = overrange_folder(overrange)
        vin, residue = stage_levels(stage_table(folder), folder / "stage.txt")
        extra = {"vin": vin, "residue": residue, "source": netlist_source([folder]),
                 "label": overrange_label or f"the run in {overrange}"}
    tone = model_tone(run)
    return levels, traces, stage_source, offsets, offset_source, extra, tone


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a whole run of signoff/stage.toml")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/stage"))
    parser.add_argument("--label", required=True, help='names the run, for example "CI run of 1a2b3c4"')
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="seeded samples of the offset bench at each corner")
    parser.add_argument("--overrange", type=Path, help="output folder of make overrange")
    parser.add_argument("--overrange-label", help="names the overrange run (default: its folder)")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("--label must name the run")
    if args.samples < 2:
        parser.error("--samples must be 2 or more for a sigma")

    # every input is read before any picture is written, so a bad run leaves the old ones
    try:
        levels, traces, stage_source, offsets, offset_source, extra, tone = collect(
            args.run, args.samples, args.overrange, args.overrange_label)
    except (PlotError, stage.MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1

    if not args.out.is_dir():
        print(f"plots failed: no output folder {args.out}", file=sys.stderr)
        return 1
    draw_transfer(levels, extra, stage_source, args.label, args.out / "residue_transfer.png")
    draw_settling(traces, stage_source, args.label, args.out / "settling.png")
    draw_offset(offsets, offset_source, args.samples, args.label, args.out / "comparator_offset.png")
    draw_spectrum(tone, args.label, args.out / "model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
