# Sub-ADC sampling time constant over budget at the slow corners

## What failed

The step test of the sampling bench gave 105 ps at slow_cold and 106 ps at slow_hot for the sub-ADC path (the voltage across comparator 1's C_S,signal reaching 63.2 % of a 100 mV step), against 100 ps. The MDAC path gave 85 and 89 ps.

## Cause

The comparator's input switch was sized at 0.4 times the MDAC's for 0.4 times the capacitance, which makes the input switches' Ron C equal. The bottom-plate path is not scaled the same way: the comparator's bottom node also carries C_S,offset into the preamp gate, and its bottom-plate switch is relatively weaker than the MDAC's. The difference is about 20 ps at the slow corners.

## Fix

Min_p and Min_n of cmp_sampling are 6u (0.6 times the MDAC switch). The six devices load the sub-ADC generator with 36u of gate against 40u on the MDAC generators, so both boosted gates keep the same level. The step test now gives:

| corner | tau_mdac_ps | tau_sub_ps |
|---|---|---|
| slow_cold | 85.6 | 94.0 |
| slow_hot | 90.2 | 94.0 |

These come from a separate step run with the step in the fourth conversion after a start from zero, the tone off. The sampling bench times its step on the tone in the third conversion and gives 86.7 and 95.2 ps at slow_cold, 90.1 and 94.2 ps at slow_hot.

The bottom-plate switches of cmp_sampling are being replaced by a differential switch on phi1e and small common-mode switches, which changes the bottom-plate share of the time constant. The step test has to be repeated once they are in.
