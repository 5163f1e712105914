# Unequal wiring of the MDAC units

## What failed

The stage simulated from the extraction of the front rebuilt its input with an error proportional to the decision D, about +0.5 mV per unit of D (1.63 mV at D = +-3) against 0.25 mV on the schematic. This is a DAC-weight error of about 0.4 %. The DAC units did not carry the same wiring capacitance to the summing nodes as the feedback unit Cf.

We define the differential extra capacitance of unit j as C(xcaps_p_topj, sum_p) - C(xcaps_n_topj, sum_p), on 250 fF units. The extraction gave:

| unit | own side fF | other side fF | extra fF |
|---|---|---|---|
| 0 (Cf) | 1.76 | 0.54 | 1.22 |
| 1 | 1.61 | 0.57 | 1.04 |
| 2 | 1.09 | 0.57 | 0.52 |
| 3 | 1.10 | 0.57 | 0.53 |

The summing nodes also coupled 101 fF to each other and 10.3 fF each to vrefn and vrefp, which lowers the amplifier's feedback factor.

## Cause

- The input switch of unit 0 (XMin0) sat next to the common-mode switch (XMcm), and its top-plate strip ran 1.08 um from a summing-node strip. The input switch of unit 1 sat next to the summing-node dummy (XMdummy). Their Metal2 straps ran side by side for about 24 um down to the channel.
- The summing-node tracks were the last two of the switch channel, next to each other and next to the reference tracks. Their straps from the switch row ran the whole channel, and the strips of the bottom-plate switch (XMdiff) alternate between sum_p and sum_n at 0.51 um pitch.
- Each unit's strap in the array ran beside the summing-node strap of its neighbour, which belongs to the other side for units 1 to 3 and is absent for unit 0.
- The unit tracks had different lengths, so they were crossed by different numbers of summing-node straps.

## Fix

- sum_p and sum_n each get two tracks per channel, one next to the switch row for the device strips and one next to the array for the capacitor straps, both joined by the net's spine. Every summing-node strap is then a few microns long. A vss rail runs on each side of these tracks and a vss spine between the two summing-node spines.
- The two summing-node tracks of a channel span the same length, and every unit track spans the whole array.
- A vss strap runs down each gap of the array between the summing-node strap of one column and the unit strap of the next.
- The MDAC row starts with the bottom-plate switch, the common-mode switch and the input switch of unit 0 (the comparator row in the same order, as mirror pairs). The input switches of units 1 to 3 sit between taps, and the summing-node dummy has its own pair of taps.

`layout/balance.py` now lists the extra capacitance of every unit, and `make balance` fails when the spread exceeds 0.1 fF.

## Result

| unit | own side fF | other side fF | extra fF |
|---|---|---|---|
| 0 (Cf) | 1.34 | 0.27 | 1.07 |
| 1 | 1.29 | 0.28 | 1.01 |
| 2 | 1.35 | 0.34 | 1.01 |
| 3 | 1.38 | 0.27 | 1.10 |

The spread is 0.09 fF, against 0.70 fF before. The remaining 1 fF is common to all four units, so it scales Cf and the DAC units alike. The summing nodes couple 23.1 fF to each other, mostly inside XMdiff, and 0.27 fF to each reference. The other balance limits are still met. The largest differential charge is -0.27 fC on top plate 2. DRC is clean, LVS matches, and the mirror-wire fault still fails LVS. The cell grew from 317.1 x 266.5 um to 318.7 x 280.5 um, because the switch channel needs 47 tracks instead of 37. The stage has not been simulated from this extraction yet.

Putting the summing-node tracks at the array end of the channel removed the crossings, but XMdiff's straps then ran the whole channel and the summing nodes coupled 73.5 fF to each other. Putting them at the switch end kept the coupling low, but the long capacitor straps then ran over the Metal2 straps of the switch row, and the spread was still 0.31 fF. The two-track scheme avoids both problems.
