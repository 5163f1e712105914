# Bottom-plate switch too slow at slow_cold

## What failed

The first MDAC bottom-plate switch was 120u wide in 5u fingers. In a step test at slow_cold (ss, 1.08 V, -40 C) the voltage across a unit capacitor took 139 ps to reach 63 % of a 100 mV step, against a budget of 100 ps. The comparator branch, sized at 0.1 times, was just as slow.

## Cause

The switch ties the summing node to vcmi = 0.4 V, so its gate drive is only 0.68 V, and its source sits 0.4 V above the substrate. With the threshold raised by body effect and the cold slow corner, it gives about 470 ohm per 10u. Narrow fingers made it worse, because a 10u device drawn as two 5u fingers measured 577 ohm instead of 470 ohm. The bottom-plate switch carries the current of all four unit capacitors, so it counted four times in the time constant of each branch.

## Fix

We widened the switch to 300u in 10u fingers (about 16 ohm at slow_cold) and drew the 10u input switches as single fingers. The step test then gave 97 ps for the MDAC and 96 ps for a comparator branch with a 30u bottom-plate switch. The 25 ohm source alone accounts for about 31 ps of this.

The price is about 0.17 pF of junction and overlap capacitance on each summing node (switch off, typ), which the amplifier sees in its feedback factor, and a heavier phi1e_t driver. If vcmi moves above 0.4 V, the switch must grow again or get a boosted gate.
