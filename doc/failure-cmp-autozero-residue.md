# Offset after auto-zero followed the raw offset

## What failed

With the preamp load at 0.3 V (gain 3.5 to 4.2) the offset bench gave a sigma after auto-zero of 2.91 mV at fast_cold over the first 12 seeded samples, against 2.1 mV aimed at and 3 mV allowed. At slow_cold it gave 2.01 mV over 25 samples.

## Cause

Across the samples the offset after auto-zero correlated with the offset before it (0.78 at fast_cold, 0.81 at slow_cold), at about 0.3 times its size. The preamp stores its offset in unity feedback, so Vos / (1 + A) is left, and the latch offset divided by A comes on top. Both shrink only with the gain, and k leaves no room for a wider pair.

## Fix

The load drop went from 0.3 V to 0.35 V (rppd 0.5u x 22.2u), which raises the gain by about 12 % at every corner. The preamp tail and its reference in the bias leaf were doubled in width at the same current, so the tail still has 60 mV above its saturation voltage at slow_cold. On the same seeds the worst sample at fast_cold moved from 6.75 mV to 5.25 mV.
