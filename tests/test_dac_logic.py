import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "dac_logic.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

SLOT = 1.5e-9
EDGE = 50e-12
VDD = 1.2
CODES = list(range(64))
SELECTS = [f"{level}{j}" for j in (1, 2, 3) for level in ("hi", "mid", "lo")]


def pwl(levels, first=0.0):
    points = [(0.0, first)]
    for index, level in enumerate(levels):
        start = (index + 1) * SLOT
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def expected(code):
    t = [None] + [(code >> (k - 1)) & 1 for k in range(1, 7)]
    levels = {}
    for j in (1, 2, 3):
        if t[3 + j]:
            levels[j] = "hi"
        elif t[4 - j]:
            levels[j] = "mid"
        else:
            levels[j] = "lo"
    return levels


def write_deck(folder):
    lines = ["dac_logic codes",
             f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
             f".include {NETLIST}",
             f"Vvdd vdd 0 {VDD}",
             "Vvss vss 0 0"]
    for k in range(1, 7):
        bits = [VDD * ((code >> (k - 1)) & 1) for code in CODES]
        lines.append(f"Vt{k} t{k} 0 PWL({pwl(bits)})")
        lines.append(f"Vready{k} ready{k} 0 {VDD}")
    # phi2 stays low for the first slot, so the gating is seen too
    lines.append(f"Vphi2 phi2_t 0 PWL(0 0 {SLOT:.4e} 0 {SLOT + EDGE:.4e} {VDD})")
    ports = " ".join(f"{name} {name}_n" for name in SELECTS)
    lines.append("Xdut t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6 phi2_t "
                 f"{ports} vdd vss dac_logic")
    for name in SELECTS:
        lines.append(f"Cload_{name} {name} 0 10f")
        lines.append(f"Cload_{name}_n {name}_n 0 10f")
    stop = (len(CODES) + 1) * SLOT
    vectors = " ".join(f"v({name}) v({name}_n)" for name in SELECTS)
    lines += [".control",
              "set num_threads=1",
              "option reltol=1e-4 method=gear",
              f"save {vectors}",
              f"tran 20p {stop:.4e}",
              f"wrdata {folder}/selects.txt {vectors}",
              ".endc",
              ".end"]
    deck = folder / "dac_logic.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_codes(folder):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make netlists"
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    deck = write_deck(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "selects.txt")
    time = data[:, 0]
    values = {}
    for index, name in enumerate(SELECTS):
        values[name] = data[:, 1 + 4 * index]
        values[name + "_n"] = data[:, 3 + 4 * index]
    return time, values


def sample(time, values, at):
    return {name: float(np.interp(at, time, trace)) > VDD / 2 for name, trace in values.items()}


def test_all_codes_select_one_level_at_most(tmp_path):
    time, values = run_codes(tmp_path)

    idle = sample(time, values, SLOT - 0.1e-9)
    assert not any(idle[name] for name in SELECTS), "a select is asserted with phi2 low"

    for slot, code in enumerate(CODES, start=1):
        state = sample(time, values, (slot + 1) * SLOT - 0.1e-9)
        for name in SELECTS:
            assert state[name] != state[name + "_n"], f"code {code:06b}: {name} and its complement agree"
        for j in (1, 2, 3):
            chosen = [level for level in ("hi", "mid", "lo") if state[f"{level}{j}"]]
            assert len(chosen) <= 1, f"code {code:06b}: capacitor {j} selects {chosen}"

        ones = bin(code).count("1")
        if code == (1 << ones) - 1:
            want = expected(code)
            for j in (1, 2, 3):
                assert state[f"{want[j]}{j}"], f"code {code:06b}: capacitor {j} should select {want[j]}"
            level = sum(state[f"hi{j}"] for j in (1, 2, 3)) - sum(state[f"lo{j}"] for j in (1, 2, 3))
            assert level == ones - 3


def test_expected_levels_of_the_rule():
    assert expected(0b000000) == {1: "lo", 2: "lo", 3: "lo"}
    assert expected(0b011111) == {1: "hi", 2: "hi", 3: "mid"}
    assert expected(0b111111) == {1: "hi", 2: "hi", 3: "hi"}
    assert expected(0b001000) == {1: "hi", 2: "lo", 3: "lo"}
