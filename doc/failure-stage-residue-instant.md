# Residue read on the next stage's sampling edge

## What failed

The first stage bench read the residue where phi2e crosses 50 %. Every residue came out about 2 % large, which looked like a gain error of 4.08 and gave up to 2.6 mV of rebuilt error.

## Cause

The next-stage load opened its track switches on phi2e, so the reading fell inside their charge injection. The injection depends on the level of each output, so its difference grew with the residue. The residue at the Cf plate, behind its own switch, was correct.

## Fix

The next-stage load now samples on its bottom plates (its plates track on phi2 and their bottom plates open on phi2e), as a real bottom-plate-sampled stage does. The benches read the residue 100 ps before phi2e crosses 50 %, which is before its edge starts. The apparent gain error is gone: the residue at vin = 0.05 V reads 199.7 mV against 200 mV expected.
