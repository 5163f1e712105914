import numpy as np

import stage

NAMES = ["time", "v(vdd)", "v(vin_p_src)", "v(vin_n_src)", "v(res_p)", "v(res_n)"] + \
        [f"v(t{k})" for k in range(1, 7)] + \
        ["v(vrefp)", "v(vrefn)", "p_vdd", "p_vcm", "p_vcmi", "p_vrefp", "p_vrefn"]
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]


def ideal(vin, vref=0.5):
    bits = [int(vin > threshold) for threshold in THRESHOLDS]
    level = sum(bits) - 3
    return bits, 4 * vin - level * vref


def phase_values(time, levels, residue_shift, residue_sign):
    """Bench signals at one instant: the input moves 30 ns into each conversion, the residue is
    cleared through phi1 and settles in hold, and the decisions change 1 ns after phil rises."""
    count = len(levels)
    index = int(max(time - stage.TSTART, 0) // stage.TPERIOD)
    phase = time - stage.TSTART - index * stage.TPERIOD
    index = min(index, count - 1)
    vin = levels[index] if phase < 30e-9 or index == count - 1 else levels[index + 1]
    shift = residue_shift[index] if isinstance(residue_shift, list) else residue_shift
    _, final = ideal(levels[index])
    residue = 0.0 if phase < 25e-9 else (residue_sign * final + shift) * (1 - np.exp(-(phase - 25e-9) / 1e-9))
    decided = index if phase >= 27.5e-9 else index - 1
    bits = ideal(levels[decided])[0] if decided >= 0 else [0] * 6
    return vin, residue, bits


def write_table(path, levels, residue_shift=0.0, residue_sign=1.0, power=None, vdd=1.2, end=None):
    power = power or {"p_vdd": 2e-3}
    rows = []
    stop = end if end is not None else stage.TSTART + len(levels) * stage.TPERIOD
    for time in np.arange(0.0, stop + 1e-12, 0.1e-9):
        vin, residue, bits = phase_values(time, levels, residue_shift, residue_sign)
        row = [time, vdd, 0.6 + vin / 2, 0.6 - vin / 2, 0.6 + residue / 2, 0.6 - residue / 2]
        row += [vdd * bit for bit in bits]
        row += [0.85, 0.35]
        row += [power.get(name, 0.0) for name in ("p_vdd", "p_vcm", "p_vcmi", "p_vrefp", "p_vrefn")]
        rows.append(row)
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


def write_columns(path, columns):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames: time, then v(NET)."""
    names = ["time"] + [f"v({name})" for name in columns if name != "time"]
    values = [columns["time"]] + [columns[name] for name in columns if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(values), fmt="%.10e")
    return path
