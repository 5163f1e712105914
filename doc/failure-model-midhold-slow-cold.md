# Model misses the mid-hold residue at slow_cold

## What failed

The model bench at slow_cold put the model 13.15 mV rms from the transistors 12 ns into the hold (worst level 19.1 mV) against the 5 mV of the project row model_midhold. At the end of the hold the two agree within 0.76 mV rms. typ, slow_hot and fast_cold gave 2.63, 3.55 and 1.39 mV mid-hold.

## Cause

At slow_cold the residue amplifier slews and then rings on a large step. In the hold block a -0.3 V residue reaches -0.458 V at 10 ns and is within 2 mV of its final value only after about 16 ns. The model settles with two poles and a slew limit. Fitted to the hold block, it reaches only 37 mV rms at slow_cold (6 to 8 mV at the other corners), and the fit moves the second pole next to the first (1.76 and 1.64 ns) with a pre-select time constant of 18 ns, which has no meaning in the circuit. A refit with 1,500 in place of 300 iterations gave the same figures, so the search is not the limit.

## Fix

Not fixed. The row stays in `signoff/pending` with its figure. The model needs a large-signal hold response that carries the amplifier's slewing into the second stage's ringing, rather than a slew limit ahead of a linear two-pole settling.

## Outcome on the redrawn front

On the redrawn front (CI run of 5ecca46) the row is met at every corner: 2.14, 2.36, 3.91 and 0.43 mV rms at typ, slow_hot, slow_cold and fast_cold, worst level 6.21 mV at slow_cold. The model's fit to the hold block at slow_cold is still 35 mV rms from 1 ns after the select, so the model itself did not change; the transistor hold that it is compared with did, with the front's summing nodes and top plates carrying a fifth of their former wiring. Why the mid-hold residue at slow_cold now falls within the model's reach was not traced.
