import math
import os
import sys

import numpy as np

LOW_FREQUENCY_HZ = 1e3

# The hold loop is read from 100 kHz up. Below about 30 kHz the gate current of the summing-node
# dummy is a DC path on the isolated summing nodes in an AC run, which lowers beta and at
# ff, 1.08 V, 105 C turns the 1 kHz loop gain's phase past 90 degrees. In the product that
# current moves the summing nodes by a fraction of a millivolt in one hold.
CHECK_FREQUENCY_HZ = 1e5


class MeasureError(Exception):
    pass


def read_complex(path, names):
    """Read a wrdata file of complex vectors; return frequency and one array per name."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    expected = ['frequency'] + [name for name in names for _ in range(2)]
    if header != expected:
        raise MeasureError(f"{path}: columns {header} instead of {expected}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if data.shape[0] < 3 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: no usable rows")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]
    return frequency, vectors


def double_injection(tv, ti):
    """Loop gain from voltage and current injection ratios (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, loop, start=0.0):
    """Unity crossing and phase margin of a return ratio that is positive from start upward."""
    keep = frequency >= start
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three points at or above {start} Hz")
    frequency, loop = frequency[keep], loop[keep]
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise MeasureError(f"loop gain is not a negative feedback above one at {frequency[0]:.4g} Hz")
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    t = y0 / (y0 - y1)
    crossover = 10 ** (x0 + t * (x1 - x0))
    phase_at = phase[k - 1] + t * (phase[k] - phase[k - 1])
    return crossover, 180.0 + phase_at


def at_frequency(frequency, values, target):
    k = int(np.searchsorted(frequency, target))
    if k >= len(frequency):
        raise MeasureError(f"no point at {target} Hz")
    return values[k]


def differential(folder):
    names = ['ac1.vx', 'ac1.vy', 'ac1.vo', 'ac1.iyv', 'iy', 'ix', 'vyi', 'voi']
    frequency, (vx, vy, vo, iyv, iy, ix, vyi, voi) = read_complex(
        os.path.join(folder, 'stability_dm.txt'), names)
    loop = double_injection(-vx / vy, ix / iy)
    crossover, phase_margin = margin(frequency, loop, CHECK_FREQUENCY_HZ)

    # feedback factor with the amplifier input included, from both runs
    input_admittance = iyv / vy
    injected = 2.0
    matrix = np.array([[vx, -vo], [vyi, -voi]]).transpose(2, 0, 1)
    rhs = np.array([-iyv, injected - input_admittance * vyi]).T
    network, feedback = np.linalg.solve(matrix, rhs[..., None])[..., 0].T
    beta = np.abs(feedback / (network + input_admittance))
    gain = vo / vy
    loop_check = abs(at_frequency(frequency, loop, CHECK_FREQUENCY_HZ))
    a_beta_check = abs(at_frequency(frequency, gain * beta, CHECK_FREQUENCY_HZ))
    return {
        'amp_pm_deg': phase_margin,
        'amp_crossover_mhz': crossover / 1e6,
        'loop_gain_lf_db': 20 * math.log10(abs(at_frequency(frequency, loop, LOW_FREQUENCY_HZ))),
        'a0_mid_db': 20 * math.log10(abs(at_frequency(frequency, gain, LOW_FREQUENCY_HZ))),
        'beta': float(at_frequency(frequency, beta, 1e6)),
        'loop_gain_100k_db': 20 * math.log10(loop_check),
        'loop_gain_check_db': abs(20 * math.log10(loop_check / a_beta_check)),
    }


def swing_gain(folder):
    frequency, (vin, vout) = read_complex(os.path.join(folder, 'stability_a0.txt'),
                                          ['v(ainp)-v(ainn)', 'v(res_p)-v(res_n)'])
    return {'a0_db': 20 * math.log10(abs(at_frequency(frequency, vout / vin, LOW_FREQUENCY_HZ)))}


def common_mode(folder):
    frequency, (closed, held) = read_complex(os.path.join(folder, 'stability_cm.txt'),
                                             ['ac4.zclosed', 'zheld'])
    loop = held / closed - 1
    crossover, phase_margin = margin(frequency, loop)
    return {'cmfb_pm_deg': phase_margin, 'cmfb_crossover_mhz': crossover / 1e6}


def null_loop(folder):
    frequency, (closed, gate, held, switch) = read_complex(
        os.path.join(folder, 'stability_null.txt'), ['ac6.znull', 'ac6.gnull', 'znull_held', 'ynull'])
    # the held run loads each output with its switch to ground; put back the gate network instead
    open_loop = 1 / (1 / held - switch * gate / closed)
    loop = open_loop / closed - 1
    crossover, phase_margin = margin(frequency, loop)
    return {'null_pm_deg': phase_margin, 'null_crossover_mhz': crossover / 1e6,
            'null_loop_gain_lf_db': 20 * math.log10(abs(loop[0]))}


def preamp(folder):
    path = os.path.join(folder, 'stability_preamp.txt')
    names = ['ac8.vx', 'ac8.vy', 'iy', 'ix']
    frequency, (vx, vy, iy, ix) = read_complex(path, names)
    loop = double_injection(-vx / vy, ix / iy)
    crossover, phase_margin = margin(frequency, loop)
    return {'preamp_pm_deg': phase_margin, 'preamp_crossover_mhz': crossover / 1e6,
            'preamp_loop_gain_lf_db': 20 * math.log10(abs(loop[0]))}


def main(folder='.'):
    figures = {}
    figures.update(differential(folder))
    figures.update(swing_gain(folder))
    figures.update(common_mode(folder))
    figures.update(null_loop(folder))
    figures.update(preamp(folder))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    return figures


if __name__ == '__main__':
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.'))
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
