# Dummies on the summing nodes stored their mismatch as offset

## What failed

With the null loop in place, the mismatch bench at typ (seeds 1 and 2) still gave a near-constant rebuilt error of +1.0 to +1.25 mV and +0.73 to +0.92 mV, against 1.0 mV. The same seed with the residue amplifier's transistors free of mismatch (mm_ok = 0 in a scratch copy of the run) gave the same error (1.15 mV), while mismatch in the amplifier's transistors alone gave 0.12 mV. The offset came from the MDAC switches, not from the amplifier.

## Cause

Each summing node carried a 50u/0.13u dummy on phi1e_n, which takes back the channel charge that the differential bottom-plate switch leaves on that node. The dummy on sum_p and the one on sum_n each take their charge from one node, so any difference between them is a differential charge on the held nodes. The kit's length mismatch is 2 nm whatever the area, 1.5 % of a 0.13 um gate, so two 26 fC dummies differ by about 0.5 fC, which is 0.5 mV at the input with 1 pF a side.

## What did not work

Without the dummies (scratch runs and one schematic revision) the offset was gone, but two other faults came back:

- The switch's charge pulled the hold common mode down. In the stability bench at slow_cold the summing nodes sat at 0.234 V and the outputs at 0.523 V, against 0.298 V and 0.601 V with the dummies.
- The split of the channel charge follows the input, because the input switches' resistance does. The stage bench at typ with no mismatch gave a gain error of about -1.0 mV per volt (0.52 mV at +-0.5 V) against 0.17 mV with the dummies.

## Fix

The dummy keeps the gate area of one switch half but is drawn 16.6u/0.39u, so the same length mismatch is 0.5 % of its gate. The same two seeds of the mismatch bench (scratch copies of the runs) then gave 0.47 and 0.57 mV.
