# Dummies on the summing nodes stored their mismatch as offset

## What failed

With the null loop in place, the mismatch bench at typ (seeds 1 and 2) still gave a near-constant rebuilt error of +1.0 to +1.25 mV and +0.73 to +0.92 mV, against 1.0 mV. The same seed with the residue amplifier's transistors free of mismatch gave the same error (1.15 mV), while mismatch in the amplifier alone gave 0.12 mV. The offset came from the MDAC switches, not from the amplifier.

## Cause

Each summing node carried a 50u/0.13u dummy on phi1e_n, meant to take back the channel charge of the differential bottom-plate switch. The dummy on sum_p and the one on sum_n take their charge from one node each, so any difference between them is a differential charge on the held nodes. The kit's length mismatch is 2 nm whatever the area, 1.5 % of a 0.13 um gate, so two 26 fC dummies differ by about 0.5 fC, which is 0.5 mV at the input with 1 pF a side. The differential switch itself needs no dummy, because its channel charge splits evenly between the two summing nodes and stays common mode.

## Fix

The dummies are gone. The same two seeds now give 0.58 and 0.60 mV, and what is left follows the input (about -1.1 mV per volt), which is the unit capacitors' ratio mismatch. The hold common mode of the summing nodes sits lower by the switch's charge, which the amplifier's pmos input pair takes without loss of headroom.
