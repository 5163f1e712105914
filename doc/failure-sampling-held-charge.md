# Sampled value read after the plates float

## What failed

The first sampling bench read each capacitor 24.5 ns into the conversion, after both of its plates floated, with a 1 kohm rppd on each summing node in place of the residue amplifier. At fast_cold the MDAC read 476 mV for a 500 mV input, and all six differences came out as 7.48 mV, which is that reading error and no difference between the paths. The SFDR row passed on the same reading.

## Cause

Once the input switches open, the charge that each switch releases and the movement of the plates is shared between the sampling capacitance and the parasitic capacitance of the isolated node (about 0.4 pF on each summing node). The voltage across the capacitor then no longer tells the charge it holds. The charge on the isolated node does not change, and it is what the MDAC and each comparator act on.

A first rework read the MDAC in hold with the DAC on a fixed mid code. At typ it gave 77 mV of difference and 25 dB of SFDR. With D = 0 a full-scale input asks for a 2 V residue, the amplifier clips near 1.19 V, and its inputs part by up to 125 mV. A second rework gave the DAC the code of the tone. The hold reading then came within 0.5 mV of the input, but at slow_cold, where the residue is still settling at the end of the hold, it gave 65.0 dB of SFDR while the same charge read at the sampling instant gave 102 dB. In hold the amplifier's inputs and the DAC plates move the charge between the sampling capacitance and the parasitics of the summing node, so the hold reading shows the amplifier as well as the sample.

## Fix

The residue amplifier (mdac_amp, biased from the bias leaf) now sits on sum_p and sum_n, and the residue drives the next-stage load. The DAC code follows the tone (the thermometer code of each sampled value, from bench sources with 50 ohm and 100 ps edges), so the residue stays inside the amplifier's range.

Both figures come from the held charge, read as the differential voltage across the sampling capacitance where phi1e_t falls through a quarter of its high level. There the summing node (MDAC) or bottom node (comparator) has just been isolated and still sits with its other side, so the charge it holds is on the sampling capacitance alone. The MDAC is also read in hold, 100 ps before phi2e crosses 50 %, and the largest change between the two readings is printed as mdac_hold_shift_mv.

The record is 3 cycles in 13 conversions (4.62 MHz, 14.5 mV/ns at full scale) after 3 warm-up conversions, which keeps the second to sixth harmonics in bins of their own. The bench starts from every node at zero, because the operating point with the amplifier in place does not converge at slow_cold. The time constants come from the same run: a 100 mV step is added for 6 ns in the track phase of the last warm-up conversion, and each path's tracking error (the voltage across its capacitance less the source) is timed to 63.2 % of the step, so a second run from zero is not needed.

The reading needs only the phi1e_t edge and the plate and bottom-node voltages, so it holds when the bottom plates are switched by one differential switch on phi1e and small common-mode switches on phi1a.

| corner | difference_mv | sfdr_db | mdac_hold_shift_mv | tau_mdac_ps | tau_sub_ps | core-s |
|---|---|---|---|---|---|---|
| typ | 0.540 | 100.3 | 0.442 | 69.7 | 69.4 | 287 |
| slow_hot | 0.520 | 104.5 | 0.633 | 90.1 | 94.2 | 280 |
| slow_cold | 0.438 | 98.8 | 0.890 | 86.7 | 95.2 | 320 |
| fast_cold | 0.598 | 93.8 | 0.363 | 58.0 | 56.6 | 303 |

These are schematic figures from `signoff sim signoff/stage.toml sampling --corner CORNER`, one run at each corner, 1,190 core-seconds in all. No mismatch is applied, so the six comparator networks are identical and give the same difference. The taps only reach the plates in phi2, after the reading.
