# Threshold switches too slow near 0.55 V at slow_cold

## What failed

At slow_cold (ss, 1.08 V, -40 C) the 1u/2u transmission gates that put the ladder taps on C_S,signal measure 18 kohm at 0.63 V, 76 kohm at 0.57 V and 122 kohm at 0.54 V. Taps 5, 7 and 9 (0.506, 0.569 and 0.631 V) sit in that dead zone, so the plates had not reached their taps when phil fired, and k read 0.59.

## Cause

With the well on vdd the pmos carries the full body effect, and near mid-supply neither device has enough gate drive. Widening both devices alone does not help much, because the switch's own gate and junction capacitance grows with it. The ladder added to the problem: the middle taps look back into about 2.9 kohm at 40 uA.

## What did not work

We first tied the pmos well to its tap to remove the body effect. In the offset bench at typ tap 9 then jumped down by 180 mV when phi2 rose, because the whole gate charge of the pmos now came from the tap, and it was still 8 mV low at phil. A full-size nmos dummy on top of a pmos dummy over-corrected at slow_cold.

## Fix

- Tap switches are 8u nmos and 16u pmos, with the smaller (inner) drain on the plate.
- The pmos well is on the tap, and a pmos of the same size with drain, source and well on the tap and its gate on phi2_t hands the gate charge back.
- The ladder runs at 80 uA (390 ohm units), so the middle taps look back into 1.46 kohm.

In the offset bench at slow_cold (schematic, no mismatch) plate_n then lies 0.2 mV from tap 7 at phil after a 116 mV step, and plate_p 0.2 mV from tap 9. Without the dummy plate_n was 23 mV short.
