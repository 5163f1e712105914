import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'measure'))
import stability  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, 'tests', 'cases', 'stability'))
import make_cases  # noqa: E402

CASES = os.path.join(ROOT, 'tests', 'cases', 'stability')
SCRIPT = os.path.join(ROOT, 'measure', 'stability.py')


def two_pole_margin(t0, f1, f2):
    """Exact crossover and phase margin of t0 / ((1 + jf/f1)(1 + jf/f2))."""
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = t0 / math.sqrt((1 + (middle / f1) ** 2) * (1 + (middle / f2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / f1) + math.atan(low / f2))


def two_pole(frequency, t0, f1, f2):
    s = 1j * frequency
    return t0 / ((1 + s / f1) * (1 + s / f2))


# CASE FILES
# The files in tests/cases/stability hold these loops: amplifier 4000 with poles at
# 100 kHz and 300 MHz behind beta = 0.25, a flat 70 dB at the swing, a common-mode
# loop of 300 with poles at 200 kHz and 50 MHz, a null loop of 400 with poles at
# 200 kHz and 100 MHz seen through a loaded held impedance, and a preamp loop of 5
# with poles at 30 MHz and 3 GHz.

def test_case_figures():
    figures = stability.main(CASES)
    crossover, margin = two_pole_margin(1000.0, 1e5, 3e8)
    assert figures['amp_pm_deg'] == pytest.approx(margin, abs=0.3)
    assert figures['amp_crossover_mhz'] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures['loop_gain_lf_db'] == pytest.approx(20 * math.log10(1000.0), abs=0.05)
    assert figures['a0_mid_db'] == pytest.approx(20 * math.log10(4000.0), abs=0.05)
    assert figures['beta'] == pytest.approx(0.25, rel=1e-3)
    assert figures['loop_gain_check_db'] == pytest.approx(0.0, abs=0.05)
    assert figures['loop_gain_100k_db'] == pytest.approx(
        20 * math.log10(abs(two_pole(1e5, 1000.0, 1e5, 3e8))), abs=0.05)
    assert figures['a0_db'] == pytest.approx(70.0, abs=0.01)
    crossover, margin = two_pole_margin(300.0, 2e5, 5e7)
    assert figures['cmfb_pm_deg'] == pytest.approx(margin, abs=0.3)
    assert figures['cmfb_crossover_mhz'] == pytest.approx(crossover / 1e6, rel=0.01)
    crossover, margin = two_pole_margin(400.0, 2e5, 1e8)
    assert figures['null_pm_deg'] == pytest.approx(margin, abs=0.3)
    assert figures['null_crossover_mhz'] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures['null_loop_gain_lf_db'] == pytest.approx(20 * math.log10(400.0), abs=0.05)
    crossover, margin = two_pole_margin(5.0, 3e7, 3e9)
    assert figures['preamp_pm_deg'] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize('switch', [0.0, 0.5, 5.0])
def test_null_loop_takes_out_switch_load(tmp_path, switch):
    make_cases.write_null('stability_null.txt', make_cases.two_pole(400.0, 2e5, 1e8), switch, str(tmp_path))
    figures = stability.null_loop(str(tmp_path))
    crossover, margin = two_pole_margin(400.0, 2e5, 1e8)
    assert figures['null_pm_deg'] == pytest.approx(margin, abs=0.3)
    assert figures['null_crossover_mhz'] == pytest.approx(crossover / 1e6, rel=0.01)


def test_null_loop_ignoring_switch_load_reads_low(tmp_path):
    # the held impedance alone, with the switch load left in, gives a loop gain far below 400
    make_cases.write_null('stability_null.txt', make_cases.two_pole(400.0, 2e5, 1e8), 0.5, str(tmp_path))
    frequency, (closed, gate, held, switch) = stability.read_complex(
        str(tmp_path / 'stability_null.txt'), ['ac6.znull', 'ac6.gnull', 'znull_held', 'ynull'])
    assert abs(held[0] / closed[0] - 1) < 2
    assert stability.null_loop(str(tmp_path))['null_loop_gain_lf_db'] == pytest.approx(52.04, abs=0.05)


def test_null_loop_rejects_positive_feedback(tmp_path):
    make_cases.write_null('stability_null.txt', -make_cases.two_pole(400.0, 2e5, 1e8) - 2, 0.5, str(tmp_path))
    with pytest.raises(stability.MeasureError):
        stability.null_loop(str(tmp_path))


def test_double_injection_known_loop():
    # gm = 10 mS into 1 kohm, input 2 kohm: the return ratio is gm (1k || 2k) = 6.667
    assert stability.double_injection(10.5, 22.0) == pytest.approx(20 / 3)


@pytest.mark.parametrize('f2', [5e6, 1e8])
def test_margin_tracks_second_pole(f2):
    frequency = np.logspace(2, 10, 8 * 40 + 1)
    crossover, margin = stability.margin(frequency, two_pole(frequency, 2000.0, 1e4, f2))
    expected_crossover, expected_margin = two_pole_margin(2000.0, 1e4, f2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_margin_rejects_positive_feedback():
    frequency = np.logspace(2, 10, 100)
    with pytest.raises(stability.MeasureError):
        stability.margin(frequency, -two_pole(frequency, 2000.0, 1e4, 1e8))


def test_margin_rejects_loop_below_one():
    frequency = np.logspace(2, 10, 100)
    with pytest.raises(stability.MeasureError):
        stability.margin(frequency, two_pole(frequency, 0.5, 1e4, 1e8))


def copy_cases(folder, missing=None):
    for name in os.listdir(CASES):
        if name.endswith('.txt') and name != missing:
            shutil.copy(os.path.join(CASES, name), folder)


@pytest.mark.parametrize('missing', ['stability_cm.txt', 'stability_null.txt', 'stability_preamp.txt'])
def test_missing_file_exits_nonzero(tmp_path, missing):
    copy_cases(tmp_path, missing)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert ' = ' not in result.stdout


def test_garbled_file_exits_nonzero(tmp_path):
    copy_cases(tmp_path)
    lines = open(tmp_path / 'stability_cm.txt').read().splitlines()
    lines[5] = lines[5][:20] + ' garbled'
    (tmp_path / 'stability_cm.txt').write_text('\n'.join(lines) + '\n')
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_swapped_columns_fail(tmp_path):
    copy_cases(tmp_path)
    text = open(tmp_path / 'stability_cm.txt').read()
    header, rest = text.split('\n', 1)
    header = header.replace('ac4.zclosed', 'first').replace('zheld', 'ac4.zclosed').replace('first', 'zheld')
    (tmp_path / 'stability_cm.txt').write_text(header + '\n' + rest)
    with pytest.raises(stability.MeasureError):
        stability.main(str(tmp_path))


def test_hold_loop_is_read_from_100_khz():
    frequency = np.logspace(3, 10, 281)
    loop = two_pole(frequency, 1000.0, 1e4, 3e8)
    leak = (1j * frequency / 3e3) / (1 + 1j * frequency / 3e3)
    with pytest.raises(stability.MeasureError):
        stability.margin(frequency, loop * leak ** 2)
    crossover, margin = stability.margin(frequency, loop * leak ** 2, stability.CHECK_FREQUENCY_HZ)
    expected_crossover, expected_margin = two_pole_margin(1000.0, 1e4, 3e8)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
