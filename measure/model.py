import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import stage
from stage import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# TIMING OF ONE CONVERSION (benches/clocks.spice)
TSTART = 1e-9
TPERIOD = 50e-9
T_SAMPLE = 23.0e-9        # phi1e falls
T_PHI2 = 25.0e-9
T_MIDDLE = 37.0e-9        # about 12 ns after phi2 rises
T_RESIDUE = 47.9e-9       # just ahead of the phi2e edge that samples the residue

# RECORDS OF THE DECKS
HOLD_WARMUP, HOLD_COUNT = 1, 4
STAGE_WARMUP, STAGE_COUNT = 3, 8

# MODEL
STEP = 0.05e-9            # the model's time step, step_ns
TONE_CYCLES = 1003        # 4.897 MHz in 4096 conversions at 20 MS/s
TONE_POINTS = 4096
TONE_AMPLITUDE = 0.49
TONE_WARMUP = 3
BACKEND_BITS = 8
NOISE_FROM = 1e6          # below this the null stored in every phi1 is taken to cancel the noise
BOLTZMANN = 1.380649e-23

DECKS = {"stage": "benches/model_stage.sp", "hold": "benches/model_hold.sp", "noise": "benches/model_noise.sp"}
TAPS = ("v(tap3)", "v(tap5)", "v(vtap7)", "v(vtap9)", "v(tap11)", "v(tap13)")

LOG_ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
    r"not available or has zero length|Too many iterations without convergence|^Too (few|many) parameters|"
    r"Unable to find definition", re.M)


# DECKS

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def deck_lines(path, root, top=True, seen=()):
    """The deck with its project files read in; the kit's own files stay as they are."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no deck file {path}")
    lines = path.read_text().replace("$ROOT", str(root)).split("\n")
    if top:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = Path(match[1])
            other = name if name.is_absolute() else (path.parent / name if (path.parent / name).exists() else root / name)
            if other in seen:
                raise MeasureError(f"{path} includes {other} twice over")
            yield from deck_lines(other, root, False, (*seen, path))
        elif line.strip().lower() != ".end":
            yield line


def compose(deck, header, netlist, root=ROOT):
    """One deck for ngspice: the corner's header, the bench's cells, and the bench less its own
    copies of those cells, so that the extracted front and the listed leaves are simulated."""
    cells = subcircuits(Path(netlist).read_text())
    kept, skipping = [], None
    for line in deck_lines(deck, root):
        words = line.split()
        first = words[0].lower() if words else ""
        if skipping is None and first == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skipping = words[1].lower()
            continue
        if skipping is not None:
            if first == ".ends":
                skipping = None
            continue
        kept.append(line)
    title = Path(deck).read_text().split("\n", 1)[0]
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept, ".end", ""])


def log_errors(text):
    return [line.strip()[:200] for line in text.split("\n") if LOG_ERRORS.search(line)]


def start(command, folder, log):
    handle = open(folder / log, "w")
    process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle


def finish(process, handle):
    """Wait for one child and return its exit status and CPU seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    handle.close()
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_decks(names, folder, header, netlist, cpu, jobs=2):
    """Runs the decks two at a time, as the machine's share allows, and checks every log."""
    waiting = list(names)
    running = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            (folder / f"model_{name}.sp").write_text(compose(ROOT / DECKS[name], header, netlist))
            process, handle = start(["ngspice", "-b", f"model_{name}.sp"], folder, f"model_{name}.log")
            running[process.pid] = (name, process, handle)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, handle = running.pop(pid)
        handle.close()
        code = process.returncode = os.waitstatus_to_exitcode(status)
        cpu[name] = usage.ru_utime + usage.ru_stime
        errors = log_errors((folder / f"model_{name}.log").read_text(errors="replace"))
        if code != 0 or errors:
            for other, (_, other_process, other_handle) in running.items():
                other_process.terminate()
                other_process.wait()
                other_handle.close()
            raise MeasureError(f"the {name} block run failed (exit {code}): {errors[0] if errors else 'no message'}"
                               f"; see {folder / f'model_{name}.log'}")


# RECORDS

def load(path):
    return stage.read_table(str(path))


def crossing(table, name, start, stop, level, rising=True):
    """The first time in (start, stop) that a signal crosses level in one direction."""
    times = table["time"]
    values = stage.column(table, name)
    inside = np.flatnonzero((times >= start) & (times <= stop))
    if len(inside) < 2:
        raise MeasureError(f"{name}: no data between {start:.4g} and {stop:.4g} s")
    before, after = values[inside[:-1]], values[inside[1:]]
    found = np.flatnonzero((before < level) & (after >= level) if rising else (before > level) & (after <= level))
    if len(found) == 0:
        raise MeasureError(f"{name} does not {'rise' if rising else 'fall'} through {level:.3f} V "
                           f"between {start:.4g} and {stop:.4g} s")
    j = inside[found[0]]
    return times[j] + (level - values[j]) / (values[j + 1] - values[j]) * (times[j + 1] - times[j])


def differential(table, name_p, name_n, time):
    return stage.value_at(table, name_p, time) - stage.value_at(table, name_n, time)


def held(table, names_p, names_n, time):
    """A path's held value: the mean differential voltage across its sampling capacitors."""
    total = 0.0
    for (top_p, bottom_p), (top_n, bottom_n) in zip(names_p, names_n):
        total += (stage.value_at(table, top_p, time) - stage.value_at(table, bottom_p, time)) \
            - (stage.value_at(table, top_n, time) - stage.value_at(table, bottom_n, time))
    return total / len(names_p)


def sampling_instant(table, start):
    """phi1e_t falling through a quarter of vdd, where the summing and bottom nodes are isolated."""
    vdd = stage.value_at(table, "v(vdd)", start + 20e-9)
    return crossing(table, "v(phi1e_t)", start + 20e-9, start + 25e-9, 0.25 * vdd, rising=False)


def line_fit(x, y):
    """Slope and intercept by least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("a straight line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


# HOLD RESPONSE
# The same equations, steps and order as the hold of model/stage_model.sv, except that the
# state left by phi1 (the null level, tens of microvolts) is taken as zero.

def hold_response(p, sampled, previous, levels, selects, hold_start, stop, vref, step=STEP):
    """Residues of several holds on the model's time grid. selects holds each capacitor's select
    time in each conversion, levels its level; times are from the start of the conversion."""
    sampled = np.asarray(sampled, float)[:, None]
    count = int(round((stop - hold_start) / step)) + 1
    grid = hold_start + step * np.arange(count)
    chosen = np.asarray(selects, float)[:, :, None] <= grid[None, None, :] + 1e-15
    inputs = 1.0 + chosen.sum(axis=1)
    references = (np.asarray(levels, float)[:, :, None] * chosen).sum(axis=1)
    target = inputs * sampled * (1.0 - p["gain_error"]) - references * vref * (1.0 - p["dac_gain_error"]) + p["offset"]
    rate = 1.0 / np.where(inputs == 1.0, p["pre_tau"], p["tau"])
    state = p["kick_previous"] * np.asarray(previous, float) + p["kick_input"] * sampled[:, 0]
    speed = np.zeros_like(state)
    lag = 1.0 - math.exp(-step / p["tau2"])
    slew = p["slew"]
    out = np.empty_like(target)
    for index in range(count):
        want = np.clip((target[:, index] - state) * rate[:, index], -slew, slew)
        speed += (want - speed) * lag
        state = state + speed * step
        out[:, index] = state
    return grid, out


def on_grid(grid, values, time):
    """The model's residue at a time: the value written at the last step before it."""
    index = int(math.floor((time - grid[0]) / (grid[1] - grid[0]) + 1e-9))
    if index < 0 or index >= len(grid):
        raise MeasureError(f"{time:.4g} s lies outside the hold")
    return values[..., index]


def two_poles(decay, period):
    """Dominant and second time constant of s^2 + s/tau2 + 1/(tau tau2), from the envelope
    and the ringing period of its step response; a period of zero means two real poles,
    given as decay = (slow, fast)."""
    if period:
        sigma, omega = 1.0 / decay, 2 * math.pi / period
        tau2 = 1.0 / (2 * sigma)
        return 1.0 / ((sigma ** 2 + omega ** 2) * tau2), tau2
    slow, fast = decay
    return slow + fast, slow * fast / (slow + fast)


def fit_tail(times, records):
    """Envelope and period (or two real time constants) of the settling tails, shared by all
    records, each with its own amplitudes and final value."""
    times = np.asarray(times, float)
    records = np.atleast_2d(records)
    base = times - times[0]

    def misfit(columns):
        matrix = np.stack(columns + [np.ones_like(base)], axis=1)
        solution, *_ = np.linalg.lstsq(matrix, records.T, rcond=None)
        return float(np.sum((matrix @ solution - records.T) ** 2))

    def search(candidates, columns):
        best = None
        for candidate in candidates:
            value = misfit(columns(*candidate))
            if best is None or value < best[0]:
                best = (value, candidate)
        return best

    def complex_columns(decay, period):
        envelope = np.exp(-base / decay)
        return [envelope * np.cos(2 * math.pi * base / period), envelope * np.sin(2 * math.pi * base / period)]

    def real_columns(slow, fast):
        return [np.exp(-base / slow), np.exp(-base / fast)]

    ns = 1e-9
    # A ringing period of more than 25 envelopes shows no ringing within a hold, so such a
    # response is left to the two real poles.
    coarse = [(d * ns, p * ns) for d in np.arange(0.3, 8.0, 0.1) for p in np.arange(2.0, 80.0, 1.0) if p < 25 * d]
    value, (decay, period) = search(coarse, complex_columns)
    fine = [(decay + d * ns, period + p * ns) for d in np.arange(-0.1, 0.1001, 0.005)
            for p in np.arange(-1.0, 1.001, 0.05) if decay + d * ns > 0 and period + p * ns > 0]
    value, (decay, period) = search(fine, complex_columns)
    real = [(s * ns, f * ns) for s in np.arange(0.3, 8.0, 0.1) for f in np.arange(0.05, 4.0, 0.05) if f < s]
    real_value, (slow, fast) = search(real, real_columns)
    real = [(slow + s * ns, fast + f * ns) for s in np.arange(-0.1, 0.1001, 0.005) for f in np.arange(-0.05, 0.0501, 0.0025)
            if 0 < fast + f * ns < slow + s * ns]
    real_value, (slow, fast) = search(real, real_columns)
    if real_value < value:
        return two_poles((slow, fast), 0)
    return two_poles(decay, period)


def nelder_mead(function, start, steps, iterations):
    points = [np.array(start, float)]
    for index, step in enumerate(steps):
        point = np.array(start, float)
        point[index] += step
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = [points[i] for i in order], [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            other = function(expanded)
            points[-1], values[-1] = (expanded, other) if other < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            other = function(contracted)
            if other < values[-1]:
                points[-1], values[-1] = contracted, other
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [function(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


# HOLD BLOCK

def hold_block(table, vref_nominal):
    """Gain, offset, dynamics, clear and DAC timing of the MDAC path and residue amplifier."""
    records = []
    for index in range(HOLD_WARMUP, HOLD_WARMUP + HOLD_COUNT):
        start = TSTART + index * TPERIOD
        vdd = stage.value_at(table, "v(vdd)", start + T_RESIDUE)
        bits = stage.decisions(table, start + T_RESIDUE)
        strobe = crossing(table, "v(phil)", start + 25e-9, start + 28e-9, vdd / 2)
        ready = crossing(table, "v(ready1)", start + 20e-9, start + 30e-9, vdd / 2) - start
        ready4 = crossing(table, "v(ready4)", strobe, start + 40e-9, vdd / 2) - start
        selects = []
        for j in (1, 2, 3):
            name = {1: "hi", 0: "mid", -1: "lo"}[stage.cap_levels(bits)[j - 1]]
            selects.append(crossing(table, f"v({name}{j})", start + T_PHI2, start + T_RESIDUE, vdd / 2) - start)
        instant = sampling_instant(table, start)
        records.append({
            "index": index, "start": start, "bits": bits, "levels": stage.cap_levels(bits),
            "vin": differential(table, "v(vin_p_src)", "v(vin_n_src)", start + T_SAMPLE),
            "previous": differential(table, "v(res_p)", "v(res_n)", start - TPERIOD + T_RESIDUE),
            "end": differential(table, "v(res_p)", "v(res_n)", start + T_RESIDUE),
            "vref": differential(table, "v(vrefp)", "v(vrefn)", start + T_RESIDUE),
            "held": held(table, [(f"v(xfront.xcaps_p_top{j})", "v(sum_p)") for j in range(4)],
                         [(f"v(xfront.xcaps_n_top{j})", "v(sum_n)") for j in range(4)], instant),
            "hold_start": crossing(table, "v(phi2_t)", start + 20e-9, start + 30e-9, vdd / 2) - start,
            "ready": ready, "ready4": ready4, "strobe": strobe - start, "selects": selects,
            "held_comparator": held(table, [("v(xfront.xcmp4_plate_p)", "v(xfront.bottom4_p)")],
                                    [("v(xfront.xcmp4_plate_n)", "v(xfront.bottom4_n)")], instant),
            "thresholds": [stage.value_at(table, TAPS[k - 1], strobe) - stage.value_at(table, TAPS[6 - k], strobe)
                           for k in range(1, 7)],
            "clear_start": crossing(table, "v(phi1r_t)", start - 1e-9, start + 5e-9, vdd / 2) - start,
            "clear_stop": crossing(table, "v(phi1r_t)", start - 1e-9, start + 5e-9, vdd / 2, rising=False) - start,
        })
        if abs(records[-1]["vref"] - vref_nominal) > 0.05 * vref_nominal:
            raise MeasureError(f"hold block: vrefp - vrefn is {records[-1]['vref']:.4f} V at the pins")
    return records


def fit_gains(records):
    """Vres = 4 vin (1 - gain_error) - D Vref (1 - dac_gain_error) + offset, by least squares."""
    matrix = np.array([[4 * r["vin"], -sum(r["levels"]) * r["vref"], 1.0] for r in records])
    ends = np.array([r["end"] for r in records])
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("the hold block's levels do not separate input gain, DAC gain and offset")
    (input_gain, dac_gain, offset), *_ = np.linalg.lstsq(matrix, ends, rcond=None)
    worst = float(np.max(np.abs(matrix @ [input_gain, dac_gain, offset] - ends)))
    return {"gain_error": 1 - input_gain, "dac_gain_error": 1 - dac_gain, "offset": offset, "gain_fit_worst": worst}


def hold_waveforms(table, records, grid_step=STEP):
    """Each record's residue on the model's grid, from its hold start to the residue instant."""
    first = max(r["hold_start"] for r in records)
    count = int(round((T_RESIDUE - first) / grid_step)) + 1
    waves = []
    for r in records:
        grid = r["hold_start"] + grid_step * np.arange(count)
        times = table["time"]
        residue = stage.column(table, "v(res_p)") - stage.column(table, "v(res_n)")
        waves.append(np.interp(r["start"] + grid, times, residue))
    return np.array(waves), count


def fit_hold(table, records, gains, iterations=300):
    """The loop's poles, slew and pre-select time constant by least squares on the hold block's
    residues from 1 ns after the last select of each hold, where the figures are read; the
    poles of the tails start the search. The hold-start step is regressed on the residue
    0.5 ns into the hold, after the next stage's charge has shared."""
    vref = float(np.mean([r["vref"] for r in records]))
    waves, count = hold_waveforms(table, records)
    hold_start = float(np.mean([r["hold_start"] for r in records]))
    grid = hold_start + STEP * np.arange(count)
    last_select = max(max(r["selects"]) for r in records)
    tail = grid >= last_select + 2.5e-9
    if tail.sum() < 20:
        raise MeasureError("the hold block's tails are too short to fit")
    tau, tau2 = fit_tail(grid[tail], waves[:, tail])

    sampled = [r["vin"] for r in records]
    previous = [r["previous"] for r in records]
    levels = [r["levels"] for r in records]
    selects = [r["selects"] for r in records]
    early = np.argmin(np.abs(grid - (hold_start + 0.5e-9)))
    (kick_previous, kick_input), *_ = np.linalg.lstsq(np.stack([previous, sampled], axis=1), waves[:, early], rcond=None)
    window = np.array([grid >= max(r["selects"]) + 1e-9 for r in records])

    def parameters(x):
        return {"tau": x[0] * 1e-9, "tau2": x[1] * 1e-9, "slew": x[2] * 1e9, "pre_tau": x[3] * 1e-9,
                "kick_previous": kick_previous, "kick_input": kick_input, **gains}

    def misfit(x):
        if min(x) <= 0.01:
            return 1e9
        _, model = hold_response(parameters(x), sampled, previous, levels, selects, hold_start, grid[-1], vref)
        return float(np.sum(((model - waves) * window) ** 2))

    start = [tau * 1e9, tau2 * 1e9, 0.3, 0.5]
    best, _ = nelder_mead(misfit, start, [0.2 * tau * 1e9, 0.2 * tau2 * 1e9, 0.1, 0.2], iterations)
    fitted = parameters(best)
    _, model = hold_response(fitted, sampled, previous, levels, selects, hold_start, grid[-1], vref)
    fitted["hold_fit_rms"] = float(np.sqrt(np.sum(((model - waves) * window) ** 2) / window.sum()))
    fitted["tail_tau"], fitted["tail_tau2"] = tau, tau2
    fitted["vref"] = vref
    return fitted


def clear_figures(table, records):
    """Clear window from phi1r_t, the clear's time constant and the level the null leaves."""
    taus, nulls = [], []
    for r in records:
        start = r["start"]
        a = start + r["clear_start"] + 0.1e-9
        b = start + r["clear_start"] + 0.3e-9
        first = abs(differential(table, "v(res_p)", "v(res_n)", a))
        second = abs(differential(table, "v(res_p)", "v(res_n)", b))
        if abs(r["previous"]) > 0.05 and second > 0 and first > second:
            taus.append((b - a) / math.log(first / second))
        times = table["time"]
        window = (times > start + r["clear_stop"] + 5e-9) & (times < start + 22e-9)
        residue = stage.column(table, "v(res_p)")[window] - stage.column(table, "v(res_n)")[window]
        if len(residue) == 0:
            raise MeasureError("no residue recorded in phi1 after the clear")
        nulls.append(float(np.mean(residue)))
    if not taus:
        raise MeasureError("no clear after a large residue to time")
    return {"clear_start": float(np.mean([r["clear_start"] for r in records])),
            "clear_stop": float(np.mean([r["clear_stop"] for r in records])),
            "clear_tau": float(np.median(taus)), "null_level": float(np.mean(nulls))}


# DECISIONS

def select_delay(records):
    """dac_logic: from comparator 4's ready to the first capacitor's select, which waits for it.
    Bench edges are sharper than a latch's, so the other capacitors do not time it."""
    delays = [r["selects"][0] - r["ready4"] for r in records if r["ready4"] > r["ready"]]
    if not delays:
        raise MeasureError("comparator 4 was ready before the bench in every conversion")
    return float(np.mean(delays))


def fit_decisions(records):
    """Sampled gain difference, threshold offsets and comparator 4's delay against overdrive."""
    mdac_slope, _ = line_fit([r["vin"] for r in records], [r["held"] for r in records])
    comparator_slope, _ = line_fit([r["vin"] for r in records], [r["held_comparator"] for r in records])
    gain_difference = comparator_slope / mdac_slope - 1.0
    vref = float(np.mean([r["vref"] for r in records]))
    thresholds = np.mean([r["thresholds"] for r in records], axis=0)
    offsets = [float(thresholds[k - 1] - (2 * k - 7) * vref / 8) for k in range(1, 7)]
    overdrives = []
    for r in records:
        overdrive = r["vin"] * (1 + gain_difference) - thresholds[3]
        if (overdrive > 0) != bool(r["bits"][3]):
            raise MeasureError(f"comparator 4 decided {r['bits'][3]} at {r['vin'] * 1e3:.1f} mV")
        overdrives.append(abs(overdrive))
    slope, intercept = line_fit(np.log(0.01 / np.array(overdrives)), [r["ready4"] - r["strobe"] for r in records])
    return {"gain_difference": gain_difference, "cmp_offset": offsets,
            "decision": intercept, "decision_slope": slope, "select": select_delay(records)}


# NOISE BLOCK

def noise_figures(spectrum_table, log_text, temperature):
    """The amplifier's output noise in hold, integrated from NOISE_FROM, the sampled kT/C of
    the MDAC path, and the check that the kit's resistors make noise. All are estimates."""
    frequency = stage.column(spectrum_table, "frequency")
    density = stage.column(spectrum_table, "onoise_spectrum")
    band = frequency >= NOISE_FROM
    if band.sum() < 10 or frequency[-1] < 1e9:
        raise MeasureError("the noise spectrum does not cover 1 MHz to 1 GHz")
    amplifier = math.sqrt(float(np.trapezoid(density[band] ** 2, frequency[band])))
    capacitances = [float(value) for value in re.findall(r"@c\.xcaps_p\.xcu\d\.c1\[capacitance\]\s*=\s*(\S+)", log_text)]
    resistance = re.findall(r"^check_resistance\s*=\s*(\S+)", log_text, re.M)
    check = re.findall(r"^noise3\.onoise_spectrum\[1\]\s*=\s*(\S+)", log_text, re.M)
    if len(capacitances) != 4 or len(resistance) != 1 or len(check) != 1:
        raise MeasureError("the noise log lacks the sampling capacitors or the resistor check")
    kelvin = temperature + 273.15
    ratio = float(check[0]) ** 2 / (4 * BOLTZMANN * kelvin * float(resistance[0]))
    if not 0.9 < ratio < 1.1:
        raise MeasureError(f"an rppd resistor gives {ratio:.3f} times 4kTR in .noise")
    sampling = math.sqrt(2 * BOLTZMANN * kelvin / sum(capacitances))
    return {"noise_hold": amplifier, "noise_sampled": sampling, "resistor_ratio": ratio,
            "sampling_capacitance": sum(capacitances)}


# MODEL RUNS

def parameter_lines(parameters):
    return "".join(f"{name} {value:.9g}\n" for name, value in parameters.items())


def model_parameters(gains, hold, clear, decisions, noise, seed, noise_on=True):
    values = {
        "vref": hold["vref"], "gain_error": gains["gain_error"], "dac_gain_error": gains["dac_gain_error"],
        "offset": gains["offset"], "tau_ns": hold["tau"] * 1e9, "tau2_ns": hold["tau2"] * 1e9,
        "pre_tau_ns": hold["pre_tau"] * 1e9, "slew_v_per_ns": hold["slew"] * 1e-9,
        "kick_previous": hold["kick_previous"], "kick_input": hold["kick_input"],
        "hold_delay_ns": hold["hold_delay"] * 1e9,
        "clear_start_ns": clear["clear_start"] * 1e9, "clear_stop_ns": clear["clear_stop"] * 1e9,
        "clear_tau_ns": clear["clear_tau"] * 1e9, "null_level": clear["null_level"],
        "gain_difference": decisions["gain_difference"],
        "decision_ns": decisions["decision"] * 1e9, "decision_slope_ns": decisions["decision_slope"] * 1e9,
        "select_ns": decisions["select"] * 1e9,
        "noise_sampled_v": noise["noise_sampled"] if noise_on else 0.0,
        "noise_hold_v": noise["noise_hold"] if noise_on else 0.0,
        "seed": seed, "step_ns": STEP * 1e9,
    }
    for k, offset in enumerate(decisions["cmp_offset"], start=1):
        values[f"cmp_offset{k}"] = offset
    return values


def run_model(folder, name, parameters, arguments, cpu):
    (folder / f"{name}.params").write_text(parameter_lines(parameters))
    command = ["vvp", "-n", "stage_model.vvp", f"+params={name}.params", f"+record={name}.record", *arguments]
    process, handle = start(command, folder, f"{name}.log")
    code, seconds = finish(process, handle)
    cpu[name] = seconds
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"the model run {name} failed (exit {code}); see {folder / f'{name}.log'}")
    return read_record(folder / f"{name}.record")


def read_record(path):
    """The model bench's record: conversion, input, t1 to t6, middle and end residues."""
    if not Path(path).is_file():
        raise MeasureError(f"no model record {path}")
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 10:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not 10")
        try:
            row = {"index": int(fields[0]), "vin": float(fields[1]), "bits": [int(bit) for bit in fields[2:8]],
                   "middle": float(fields[8]), "end": float(fields[9])}
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if any(bit not in (0, 1) for bit in row["bits"]) or not all(map(math.isfinite, (row["vin"], row["middle"], row["end"]))):
            raise MeasureError(f"{path}:{number}: unknown decision or residue")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty record")
    return rows


# FIGURES

def stage_residues(table, warmup=STAGE_WARMUP, count=STAGE_COUNT):
    """The transistor stage's inputs, codes and residues in the middle and at the end of every hold."""
    rows = []
    for record in stage.conversions(table, warmup, count):
        start = TSTART + record["index"] * TPERIOD
        rows.append({"index": record["index"], "vin": record["vin"], "level": record["level"],
                     "middle": differential(table, "v(res_p)", "v(res_n)", start + T_MIDDLE),
                     "end": record["residue"]})
    return rows


def agreement(transistor, model):
    """rms and worst difference of the residues, model less transistors, in the middle and at
    the end of every hold; the codes must agree."""
    by_index = {row["index"]: row for row in model}
    middle, end = [], []
    for row in transistor:
        if row["index"] not in by_index:
            raise MeasureError(f"the model record lacks conversion {row['index']}")
        other = by_index[row["index"]]
        level = stage.dac_level(other["bits"])
        if level != row["level"]:
            raise MeasureError(f"conversion {row['index']}: the model chose D = {level:+d}, the transistors D = {row['level']:+d}")
        middle.append(other["middle"] - row["middle"])
        end.append(other["end"] - row["end"])
    if not middle:
        raise MeasureError("no conversions to compare")
    middle, end = np.array(middle), np.array(end)
    return {"residue_rms": float(np.sqrt(np.mean(end ** 2))), "residue_worst": float(np.max(np.abs(end))),
            "midhold_rms": float(np.sqrt(np.mean(middle ** 2))), "midhold_worst": float(np.max(np.abs(middle))),
            "end_differences": end, "middle_differences": middle}


def backend_codes(residues, vref, bits=BACKEND_BITS):
    """An ideal back end over +-vref: mid-rise codes from 0 to 2^bits - 1."""
    half = 2 ** (bits - 1)
    return np.clip(np.floor(np.asarray(residues) / vref * half) + half, 0, 2 * half - 1).astype(int)


def rebuilt_tone(rows, vref, bits=BACKEND_BITS):
    half = 2 ** (bits - 1)
    levels = np.array([stage.dac_level(row["bits"]) for row in rows])
    codes = backend_codes([row["end"] for row in rows], vref, bits)
    return (levels * vref + (codes - half + 0.5) * vref / half) / 4


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherent record: the signal bin against every other bin but DC."""
    samples = np.asarray(samples, float)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    if len(samples) < 8 or not 0 < cycles < len(power) - 1:
        raise MeasureError("the tone record is too short for its cycles")
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise MeasureError(f"the largest tone is not in bin {cycles}")
    rest = float(np.sum(power[1:]) - power[cycles])
    if rest <= 0:
        raise MeasureError("the tone record has no noise at all")
    return 10 * math.log10(power[cycles] / rest)


def print_block(gains, hold, decisions):
    """The block figures, printed as soon as they are known, so that a later failure keeps them."""
    block = "hold block: extracted front, other blocks schematic"
    print(f"tau_ns = {hold['tau'] * 1e9:.4f} (fitted, {block})")
    print(f"tau2_ns = {hold['tau2'] * 1e9:.4f} (fitted, {block})")
    print(f"gain_error = {gains['gain_error']:.6f} (input term, {block})")
    print(f"dac_gain_error = {gains['dac_gain_error']:.6f} (DAC term, {block})")
    print(f"offset_mv = {gains['offset'] * 1e3:.4f} (at the output, {block})")
    print(f"slew_v_per_ns = {hold['slew'] * 1e-9:.4f} (fitted, {block})")
    print(f"hold_fit_rms_mv = {hold['hold_fit_rms'] * 1e3:.4f} (fitted hold against the {block}, from 1 ns after the select)")
    print(f"gain_difference_pct = {decisions['gain_difference'] * 100:.4f} (comparator 4 against the MDAC, {block})")
    print(f"decision_ns = {decisions['decision'] * 1e9:.4f} (comparator 4 at 10 mV overdrive, {block})", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block runs, the stage on transistors, the model in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temperature", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--vref", type=float,
                        default=float(os.environ.get("SIGNOFF_VREFP", "nan")) - float(os.environ.get("SIGNOFF_VREFN", "nan")))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    args = parser.parse_args(argv)
    cpu = {}
    try:
        for name in ("folder", "header", "netlist"):
            if not getattr(args, name) or not Path(getattr(args, name)).exists():
                raise MeasureError(f"no {name}: run under signoff, or give --{name}")
        if not math.isfinite(args.temperature) or not math.isfinite(args.vref):
            raise MeasureError("no corner temperature or references (SIGNOFF_TEMP, SIGNOFF_VREFP, SIGNOFF_VREFN)")
        folder = Path(args.folder)

        # TRANSISTOR RUNS
        run_decks(["stage", "hold", "noise"], folder, args.header, args.netlist, cpu)

        hold_table = load(folder / "model_hold.txt")
        records = hold_block(hold_table, args.vref)
        gains = fit_gains(records)
        hold = fit_hold(hold_table, records, gains)
        hold["hold_delay"] = float(np.mean([r["hold_start"] for r in records])) - T_PHI2
        decisions = fit_decisions(records)
        print_block(gains, hold, decisions)
        clear = clear_figures(hold_table, records)
        noise = noise_figures(load(folder / "model_noise.txt"), (folder / "model_noise.log").read_text(errors="replace"),
                              args.temperature)

        # MODEL RUNS
        process, handle = start(["iverilog", "-g2012", "-o", "stage_model.vvp", str(MODEL / "stage_model.sv"),
                                 str(MODEL / "stage_model_bench.sv")], folder, "iverilog.log")
        code, cpu["iverilog"] = finish(process, handle)
        if code != 0:
            raise MeasureError(f"iverilog failed; see {folder / 'iverilog.log'}")
        stage_table = load(folder / "stage.txt")
        transistor = stage_residues(stage_table)
        levels = [differential(stage_table, "v(vin_p_src)", "v(vin_n_src)", TSTART + n * TPERIOD + T_SAMPLE)
                  for n in range(STAGE_WARMUP + STAGE_COUNT)]
        (folder / "model_levels.txt").write_text("".join(f"{level:.9g}\n" for level in levels))
        # ngspice devices are silent in transient, so the model runs without its noise here.
        quiet = model_parameters(gains, hold, clear, decisions, noise, args.seed, noise_on=False)
        model = run_model(folder, "model_levels", quiet, ["+levels=model_levels.txt"], cpu)
        figures = agreement(transistor, model)
        tone = run_model(folder, "model_tone", model_parameters(gains, hold, clear, decisions, noise, args.seed),
                         [f"+tone={TONE_CYCLES}", f"+points={TONE_POINTS}", f"+amplitude={TONE_AMPLITUDE}",
                          f"+warmup={TONE_WARMUP}"], cpu)
        tone = [row for row in tone if row["index"] >= TONE_WARMUP]
        if len(tone) != TONE_POINTS:
            raise MeasureError(f"the tone record holds {len(tone)} conversions, not {TONE_POINTS}")
        sndr = sndr_db(rebuilt_tone(tone, hold["vref"]), TONE_CYCLES)
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu["script"] = own.ru_utime + own.ru_stime
    for row, middle, end in zip(transistor, figures["middle_differences"], figures["end_differences"]):
        print(f"conversion {row['index']}: vin {row['vin'] * 1e3:8.2f} mV  D {row['level']:+d}  residue {row['end'] * 1e3:8.2f} mV"
              f"  model less transistors: middle {middle * 1e3:+7.3f} mV, end {end * 1e3:+7.3f} mV")
    sources = "model against transistors (extracted front, other blocks schematic)"
    print(f"residue_rms_mv = {figures['residue_rms'] * 1e3:.4f} ({sources}, end of hold)")
    print(f"residue_worst_mv = {figures['residue_worst'] * 1e3:.4f} ({sources}, end of hold)")
    print(f"midhold_rms_mv = {figures['midhold_rms'] * 1e3:.4f} ({sources}, 37.0 ns)")
    print(f"midhold_worst_mv = {figures['midhold_worst'] * 1e3:.4f} ({sources}, 37.0 ns)")
    total = math.hypot(4 * noise["noise_sampled"], noise["noise_hold"])
    print(f"noise_sampled_uv = {noise['noise_sampled'] * 1e6:.2f} (estimate: kT/C of {noise['sampling_capacitance'] * 1e12:.3f}"
          f" pF a side, input-referred)")
    print(f"noise_hold_uv = {noise['noise_hold'] * 1e6:.2f} (estimate: amplifier in hold from .noise above {NOISE_FROM / 1e6:g} MHz,"
          f" schematic, at the output)")
    print(f"noise_uv = {total * 1e6:.2f} (estimate at the output: kT/C of {noise['sampling_capacitance'] * 1e12:.3f} pF a side"
          f" and the amplifier in hold from .noise above {NOISE_FROM / 1e6:g} MHz, schematic)")
    print(f"sndr_db = {sndr:.3f} (model with its noise estimates, ideal {BACKEND_BITS}-bit back end, {TONE_POINTS} points)")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
