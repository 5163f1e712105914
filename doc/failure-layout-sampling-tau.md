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

Not made yet. The same extraction with all four boot capacitors of twice the area (34.65 um square) gave 137.3 and 104.0 ps and 1.70 mV; with the p-to-n top-plate couplings also removed, 133.8 and 101.0 ps and 1.64 mV. The next drawing needs shorter top-plate straps kept away from the reference and vcm wiring, less wiring on the boosted gates, and a larger boot capacitor, which the generator band has no room for today.
