#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

TSTART = 1e-9
TPERIOD = 50e-9
WARMUP = 3
RECORD = 13
CYCLES = 3

# phi1e falls 23.0 ns into a conversion. The residue is read 100 ps before phi2e crosses 50 %
# at 48.0 ns, ahead of the next stage's charge injection.
EDGE_WINDOW = (20e-9, 25e-9)
EDGE_SHARE = 0.25
RESIDUE_AT = 47.9e-9

# differential step of the bench, 10 ps long, 10 ns into the track phase of conversion 2
STEP = 0.1
STEP_AT = TSTART + 2 * TPERIOD + 10e-9 + 5e-12
STEP_SETTLED = 5e-9

COMPARATORS = {1: "xrow.xsampling1", 2: "xrow.xsampling2", 3: "xrow.xsampling3", 4: "xfront.xcmp4",
               5: "xrow.xsampling5", 6: "xrow.xsampling6"}


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or data.shape[1] != len(header) or data.shape[0] < 2:
        raise MeasureError(f"{path} has no usable table")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if "time" not in table or np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path} has no rising time column")
    return table


def column(table, name):
    """A net inside a drawn cell is flat in its extraction: xfront.xcaps_p.top0 is xfront.xcaps_p_top0."""
    instance, _, inner = name.partition(".")
    for key in (name, f"{instance}.{inner.replace('.', '_')}" if inner else name):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name}")


def conversions(first=WARMUP, count=RECORD):
    if first < WARMUP:
        raise MeasureError(f"record starts at conversion {first}, inside the {WARMUP} warm-up conversions")
    return first + np.arange(count)


def at(table, name, times):
    time = column(table, "time")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError("the table does not cover the record")
    return np.interp(times, time, column(table, name))


# INSTANTS

def sample_instants(table, first=WARMUP, count=RECORD):
    """The fall of phi1e_t through a quarter of its high level, once in each conversion."""
    time = column(table, "time")
    clock = column(table, "phi1e_t")
    instants = []
    for number in conversions(first, count):
        start = TSTART + number * TPERIOD
        if start + EDGE_WINDOW[1] > time[-1]:
            raise MeasureError("the table does not cover the record")
        inside = (time >= start + EDGE_WINDOW[0]) & (time <= start + EDGE_WINDOW[1])
        high = np.interp(start + EDGE_WINDOW[0], time, clock)
        level = EDGE_SHARE * high
        index = np.flatnonzero(inside)
        above = clock[index] >= level
        falls = np.flatnonzero(above[:-1] & ~above[1:])
        if high < 0.5 or len(falls) != 1:
            raise MeasureError(f"conversion {number}: no single fall of phi1e_t near 23 ns")
        j = index[falls[0]]
        share = (clock[j] - level) / (clock[j] - clock[j + 1])
        instants.append(time[j] + share * (time[j + 1] - time[j]))
    return np.array(instants)


def residue_instants(table, first=WARMUP, count=RECORD):
    times = TSTART + conversions(first, count) * TPERIOD + RESIDUE_AT
    if np.any(at(table, "phi1e_t", times) > 0.1):
        raise MeasureError("phi1e_t is not low at the residue instant")
    return times


# HELD VALUES
# A path's held value is the differential voltage across its sampling capacitance where phi1e_t
# falls through a quarter of its high level. The summing or bottom node has just been isolated
# there and still sits with the other side, so the charge it holds is all on the sampling
# capacitance. Later the tracking plates share it with the node's parasitics, and in hold the
# amplifier's inputs and the DAC move those, so the MDAC read in hold is only reported.

def mdac_held(table, times):
    total = 0.0
    for j in range(4):
        total = total + (at(table, f"xfront.xcaps_p.top{j}", times) - at(table, "sum_p", times)) \
            - (at(table, f"xfront.xcaps_n.top{j}", times) - at(table, "sum_n", times))
    return total / 4


def comparator_held(table, prefix, times):
    side_p = at(table, f"{prefix}.plate_p", times) - at(table, f"{prefix}.bottom_p", times)
    side_n = at(table, f"{prefix}.plate_n", times) - at(table, f"{prefix}.bottom_n", times)
    return side_p - side_n


# TIME CONSTANTS
# The tracking error (the voltage across the capacitance less the source) removes the tone, so
# the step can be timed while the tone runs. The time constant is where 63.2 % of the step has
# been taken up.

def time_constant(table, across):
    time = column(table, "time")
    error = across - (column(table, "vin_p_src") - column(table, "vin_n_src"))
    if STEP_AT + STEP_SETTLED > time[-1]:
        raise MeasureError("the table does not cover the step")
    before = np.interp(STEP_AT - 0.1e-9, time, error)
    settled = np.interp(STEP_AT + STEP_SETTLED, time, error)
    start = before - STEP
    after = (time > STEP_AT) & (time < STEP_AT + STEP_SETTLED)
    if abs(np.min(error[after]) - start) > 0.1 * STEP or abs(settled - before) > 0.1 * STEP:
        raise MeasureError("no step of the bench in the tracking error")
    level = settled + (start - settled) * math.exp(-1)
    index = np.flatnonzero(after & (error >= level))
    if len(index) == 0:
        raise MeasureError("the tracking error does not settle after the step")
    j = index[0]
    share = (level - error[j - 1]) / (error[j] - error[j - 1])
    return time[j - 1] + share * (time[j] - time[j - 1]) - STEP_AT


def mdac_across(table):
    return (column(table, "xfront.xcaps_p.top1") - column(table, "sum_p")) \
        - (column(table, "xfront.xcaps_n.top1") - column(table, "sum_n"))


def comparator_across(table, prefix):
    return (column(table, f"{prefix}.plate_p") - column(table, f"{prefix}.bottom_p")) \
        - (column(table, f"{prefix}.plate_n") - column(table, f"{prefix}.bottom_n"))


# SPECTRUM

def sfdr_db(samples, cycles=CYCLES):
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    tones = spectrum[1:]
    if np.argmax(tones) + 1 != cycles:
        raise MeasureError(f"the largest tone is not in bin {cycles}")
    spurs = np.delete(tones, cycles - 1)
    return 20 * math.log10(spectrum[cycles] / max(np.max(spurs), 1e-15))


def amplitude(samples, cycles=CYCLES):
    spectrum = np.fft.rfft(samples)
    return 2 * abs(spectrum[cycles]) / len(samples)


def measure(table, first=WARMUP, count=RECORD, cycles=CYCLES):
    sampling = sample_instants(table, first, count)
    mdac = mdac_held(table, sampling)
    in_hold = mdac_held(table, residue_instants(table, first, count))
    figures = {"difference_mv": 0.0, "sfdr_db": sfdr_db(mdac, cycles),
               "mdac_amplitude_mv": 1000 * amplitude(mdac, cycles),
               "mdac_hold_shift_mv": 1000 * float(np.max(np.abs(in_hold - mdac)))}
    worst_sfdr = None
    for number, prefix in COMPARATORS.items():
        comparator = comparator_held(table, prefix, sampling)
        difference = 1000 * float(np.max(np.abs(mdac - comparator)))
        figures[f"difference{number}_mv"] = difference
        figures["difference_mv"] = max(figures["difference_mv"], difference)
        sfdr = sfdr_db(comparator, cycles)
        worst_sfdr = sfdr if worst_sfdr is None else min(worst_sfdr, sfdr)
    figures["sfdr_sub_worst_db"] = worst_sfdr
    figures["tau_mdac_ps"] = 1e12 * time_constant(table, mdac_across(table))
    figures["tau_sub_ps"] = 1e12 * time_constant(table, comparator_across(table, COMPARATORS[1]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled difference and SFDR of the sampling bench")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sampling.txt"))
    parser.add_argument("--first", type=int, default=WARMUP)
    parser.add_argument("--count", type=int, default=RECORD)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)
    if math.gcd(args.cycles, args.count) != 1:
        parser.error("the tone's cycles and the record's conversions must have no common factor")
    try:
        figures = measure(read_table(args.data), args.first, args.count, args.cycles)
    except MeasureError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
