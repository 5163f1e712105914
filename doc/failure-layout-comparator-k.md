# The drawn comparator network lost half its k

## What failed

On the first drawing of the front, comparator 4's bottom nodes coupled 49 fF to each other and 34 fF each to vss, against 100 fF of C_S. Its bottom-node step over its plate step at phi2 was 0.36 on the extraction, against 0.79 for the schematic networks, and the offset bench, which simulates only a schematic network, could not see it. Loaded with those three capacitances, the offset bench at typ moved after_mv from -1.75 to -5.25 mV (sample 1) and the offset sigma of two samples rose to 3.5 to 4.6 mV at the four corners, against 3 mV.

## Cause

The layout script gave every pair that crossed the p/n axis two adjacent Metal4 spines. The comparator's differential switch sat in the p half, so bottom_n crossed the axis beside bottom_p over the whole height of the cell. The coupling balance check compared p with n only, so a symmetric bridge between the pair passed.

## Fix

The front is redrawn with placed routes. The comparator's differential switch straddles the axis with C_S beside it, so each bottom node stays within a few micrometres of its capacitors. On the first redrawing k was 0.697 at typ: C_off's Metal5 plate is on the bottom node and has about 4 fF to substrate, and a 16 um TopMetal1 strap added more. C_S was moved next to the axis, and a plane on the sampled plate's net was placed under C_off, so that C_off's substrate capacitance becomes coupling to the plate, in parallel with C_S. A Metal3 plane gave 0.739 and a Metal4 plane gives 0.763 at typ, 0.776 at slow_cold and slow_hot. The bottom nodes now couple 2.5 fF to each other and carry 10 fF of other wiring, and the balance check bounds both.

The five schematic networks and the offset bench's network carry the drawn bottom-node wiring (`make wire-loads`). The 24 fF from each drawn bottom node to its own plate lies across C_S inside the leaf and cannot be attached there, so the schematic networks read k = 0.72 against the drawn 0.76, which is the harder case for the offset row.
