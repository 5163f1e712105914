# Mismatch-free subsets redrew every other device

## What failed

Seed 14 of the mismatch bench rebuilt within 0.99 mV at typ, an input-referred offset of about 0.82 mV on every level. Scratch copies of that run with `mm_ok=0` on subsets did not add up: the front free of mismatch gave 0.20 mV, the front alone with mismatch gave 0.19 mV, and both together gave 0.99 mV.

## Cause

The kit's mismatch libraries write each deviation as `agauss(nominal, sigma, (mm_ok != 1 ? 0 : 1))`. ngspice's `agauss` with a zero last argument returns the nominal value without drawing a random number, so every device after a freed one in the netlist takes the next device's draw. A three-parameter test deck with `.option seed=14` showed it: with the middle `agauss` given 0, the third parameter took the value that the second had drawn before. The subsets were therefore other samples, not parts of seed 14. The same method stands behind the subset runs recorded for the first cut in `doc/runs.rst`, so their split between the amplifier and the switches is not a split of one draw.

## Fix

Subsets are run on a scratch copy of the kit's model folder in which a freed device's deviation is divided by 1e12 in place of being skipped (`(mm_ok != 1 ? 1e12 : 1)`). Every device then draws in the same order, and a freed device's deviation is negligible. With it the subsets of seed 14 add up: 0.65 mV of the offset comes from the front and 0.18 mV from the rest of the stage, and within the front from the two summing-node dummies alone (`doc/runs.rst`, Mismatch of the stage).
