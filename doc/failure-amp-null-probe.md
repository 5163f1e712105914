# Null-loop gain read through the switch load

## What failed

The first reading of the null loop held both null gates with 1 F and took the loop gain as the ratio of the held to the closed differential output impedance, as the common-mode loop does. It gave 33 dB of loop gain at 1 kHz, where the null pair should give about A0/8, near 54 dB.

## Cause

Holding a null gate grounds the far side of its switch, so each output sees the switch (about 350 ohm at typ) to ground in the held run. That load is far below the open-loop output impedance, at 1 kHz and near the crossover alike, so the held impedance was mostly the switch.

## Fix

The bench also records the current into each holding capacitor and, in the closed run, the null gates against the outputs. The script takes the switch back out of the held impedance and puts the real gate network in its place: the open-loop impedance is 1 / (1 / Z_held - Y_switch H), with Y_switch the switch admittance from the held run and H the gate-to-output ratio of the closed run. This is exact for a loop whose only control is the null gate voltage. The loop gain at 1 kHz then reads 54 dB at typ.
