# Stability bench operating point at slow_cold

## What failed

After the wire-load estimates were taken out of the three drawn leaves, the stability bench at slow_cold stopped at every AC analysis: gmin stepping, source stepping and the transient operating point all failed ("timestep too small", "trouble with node vcm"). The transient part of the bench still ran.

## Cause

The AC analyses restart from an operating point with the hold network's floating nodes held only by the shunt resistance that the bench sets for every node. The 2 fF estimates stamp nothing in DC, but removing them changed the matrix that the solver pivots on, and at slow_cold the solver no longer found the operating point through 1e12 ohm shunts. The convergence was marginal before as well.

## Fix

The shunt is now 1e11 ohm. That is still 150 times the impedance of 1 pF at 1 kHz, the lowest frequency that the bench reads, so the loop gains are unchanged: at slow_cold the run gave a CMFB margin of 68.97 deg, a null-loop margin of 63.63 deg and a preamp margin of 99.39 deg, the figures of the last whole CI run with the old shunt.
