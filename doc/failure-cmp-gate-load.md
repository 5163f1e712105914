# Wider preamp pair pulled k under 0.7

## What failed

The preamp load was cut to about 10 kohm so that the auto-zero level (vdd - 0.3 V) leaves the tail in saturation at slow_cold. To keep the gain near 6 we widened the pair, first to 16u and then to 12u at minimum length. k measured 0.714 at typ and 0.684 at fast_cold with C_S,offset at 400 fF.

## Cause

The gain of a resistively loaded pair with 0.3 V across its load is gm/ID times 0.3 V. At 30 uA the pair reaches gm/ID of 12 to 15, so the gain stays between 3.5 and 5 whatever the width, while the gate capacitance, with Miller, grows with it. With C_S,offset large, k tends to C_S,signal / (C_S,signal + C_bottom + C_gate), which left no room for 35 fF at the gate.

## Fix

- The pair is 8u/0.13u, and a half-width device on each gate with drain and source on the opposite output cancels the Miller part of Cgd. The gate load is about 12 fF.
- C_S,offset is 400 fF.

k is now 0.725 at fast_cold and 0.769 at slow_cold (offset bench, schematic, no mismatch). The gain is 3.5 at typ and 4.2 at slow_cold, below the 6 aimed at.
