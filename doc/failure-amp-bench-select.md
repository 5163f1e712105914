# Stability bench held the DAC on vcm through phi1

## What failed

The first rebuilt stability bench tied the D = 0 selects of both mdac_caps to the supplies. A transient of that network gave a residue of 0.366 V for an input of 0.125 V, where the gain of four asks for 0.5 V.

## Cause

With the selects tied on, each DAC capacitor's top plate sat on both its input switch and its vcm select during phi1, so it sampled a division of vin and vcm. The product's DAC logic gates every select with phi2.

## Fix

The vcm selects of the bench take phi2_t and phi2_n from the clock buffers, as the gated DAC logic would at D = 0. The same transient then gives 0.499 V.
