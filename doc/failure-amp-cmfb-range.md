# Residue amplifier stuck at the supply

## What failed

In the first stability run both outputs sat at 1.2 V through every hold phase. The first-stage outputs stayed near 0.25 V and the CMFB node near 0.88 V, with the steering device fully off.

## Cause

The CMFB steers part of the tail current away from the input pair. The steering device was half the width of a pair device, so it took only a fifth of the tail at cmfb = vcmi. The fold sinks had been sized to the nominal pair current, and the tail lost about 15 % of its current at its low Vsd in hold. With the steering device off, the pair then supplied no more than the sinks minus the cascode branch, the first-stage outputs could not rise, and the loop had nothing left to correct with.

## Fix

The steering device is now as wide as a pair device and takes a third of the tail at cmfb = vcmi, so mirror errors of about 30 % still balance. The sinks were trimmed (56u/0.8u) so that the steering current at balance is close to its nominal value. The output common mode now settles at 0.600 V at typ and fast_cold.
