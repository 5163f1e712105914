#!/usr/bin/env python3
"""Coupling balance of the drawn front's differential nets, read from its extraction."""
import argparse
import re
import sys
from collections import defaultdict

# p and n nets of the front, with the nets that mirror each other between the sides
PAIRS = [("sum_p", "sum_n"), ("gmdac_p", "gmdac_n"), ("gsub_p", "gsub_n"), ("res_p", "res_n"),
         ("vin_p", "vin_n"), ("g4_p", "g4_n"),
         ("bottom4_p", "bottom4_n"), ("xcmp4_plate_p", "xcmp4_plate_n")]
PAIRS += [(f"xcaps_p_top{j}", f"xcaps_n_top{j}") for j in range(4)]
MIRRORED = dict(PAIRS + [(n, p) for p, n in PAIRS] + [("vrefp", "vrefn"), ("vrefn", "vrefp"),
                ("vtap9", "vtap7"), ("vtap7", "vtap9")])

# nets that move while a sensitive node is isolated, with their swing in volts
SWING = {"phi1_t": 1.2, "phi1_n": 1.2, "phi1a_t": 1.2, "phi1a_n": 1.2, "phi1e_t": 1.2, "phi1e_n": 1.2,
         "phi2_t": 1.2, "phi2_n": 1.2, "gmdac_p": 2.4, "gmdac_n": 2.4, "gsub_p": 2.4, "gsub_n": 2.4}
PREFIXES = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}

# largest coupling difference to one aggressor in fF, 1 fF for the other pairs
SENSITIVE = {"sum_p": 0.5, "bottom4_p": 0.5, "xcmp4_plate_p": 0.5, "g4_p": 0.5}

# MDAC units: unit 0 is the feedback capacitor, units 1 to 3 the DAC units
UNITS_PER_SIDE = 4

# PAIR AND TOTAL BOUNDS
# Largest coupling of each sensitive p net to its n partner, and largest wiring capacitance of either,
# in fF, each about a quarter above the drawn front's extraction. A net's own sampled plate, where
# named, is left out of its total: that coupling adds to the sampling capacitance, not to the load.
BOUNDS = {
    "sum_p": (20.0, 46.0, None),                # the bottom-plate switches' own strips make 16 fF of the pair
    "bottom4_p": (3.2, 12.0, "xcmp4_plate_p"),  # each fF here lowers k by about 0.005, twice that across
    "xcmp4_plate_p": (1.0, 60.0, None),         # 24 fF is the plane under Coff, which keeps k up
    "g4_p": (1.0, 5.0, None),                   # in series with Coff, so it lowers k as the bottom node does
    "gmdac_p": (1.0, 50.0, None),               # the boot capacitor is sized for the drawn gate load
    "gsub_p": (1.0, 45.0, None),                # the same for the sub-ADC path
}
# each top plate's wiring adds to the MDAC path's time constant as its 250 fF unit does
BOUNDS.update({f"xcaps_p_top{unit}": (1.0, 33.0, None) for unit in range(UNITS_PER_SIDE)})


def mirror(net):
    if net in MIRRORED:
        return MIRRORED[net]
    for p_part, n_part in (("_p_", "_n_"), ("_n_", "_p_")):
        if p_part in net:
            return net.replace(p_part, n_part)
    return net


def read_couplings(path):
    coupling = defaultdict(float)
    for line in open(path):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)", words[3])
        if not match:
            raise SystemExit(f"balance: cannot read {line.strip()}")
        value = float(match.group(1)) * PREFIXES[match.group(2)]
        coupling[(words[1], words[2])] += value
        coupling[(words[2], words[1])] += value
    return coupling


def imbalances(coupling):
    rows = []
    for p_net, n_net in PAIRS:
        aggressors = {b for (a, b) in coupling if a == p_net} | {mirror(b) for (a, b) in coupling if a == n_net}
        for aggressor in sorted(aggressors - {p_net, n_net}):
            difference = coupling.get((p_net, aggressor), 0.0) - coupling.get((n_net, mirror(aggressor)), 0.0)
            rows.append((p_net, n_net, aggressor, difference, difference * SWING.get(aggressor, 0.0)))
    return rows


def unit_extras(coupling):
    """Wiring capacitance each unit adds to its own side's summing node, less its partner's."""
    extras = {}
    for side, other in (("p", "n"), ("n", "p")):
        for unit in range(UNITS_PER_SIDE):
            own = coupling.get((f"xcaps_{side}_top{unit}", f"sum_{side}"), 0.0)
            crossed = coupling.get((f"xcaps_{other}_top{unit}", f"sum_{side}"), 0.0)
            extras[(side, unit)] = (own, crossed, own - crossed)
    return extras


def totals(coupling):
    """Each net's wiring capacitance, less the coupling to its own sampled plate where BOUNDS names one."""
    excluded = {}
    for p_net, (_, _, plate) in BOUNDS.items():
        if plate:
            excluded[p_net] = plate
            excluded[mirror(p_net)] = mirror(plate)
    total = defaultdict(float)
    for (net, other), value in coupling.items():
        if excluded.get(net) != other:
            total[net] += value
    return total


def bound_failures(coupling):
    """Sensitive pairs whose coupling to each other or whose total wiring exceeds BOUNDS."""
    total = totals(coupling)
    failures = []
    for p_net, (pair_limit, total_limit, _) in BOUNDS.items():
        n_net = mirror(p_net)
        if p_net not in total or n_net not in total:
            failures.append(f"{p_net}/{n_net} not in the extraction")
            continue
        pair = coupling.get((p_net, n_net), 0.0)
        if pair > pair_limit:
            failures.append(f"{p_net}/{n_net} couple by {pair:.2f} fF, above {pair_limit} fF")
        for net in (p_net, n_net):
            if total[net] > total_limit:
                failures.append(f"{net} carries {total[net]:.2f} fF of wiring, above {total_limit} fF")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/sampling_front.spice")
    parser.add_argument("--top", type=int, default=20)
    parser.add_argument("--max", type=float, metavar="FC",
                        help="fail above this differential charge, or above the coupling difference of SENSITIVE")
    parser.add_argument("--unit-spread", type=float, metavar="FF",
                        help="fail above this spread of the units' differential wiring capacitance")
    args = parser.parse_args(argv)
    coupling = read_couplings(args.netlist)
    rows = imbalances(coupling)
    if not rows:
        print("balance: no couplings found", file=sys.stderr)
        return 1
    print(f"{'p net':16} {'n net':16} {'aggressor (p side)':24} {'dC fF':>8} {'dQ fC':>8}")
    for row in sorted(rows, key=lambda row: -abs(row[3]))[:args.top]:
        print(f"{row[0]:16} {row[1]:16} {row[2]:24} {row[3]:8.2f} {row[4]:8.2f}")
    failures = 0
    for p_net, n_net in PAIRS:
        moved = sum(row[4] for row in rows if row[0] == p_net)
        print(f"{p_net}/{n_net}: differential charge from moving nets {moved:+.2f} fC")
        if args.max is not None:
            worst = max((row for row in rows if row[0] == p_net), key=lambda row: abs(row[3]), default=None)
            limit = SENSITIVE.get(p_net, 1.0)
            if abs(moved) > args.max or (worst and abs(worst[3]) > limit):
                print(f"balance: {p_net}/{n_net} above the limit ({moved:+.2f} fC, {worst[2]} {worst[3]:+.2f} fF)",
                      file=sys.stderr)
                failures += 1

    # UNIT WIRING
    extras = unit_extras(coupling)
    print(f"{'unit':6} {'own sum fF':>10} {'other side fF':>13} {'extra fF':>9}")
    for (side, unit), (own, crossed, extra) in sorted(extras.items()):
        print(f"{side}{unit:<5} {own:10.3f} {crossed:13.3f} {extra:9.3f}")
    values = [extra for _, _, extra in extras.values()]
    spread = max(values) - min(values)
    print(f"unit extra: {min(values):.3f} to {max(values):.3f} fF, spread {spread:.3f} fF")
    print(f"sum_p/sum_n: {coupling.get(('sum_p', 'sum_n'), 0.0):.2f} fF to each other, "
          f"{coupling.get(('sum_p', 'vrefn'), 0.0):.2f} and {coupling.get(('sum_p', 'vrefp'), 0.0):.2f} fF "
          f"to vrefn and vrefp")
    if args.unit_spread is not None and spread > args.unit_spread:
        print(f"balance: unit extra spread {spread:.3f} fF above {args.unit_spread} fF", file=sys.stderr)
        failures += 1

    # PAIRS AND TOTALS
    total = totals(coupling)
    print(f"{'p net':16} {'n net':16} {'pair fF':>8} {'limit':>6} {'p wiring':>8} {'n wiring':>8} {'limit':>6}")
    for p_net, (pair_limit, total_limit, _) in BOUNDS.items():
        n_net = mirror(p_net)
        print(f"{p_net:16} {n_net:16} {coupling.get((p_net, n_net), 0.0):8.2f} {pair_limit:6.1f} "
              f"{total.get(p_net, 0.0):8.2f} {total.get(n_net, 0.0):8.2f} {total_limit:6.1f}")
    for failure in bound_failures(coupling):
        print(f"balance: {failure}", file=sys.stderr)
        failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
