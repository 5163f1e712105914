# The schematic comparators held 0.5 % less than the MDAC

## What failed

The sampling bench read the schematic comparator networks at a gain of 0.9950 against the MDAC's 1.0002 at typ (0.9934 at fast_cold), and that gain difference was most of the sampled difference (2.9 mV of the 6 mV allowed at typ on the first drawing).

## Cause

The bench now reads the held charge on each isolated node, with every capacitor on the node from the simulated netlist, and takes off the state stored in auto-zero, so the stored preamp offset is not read as sampled difference. The gate difference before the sampling instant has no part that follows the input (below 1e-5 per volt).

The error comes from the kick when the 16 um differential bottom switch opens. The bottom nodes' common mode steps by -83.5 mV, and the split of that charge between bottom_p and bottom_n follows the input, because the input switches' on-resistance does. The differential bottom voltage jumps by 0.396 % of vin, which is 0.5 % of the held input as charge. Two runs at typ on copies of the run's deck showed it:

| run | gain of the schematic comparators | kick, % of vin | difference_mv |
|---|---|---|---|
| as drawn | 0.9950 | 0.396 | 2.91 |
| input switches' bulk tied to their input, which removes the body effect on their on-resistance | 0.9981 | 0.147 | 1.47 |
| 8 um dummies on phi1e_n on each bottom node, as the MDAC's summing nodes have | 0.9980 | 0.157 | 1.18 |

The body effect of the input switches accounts for about 60 % of the error. The other 0.19 % is not traced.

## Fix

Not made in the leaf. Dummies on the bottom nodes would take k from 0.79 to 0.69, so C_S,offset or the preamp would have to be resized with them. With the drawn bottom-node wiring on every schematic network, the same bench reads the schematic comparators at 0.9985 and the drawn one at 0.9993 at typ, and the sampled difference is 1.37 mV.
