#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

TSTART = 1e-9
TPERIOD = 50e-9
SAMPLE_AT = 24.5e-9
WARMUP = 3
RECORD = 49
CYCLES = 12

MDAC_PLATES = [f"xfront.xcaps_{side}.top{j}" for side in ("p", "n") for j in range(4)]
COMPARATORS = {1: "xsampling1", 2: "xsampling2", 3: "xsampling3", 4: "xfront.xcmp4",
               5: "xsampling5", 6: "xsampling6"}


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
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def sample_times(first=WARMUP, count=RECORD):
    if first < WARMUP:
        raise MeasureError(f"record starts at conversion {first}, inside the {WARMUP} warm-up conversions")
    return TSTART + (first + np.arange(count)) * TPERIOD + SAMPLE_AT


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"no column {name}") from None


def sampled(table, name, times):
    time = column(table, "time")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError("the table does not cover the record")
    return np.interp(times, time, column(table, name))


def mdac_samples(table, times):
    total = 0.0
    for j in range(4):
        plate_p = sampled(table, f"xfront.xcaps_p.top{j}", times)
        plate_n = sampled(table, f"xfront.xcaps_n.top{j}", times)
        total = total + (plate_p - sampled(table, "sum_p", times)) - (plate_n - sampled(table, "sum_n", times))
    return total / 4


def comparator_samples(table, times, prefix):
    side_p = sampled(table, f"{prefix}.plate_p", times) - sampled(table, f"{prefix}.bottom_p", times)
    side_n = sampled(table, f"{prefix}.plate_n", times) - sampled(table, f"{prefix}.bottom_n", times)
    return side_p - side_n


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


def measure(table, first=WARMUP, count=RECORD):
    times = sample_times(first, count)
    mdac = mdac_samples(table, times)
    figures = {"difference_mv": 0.0, "sfdr_db": sfdr_db(mdac),
               "mdac_amplitude_mv": 1000 * amplitude(mdac)}
    worst_sfdr = None
    for number, prefix in COMPARATORS.items():
        comparator = comparator_samples(table, times, prefix)
        difference = 1000 * float(np.max(np.abs(mdac - comparator)))
        figures[f"difference{number}_mv"] = difference
        figures["difference_mv"] = max(figures["difference_mv"], difference)
        sfdr = sfdr_db(comparator)
        worst_sfdr = sfdr if worst_sfdr is None else min(worst_sfdr, sfdr)
    figures["sfdr_sub_worst_db"] = worst_sfdr
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled difference and SFDR of the sampling bench")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sampling.txt"))
    parser.add_argument("--first", type=int, default=WARMUP)
    parser.add_argument("--count", type=int, default=RECORD)
    args = parser.parse_args(argv)
    try:
        figures = measure(read_table(args.data), args.first, args.count)
    except MeasureError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
