# Sampling time constants of the drawn front at the slow corners

## What failed

On the schematic the sampling bench gave 100.5 ps for the MDAC path at slow_hot. On the extracted front it gives 154.3 ps for the MDAC path and 110.8 ps for the sub-ADC path there, against 100 ps for each and 30 ps between them (row sampling_tau_slow of `signoff/pending`). The sampled difference, the row that the time constants feed, is still met: 2.76 mV at slow_hot against 6 mV.

## Cause

The extraction was split by net class. Each variant is a copy of the slow_hot run's netlist with the extracted capacitors of one class of nets removed, run through the same sampling deck and `measure/sampling.py` (one run each at slow_hot, no mismatch, on revision 56882bc, whose front is the one drawn now):

| extracted capacitance removed | tau_mdac_ps | tau_sub_ps | difference_mv |
|---|---|---|---|
| none (the extraction as drawn) | 154.3 | 110.8 | 2.76 |
| on the eight MDAC top-plate nets | 119.1 | 103.2 | 2.22 |
| on the MDAC generators' nets and their boosted gates | 130.9 | 113.2 | 3.02 |
| on the summing nodes | 153.8 | 110.7 | 2.69 |
| on the input nets | 149.6 | 106.8 | 2.75 |

The top plates carry 110 to 158 fF of wiring each. On top plates 0 and 2 about 30 % of it is coupling to the other half's top plates (32.9 fF to the same plate and 11.4 fF to the other one on top plate 0, 33.8 and 11.5 fF on top plate 2), where the plates cross the p/n axis on two adjacent spines. Removing only those p-to-n couplings gave 150.9 and 108.2 ps, so they matter little. The rest, coupling to vrefp, vrefn, vcm, vss and res along the straps, and the boosted gates' wiring, make up most of the rise. The boosted gate of each MDAC generator carries 101 fF of wiring, which lowers the boost. From the capacitance ratio alone (an estimate, not a simulated level), the boot capacitor (24.5 um square, about 0.9 pF) lifts the gate by about 0.79 of vdd above the input instead of about 0.89.

## Fix

The front was redrawn with local nets (revision after becf87a). Each top plate now carries 24 to 26 fF of wiring, the MDAC boosted gate 40.5 fF, and the boot capacitor is 27 um square, which restores the schematic's boost on the extraction (0.951 V above a 0.85 V input at slow_cold, against 0.952 V on the schematic with 24.5 um and 0.912 V on the first redrawing). The MDAC path then gives 87.8 ps at typ, 113.8 ps at slow_hot and 108.5 ps at slow_cold, and the two paths lie within 15 to 19 ps of each other, so the 30 ps between them is met and the 100 ps at the slow corners is still missed. The schematic itself gives 96.9 ps at slow_cold and 101.8 ps at slow_hot with a 27.5 um boot capacitor, and the extraction with all its top-plate wiring removed gives 103.0 ps, so the remaining miss is the switches' own resistance and junctions: a 27.5 um boot capacitor saved 3 ps and a 42 um shorter gate track 1.6 ps. The next step is a wider input or bottom-plate switch, which the summing-node dummy must then follow. The first estimate below, from the earlier drawing, is kept for the record.

Earlier estimate: the same extraction with all four boot capacitors of twice the area (34.65 um square) gave 137.3 and 104.0 ps and 1.70 mV; with the p-to-n top-plate couplings also removed, 133.8 and 101.0 ps and 1.64 mV. The next drawing needs shorter top-plate straps kept away from the reference and vcm wiring, less wiring on the boosted gates, and a larger boot capacitor, which the generator band has no room for today.
