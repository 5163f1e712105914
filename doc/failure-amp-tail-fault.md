# Halved amplifier tail rails the outputs

## What failed

The planted fault that draws the residue amplifier's tail device at half its width was meant for a loop-crossover row. A `signoff sim` of the stability bench at typ and slow_hot on a patched copy of the tree gave no figure at all: "loop gain is not a negative feedback above one at the lowest frequency". Its transient point had both outputs at 1.200 V, the amplifier input common mode at 0.41 V and the CMFB node at 0.91 V.

## Cause

The common-mode feedback steers part of the tail current away from the input pair, and the fold sinks are sized for the pair current at balance (`doc/failure-amp-cmfb-range.md`). With half the tail, the pair delivers less than the sinks draw even with the steering device fully off. The first-stage outputs fall, the second stage turns off and the outputs sit at vdd. The loop has no gain left, so no crossover or margin can be read. The stage bench at typ on the same copy rebuilt within 75.1 mV, as the fault's run in the CI run of 9694e7c did (75.13 mV).

## Fix

The fault is aimed at rebuilt_error_typ, which it fails by a measured figure in one run. The crossover row amp_crossover still guards the hold's settling budget at every corner.
