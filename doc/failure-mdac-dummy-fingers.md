# Seed 14 stored the summing-node dummies' mismatch as offset

## What failed

`make mismatch-corners` on the first drawing of the front (30 seeded samples at each corner) rebuilt every sample within the specification, but the worst at typ, seed 14, reached 0.99 mV against 1.0 mV, an input-referred offset of about 0.82 mV on every level. The plan asks for 30 % margin on the worst of the 30 draws at typ, 0.70 mV.

## Cause

Scratch copies of seed 14's deck, with a copy of the kit's models that keeps every device's draw when a device is freed (`doc/failure-mismatch-subset-draws.md`), split the offset: 0.65 mV from the two summing-node dummies (16.6u/0.39u, two fingers a side), 0.18 mV from the rest of the stage, and nothing measurable from the bottom-plate switches, the common-mode switches, the input switches, the generators or comparator 4's network. Of the dummies' 0.65 mV, 0.42 mV comes from the kit's 2 nm length deviation and 0.24 mV from the threshold. Each dummy takes back about 26 fC of channel charge from its own node, so a length deviation of 0.5 % of a finger is a differential charge of a tenth of a femtocoulomb, which is a tenth of a millivolt at the input with 1 pF a side. The kit draws the length deviation for each finger whatever its width, so it averages over fingers only.

## What did not work

- Each dummy finger at 4.15u/0.78u (same gate area, half the length share) gave 0.89 mV on seed 14, and 0.20 mV against 0.15 mV without mismatch, because half the width leaves the dummy half the overlap charge and the error then follows the input more.
- Eight fingers a side (first drawing, 30 samples at typ, 4,982 core-seconds) gave 0.08 to 0.74 mV, sigma 0.14 mV. The worst, seed 10, was again mostly the dummies (-0.43 of -0.57 mV).

## Fix

The dummy is drawn with sixteen fingers of 1.04u/0.39u a side, which keeps its gate area, its overlap and the nominal circuit, and halves the length share again. On the redrawn front the 30 samples at typ gave 0.20 to 0.80 mV with the riser of phi1e_t at 3.6 um, where a 0.11 fC coupling from phi1e_t left a -0.115 mV input offset without mismatch. With the riser at 4.4 um that offset is about -0.07 mV, and the same 30 samples gave 0.16 to 0.75 mV (sigma 0.13 mV, 4,801 core-seconds). Every sample is inside the 1.0 mV limit, but the worst, seed 7 (-0.41 to -0.75 mV at the seven levels), leaves 25 % margin against the 30 % asked for, so the miss stays listed as mismatch_margin in `signoff/pending`. The dummies' threshold share is fixed by their gate area, which their charge sets, so the next step is a bottom-plate switch with less channel charge to cancel.
