#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

TSTART = 1e-9
TPERIOD = 50e-9
WARMUP = 3
RECORD = 13
CYCLES = 3

# phi1e_t falls 23.25 to 23.55 ns into a conversion, after the clock buffers
EDGE_WINDOW = (20e-9, 25e-9)
EDGE_SHARE = 0.25

# Hold instants, in s after the start of a conversion. phi1e_t has fallen by 23.6 ns at every
# corner, phi2 rises at 25.0 ns and phil at 26.5 ns. A comparator's charge is read twice while its
# plate still tracks, and at phil, its comparison instant. The instants in between are avoided,
# because at fast_cold the opening input switches take the bottom nodes' common mode to 30 mV for
# a few hundred ps, and their junctions then move 1 mV of differential charge. The summing nodes
# are read late in the hold, with the amplifier settled.
HOLD_READS = (23.85e-9, 24.0e-9, 26.5e-9)
TRACK_READS = 2
LATE_HOLD_READS = (40e-9, 44e-9, 47.9e-9)
BEFORE_PHI2 = 24.9e-9
PHIL = 26.5e-9

# A bottom node that the plate step at phi2 takes below QUIET_MIN leaks through its bottom switch
# (below ground, and near it at 105 C). Such a conversion takes its charge from the reads before
# phi2 alone, and is left out of the fit and the drift.
QUIET_MIN = 0.1
QUIET_COUNT = 3

# The comparator's auto-zero state is read here, before its sampling instant: phi1a_t has
# opened the auto-zero switches 0.5 ns before phi1e_t falls.
AUTO_ZERO_BEFORE = 0.25e-9

# A step under this gives no usable k
K_STEP_MIN = 0.025
# Held charge that moves more than this within a hold means a capacitance is missing
DRIFT_MAX = 0.5e-3

# differential step of the bench, 10 ps long, 10 ns into the track phase of conversion 2
STEP = 0.1
STEP_AT = TSTART + 2 * TPERIOD + 10e-9 + 5e-12
STEP_SETTLED = 5e-9

# MIM capacitors of the kit (capacitors_mod.lib, cornerCAP.lib): area and perimeter figures,
# the area figure scaled by the corner's section, and the temperature coefficients
CMIM_AREA = 1.5e-15          # F/um2 at cap_typ
CMIM_PERIMETER = 40e-18      # F/um at every corner
CMIM_CORNER = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9

DRAWN = 4
SCHEMATIC = (1, 2, 3, 5, 6)

# Nets of the stage as the deck saves them. The front is flat in its extraction.
FRONT = "xstage.xfront."
STAGE = "xstage."
TOP_NETS = {"vin_p", "vin_n", "res_p", "res_n", "vrefp", "vrefn", "vcm", "vcmi", "vdd", "vss"}
FRONT_PORTS = {"vin_p", "vin_n", "sum_p", "sum_n", "res_p", "res_n", "gsub_p", "gsub_n", "g4_p", "g4_n",
               "vtap9", "vtap7", "vrefp", "vrefn", "vcm", "vcmi", "vdd", "vss"}

FRONT_SAVED = (r"vin_[pn]", r"sum_[pn]", r"gsub_[pn]", r"gmdac_[pn]", r"g4_[pn]", r"bottom4_[pn]", r"xcmp4_plate_[pn]",
               r"xcaps_[pn]_top[0-3]")


def comparator_nets(number):
    if number == DRAWN:
        return {"plate": FRONT + "xcmp4_plate", "bottom": FRONT + "bottom4", "g": STAGE + "g4"}
    return {"plate": f"{STAGE}xsub.xrow.xsampling{number}.plate", "bottom": f"{STAGE}xsub.xrow.bottom{number}",
            "g": f"{STAGE}xsub.g{number}"}


class MeasureError(Exception):
    pass


# RECORD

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
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def conversions(first=WARMUP, count=RECORD):
    if first < WARMUP:
        raise MeasureError(f"record starts at conversion {first}, inside the {WARMUP} warm-up conversions")
    return first + np.arange(count)


def at(table, name, times):
    time = column(table, "time")
    times = np.asarray(times)
    if np.min(times) < time[0] or np.max(times) > time[-1]:
        raise MeasureError("the table does not cover the record")
    return np.interp(times, time, column(table, name))


def differential(table, net, times):
    return at(table, f"{net}_p", times) - at(table, f"{net}_n", times)


# NETLIST

def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_netlist(paths):
    """Subcircuit bodies, with continuation lines joined, and the capacitor corner and temperature."""
    lines = []
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        for line in text.lower().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    circuits, name, corner, temperature, params = {}, None, None, None, {}
    for line in lines:
        words = line.split()
        if words[0] == ".param":
            for name_value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9.][\w.+-]*)(?=\s|$)", line[6:]):
                params[name_value[0]] = name_value[1]
            continue
        if words[0] == ".subckt":
            name = words[1]
            circuits.setdefault(name, [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            circuits[name].append(words)
        elif words[0] == ".lib" and words[1].endswith("cornercap.lib"):
            corner = words[2]
        elif words[0] == ".temp":
            temperature = float(words[1])
    if corner not in CMIM_CORNER or temperature is None:
        raise MeasureError("the netlist names no capacitor corner or no temperature")
    return {"circuits": circuits, "corner": corner, "temperature": temperature, "params": params}


def capacitors(netlist, circuit, touching=None):
    """(node, node, farad, is_mim) for every capacitor element and MIM instance of a subcircuit,
    or for those on the nets named in touching."""
    if circuit not in netlist["circuits"]:
        raise MeasureError(f"the netlist has no subcircuit {circuit}")
    heat = netlist["temperature"] - 27
    mim = CMIM_CORNER[netlist["corner"]] * CMIM_AREA
    found = []
    for words in netlist["circuits"][circuit]:
        if touching is not None and not touching & set(words[1:3]):
            continue
        if words[0].startswith("c") and len(words) >= 4:
            text = words[3].removeprefix("c=")
            if text.startswith("{") and text.endswith("}"):
                if text[1:-1] not in netlist.get("params", {}):
                    raise MeasureError(f"cannot read the value {text}")
                text = netlist["params"][text[1:-1]]
            value = number(text)
            count = next((number(word[2:]) for word in words[4:] if word.startswith("m=")), 1.0)
            found.append((words[1], words[2], value * count, False))
        elif words[0].startswith("x") and "cap_cmim" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
            value = (mim * width * length + CMIM_PERIMETER * 2 * (width + length)) * (1 + CMIM_TC1 * heat + CMIM_TC2 * heat ** 2)
            found.append((words[1], words[2], value * number(values.get("m", "1")), True))
    return found


def front_column(node):
    """The record's name for a net of the flat extracted front that moves in the hold and is
    saved, else None: the other nets are quiet in the hold."""
    if not any(re.fullmatch(pattern, node) for pattern in FRONT_SAVED):
        return None
    if node in TOP_NETS:
        return node
    if node in FRONT_PORTS:
        return STAGE + node
    return FRONT + node


def is_extraction(netlist):
    body = netlist["circuits"].get("sampling_front")
    if body is None:
        raise MeasureError("the netlist has no sampling_front")
    return not any(words[0].startswith("x") and words[-1] == "cmp_sampling" for words in body)


# HELD CHARGE
# A node's charge is the sum over every capacitor on it in the simulated netlist of
# C (V_node - V_other), with V_other read from the record for the nets that move in the hold and
# taken as constant for the others. What no capacitor carries (the switches' junctions and
# overlaps, the amplifier's input pair) is one more capacitance to quiet nets, fitted per path so
# that each conversion's charge stays constant over the hold reads. The worst movement left is
# printed as drift_mv and bounded by DRIFT_MAX. Both sides form one differential node, referred
# to C_S of one side. A voltage across C_S would not do, because the bottom switch's kick and the
# plates' later moves share it with the node's other capacitance.

class Node:
    def __init__(self, sides, sampling, terms, state=()):
        self.sides = sides          # record nets of the node, p and n
        self.sampling = sampling    # C_S of one side, F
        self.terms = terms          # {record net or None: F}, the charge's weights over C_S
        self.state = set(state)     # the node's own nets and its preamp gates

    def known(self, table, times, only=None):
        total = np.zeros(len(times))
        for net, weight in self.terms.items():
            if net is not None and (only is None or net in only):
                total = total + weight * at(table, net, times)
        return total

    def voltage(self, table, times):
        return at(table, self.sides[0], times) - at(table, self.sides[1], times)


def node_charge(elements, sides, columns, plates):
    """C_S of one side, and the weights of the differential charge over C_S, from the capacitors on
    the p and n nets. C_S is every capacitance from a side to its own plates, wiring included, less
    that to the other side's plates: the part of the charge that the plates' difference moves."""
    terms, sampling = {}, 0.0
    for sign, side, own, other_side in ((1.0, sides[0], plates[0], plates[1]), (-1.0, sides[1], plates[1], plates[0])):
        for first, second, value, _ in elements:
            if side not in (first, second):
                continue
            other = second if first == side else first
            if other == side:
                continue
            terms[columns(side)] = terms.get(columns(side), 0.0) + sign * value
            net = columns(other)
            if net is not None:
                terms[net] = terms.get(net, 0.0) - sign * value
            sampling += value / 2 if other in own else -value / 2 if other in other_side else 0.0
    if sampling <= 0:
        raise MeasureError(f"no sampling capacitor on {sides[0]} and {sides[1]}")
    return sampling, {net: value / sampling for net, value in terms.items() if value != 0}


def build_nodes(netlist):
    if not is_extraction(netlist):
        raise MeasureError("sampling_front in the simulated netlist is not its extraction")
    front = capacitors(netlist, "sampling_front")
    nodes = {}

    # MDAC summing nodes, drawn
    tops = [{f"xcaps_{side}_top{j}" for j in range(4)} for side in "pn"]
    sampling, terms = node_charge(front, ("sum_p", "sum_n"), front_column, tops)
    nodes["mdac"] = Node((STAGE + "sum_p", STAGE + "sum_n"), sampling, terms)

    # comparator 4, drawn
    nets = comparator_nets(DRAWN)
    sampling, terms = node_charge(front, ("bottom4_p", "bottom4_n"), front_column, ({"xcmp4_plate_p"}, {"xcmp4_plate_n"}))
    nodes[DRAWN] = Node((nets["bottom"] + "_p", nets["bottom"] + "_n"), sampling, terms, state_nets(nets))

    # comparators 1 to 3, 5 and 6, schematic, with whatever the row adds on their bottom nodes
    leaf = capacitors(netlist, "cmp_sampling")
    for number in SCHEMATIC:
        nets = comparator_nets(number)
        renamed = {f"bottom{number}_p": "bottom_p", f"bottom{number}_n": "bottom_n"}
        row = capacitors(netlist, "sampling_row", set(renamed)) if "sampling_row" in netlist["circuits"] else []
        extra = [(renamed.get(first, "row:" + first), renamed.get(second, "row:" + second), value, is_mim)
                 for first, second, value, is_mim in row if renamed.keys() & {first, second}]

        def local(node, nets=nets):
            name, _, side = node.rpartition("_")
            return f"{nets[name]}_{side}" if name in nets and side in ("p", "n") else None

        sampling, terms = node_charge(leaf + extra, ("bottom_p", "bottom_n"), local, ({"plate_p"}, {"plate_n"}))
        nodes[number] = Node((nets["bottom"] + "_p", nets["bottom"] + "_n"), sampling, terms, state_nets(nets))
    return nodes


def state_nets(nets):
    return {f"{nets[name]}_{side}" for name in ("bottom", "g") for side in "pn"}


def fit_charge(table, node, starts, reads, settled=None):
    """The rest capacitance over C_S, and each conversion's charge over C_S and its drift. The
    charge is the mean of the first settled reads; conversions whose node dips below QUIET_MIN at
    a read are left out of the fit and the drift."""
    settled = settled or len(reads)
    times = starts[:, None] + np.asarray(reads)[None, :]
    known = node.known(table, times.ravel()).reshape(times.shape)
    voltage = node.voltage(table, times.ravel()).reshape(times.shape)
    lowest = np.minimum(at(table, node.sides[0], times.ravel()), at(table, node.sides[1], times.ravel()))
    quiet = np.all(lowest.reshape(times.shape) >= QUIET_MIN, axis=1)
    if np.count_nonzero(quiet) < QUIET_COUNT:
        raise MeasureError(f"fewer than {QUIET_COUNT} conversions keep {node.sides[0]} above {QUIET_MIN} V")
    known_centred = known[quiet] - known[quiet].mean(axis=1, keepdims=True)
    voltage_centred = voltage[quiet] - voltage[quiet].mean(axis=1, keepdims=True)
    spread = np.sum(voltage_centred ** 2)
    rest = 0.0 if spread == 0 else -np.sum(known_centred * voltage_centred) / spread
    if rest < -0.01:
        raise MeasureError(f"the capacitance fitted on {node.sides[0]} is negative ({rest:.3f} C_S)")
    charge = known + rest * voltage
    held = charge[:, :settled].mean(axis=1)
    drift = np.max(np.abs(charge[quiet] - held[quiet, None]))
    return rest, held, drift


def state_at(table, node, rest, times):
    """The part of the charge over C_S that the node's own and its preamp gates' voltages make."""
    return node.known(table, times, node.state) + rest * node.voltage(table, times)


# INSTANTS

def sample_instants(table, first=WARMUP, count=RECORD):
    """The fall of phi1e_t through a quarter of its high level, once in each conversion."""
    time = column(table, "time")
    clock = column(table, "xstage.phi1e_t")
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


def starts_of(first=WARMUP, count=RECORD):
    return TSTART + conversions(first, count) * TPERIOD


def check_hold(table, starts, instants):
    """Every hold read must come after the sampling instant, with phi1e_t low."""
    reads = starts[:, None] + np.asarray(HOLD_READS + LATE_HOLD_READS)[None, :]
    if np.any(reads.min(axis=1) <= instants + 0.2e-9):
        raise MeasureError("a hold read comes before its sampling instant")
    high = at(table, "xstage.phi1e_t", starts + EDGE_WINDOW[0])
    if np.any(at(table, "xstage.phi1e_t", reads.ravel()) > 0.1 * np.min(high)):
        raise MeasureError("phi1e_t is not low through the hold")


# HELD VALUES

def mdac_held(table, node, starts):
    """The MDAC's held input, read at the end of the hold where the summing nodes sit at virtual
    ground. The amplifier's input pair then holds almost none of the charge."""
    rest, charge, drift = fit_charge(table, node, starts, LATE_HOLD_READS)
    return -charge, rest, drift


def comparator_held(table, node, starts, instants):
    """The comparator's held input, referred to its own auto-zero state: the charge that the bottom
    nodes and the preamp gates held just before the sampling instant, with the auto-zero switches
    open (C_S,offset times the stored preamp gate difference, for the most part). The preamp
    compares against that state, and a preamp offset must not read as sampled difference."""
    rest, charge, drift = fit_charge(table, node, starts, HOLD_READS, TRACK_READS)
    stored = state_at(table, node, rest, instants - AUTO_ZERO_BEFORE)
    return stored - charge, stored, rest, drift


def step_ratio(table, node, plate, starts):
    """k: the bottom-node step over the plate step from before phi2 to phil, per conversion.
    Conversions whose plate step is under K_STEP_MIN give none."""
    before, after = starts + BEFORE_PHI2, starts + PHIL
    plate_step = differential(table, plate, after) - differential(table, plate, before)
    bottom_step = node.voltage(table, after) - node.voltage(table, before)
    usable = np.abs(plate_step) >= K_STEP_MIN
    if np.count_nonzero(usable) < len(starts) // 2:
        raise MeasureError(f"too few plate steps at phi2 on {node.sides[0]}")
    return bottom_step[usable] / plate_step[usable]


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
    return (column(table, FRONT + "xcaps_p_top1") - column(table, STAGE + "sum_p")) \
        - (column(table, FRONT + "xcaps_n_top1") - column(table, STAGE + "sum_n"))


def comparator_across(table, number):
    nets = comparator_nets(number)
    return (column(table, nets["plate"] + "_p") - column(table, nets["bottom"] + "_p")) \
        - (column(table, nets["plate"] + "_n") - column(table, nets["bottom"] + "_n"))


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


# FIGURES

def measure(table, netlist, first=WARMUP, count=RECORD, cycles=CYCLES):
    nodes = build_nodes(netlist)
    starts = starts_of(first, count)
    instants = sample_instants(table, first, count)
    check_hold(table, starts, instants)
    source = at(table, "vin_p_src", instants) - at(table, "vin_n_src", instants)

    mdac, rest, drift = mdac_held(table, nodes["mdac"], starts)
    figures = {"difference_mv": 0.0, "sfdr_db": sfdr_db(mdac, cycles),
               "mdac_amplitude_mv": 1000 * amplitude(mdac, cycles),
               "mdac_gain": amplitude(mdac, cycles) / amplitude(source, cycles),
               "mdac_rest_ratio": rest, "mdac_drift_mv": 1000 * drift}
    drifts = [drift]
    worst_schematic, worst_sfdr = 0.0, None
    for number in (DRAWN, *SCHEMATIC):
        plate = comparator_nets(number)["plate"]
        held, stored, rest, drift = comparator_held(table, nodes[number], starts, instants)
        difference = 1000 * float(np.max(np.abs(mdac - held)))
        sfdr = sfdr_db(held, cycles)
        figures[f"difference{number}_mv"] = difference
        figures[f"sfdr{number}_db"] = sfdr
        figures[f"gain{number}"] = amplitude(held, cycles) / amplitude(source, cycles)
        figures[f"stored{number}_mv"] = 1000 * float(np.max(np.abs(stored)))
        figures[f"rest{number}_ratio"] = rest
        figures[f"k{number}_min"] = float(np.min(step_ratio(table, nodes[number], plate, starts)))
        figures["difference_mv"] = max(figures["difference_mv"], difference)
        if number != DRAWN:
            worst_schematic = max(worst_schematic, difference)
        worst_sfdr = sfdr if worst_sfdr is None else min(worst_sfdr, sfdr)
        drifts.append(drift)
    figures["difference_schematic_mv"] = worst_schematic
    figures["sfdr_sub_worst_db"] = worst_sfdr
    figures["k_min"] = figures[f"k{DRAWN}_min"]
    figures["drift_mv"] = 1000 * max(drifts)
    if max(drifts) > DRIFT_MAX:
        raise MeasureError(f"a held charge moves by {1000 * max(drifts):.3f} mV within its hold")
    figures["tau_mdac_ps"] = 1e12 * time_constant(table, mdac_across(table))
    figures["tau_sub_ps"] = 1e12 * time_constant(table, comparator_across(table, DRAWN))
    figures["tau_sub_schematic_ps"] = 1e12 * time_constant(table, comparator_across(table, SCHEMATIC[0]))
    return figures


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description="sampled difference, SFDR and k of the sampling bench")
    parser.add_argument("--data", default=os.path.join(folder, "sampling.txt"))
    parser.add_argument("--netlist", nargs="+", default=[os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
    parser.add_argument("--first", type=int, default=WARMUP)
    parser.add_argument("--count", type=int, default=RECORD)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)
    if math.gcd(args.cycles, args.count) != 1:
        parser.error("the tone's cycles and the record's conversions must have no common factor")
    try:
        figures = measure(read_table(args.data), read_netlist(args.netlist), args.first, args.count, args.cycles)
    except MeasureError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
