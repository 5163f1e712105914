import argparse
import os
import sys

import numpy as np

# TIMING OF ONE CONVERSION (benches/clocks.spice)
TSTART = 1e-9
TPERIOD = 50e-9
T_SAMPLE = 23.0e-9      # phi1e falls
T_RESIDUE = 47.9e-9     # just ahead of the phi2e edge that samples the residue
MIN_WARMUP = 3

REFERENCE_SOURCES = ("p_vcm", "p_vcmi", "p_vrefp", "p_vrefn")


class MeasureError(Exception):
    pass


class UndecidedError(MeasureError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def value_at(table, name, time):
    times = table[next(iter(table))]
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"{name} wanted at {time:.4g} s, data covers {times[0]:.4g} to {times[-1]:.4g} s")
    return float(np.interp(time, times, column(table, name)))


def logic_level(voltage, vdd):
    if voltage > 0.8 * vdd:
        return 1
    if voltage < 0.2 * vdd:
        return 0
    raise UndecidedError(f"decision at {voltage:.3f} V is no logic level (vdd {vdd:.3f} V)")


def cap_levels(bits):
    """The level of each DAC capacitor by the selection rule of dac_logic (t1 first)."""
    t = dict(zip(range(1, 7), bits))
    return [1 if t[3 + j] else (0 if t[4 - j] else -1) for j in (1, 2, 3)]


def dac_level(bits):
    """Levels the DAC subtracts, by the selection rule of dac_logic (t1 first)."""
    return sum(cap_levels(bits))


def decisions(table, when):
    """t1 to t6 as logic levels at one instant."""
    vdd = value_at(table, "v(vdd)", when)
    return [logic_level(value_at(table, f"v(t{k})", when), vdd) for k in range(1, 7)]


def rebuild(level, residue, vref):
    return (level * vref + residue) / 4.0


def conversion(table, index):
    start = TSTART + index * TPERIOD
    vin = value_at(table, "v(vin_p_src)", start + T_SAMPLE) - value_at(table, "v(vin_n_src)", start + T_SAMPLE)
    when = start + T_RESIDUE
    residue = value_at(table, "v(res_p)", when) - value_at(table, "v(res_n)", when)
    vref = value_at(table, "v(vrefp)", when) - value_at(table, "v(vrefn)", when)
    bits = decisions(table, when)
    level = dac_level(bits)
    rebuilt = rebuild(level, residue, vref)
    return {"index": index, "vin": vin, "bits": bits, "level": level,
            "residue": residue, "vref": vref, "error": rebuilt - vin}


def conversions(table, warmup, count):
    if warmup < MIN_WARMUP:
        raise MeasureError(f"record starts inside the {MIN_WARMUP} warm-up conversions")
    if count < 1:
        raise MeasureError("empty record")
    return [conversion(table, index) for index in range(warmup, warmup + count)]


def print_record(record):
    code = "".join(str(bit) for bit in record["bits"])
    print(f"conversion {record['index']}: vin {record['vin'] * 1e3:8.2f} mV  code {code}  D {record['level']:+d}"
          f"  residue {record['residue'] * 1e3:8.2f} mV  vref {record['vref'] * 1e3:7.2f} mV"
          f"  error {record['error'] * 1e3:+7.3f} mV")


def worst_error(records):
    return max(records, key=lambda record: abs(record["error"]))


def average(table, name, start, stop):
    times = column(table, next(iter(table)))
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"power window {start:.4g} to {stop:.4g} s lies outside the data")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, column(table, name))
    return float(np.trapezoid(values, grid) / (stop - start))


def stage_power(table, warmup, count):
    """Supply power plus what the stage draws from each reference; a reference that sinks gives nothing back."""
    start = TSTART + warmup * TPERIOD
    stop = start + count * TPERIOD
    total = average(table, "p_vdd", start, stop)
    for name in REFERENCE_SOURCES:
        total += max(0.0, average(table, name, start, stop))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rebuilt input and power from the stage bench")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stage.txt"))
    parser.add_argument("--warmup", type=int, default=3)
    parser.add_argument("--conversions", type=int, default=16)
    args = parser.parse_args(argv)
    try:
        table = read_table(args.data)
        records = conversions(table, args.warmup, args.conversions)
        power = stage_power(table, args.warmup, args.conversions)
    except MeasureError as error:
        print(f"stage measurement failed: {error}", file=sys.stderr)
        return 1
    for record in records:
        print_record(record)
    print(f"error_mv = {abs(worst_error(records)['error']) * 1e3:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
