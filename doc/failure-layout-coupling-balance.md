# Unequal coupling of the front's p and n nets

## What failed

The stage simulated from the first extraction of the front had about +3.6 mV of input-referred offset, and comparator 4 more than 12 mV, against about 0.3 mV on the schematic. `layout/balance.py` showed the cause in the coupling of each p net against its n partner:

| pair | p side | n side |
|---|---|---|
| sum to the other side's top plate 1 | 5.84 fF (sum_p to xcaps_n_top1) | 2.40 fF (sum_n to xcaps_p_top1) |
| sum to phi1e_t and phi1e_n | 3.16 and 1.87 fF | 2.40 and 2.78 fF |
| comparator 4 plate to its own boosted gate | 4.08 fF (to gsub_p) | 9.73 fF (to gsub_n) |
| top plate 0 to phi2_n | 2.7 fF | 16.5 fF |

Comparator 4's bottom_p also coupled 5.27 fF to gsub_n, and xcaps_p_top3 coupled 9.6 fF to gmdac_n. The differential charge injected by the clocks and boosted gates came to -1.5 fC on sum, +11.5 fC on the comparator bottoms, -18.3 fC on its plates, and -18.6 and +22.1 fC on top plates 0 and 3.

## Cause

Only the MDAC and sub-ADC paths were drawn as mirror images. The p and n halves were not. The p generators and the n generators sat in two bands stacked one above the other, each with its own channel. One switch row held the xcaps_p and xcaps_n switches side by side, and comparator 4's p and n devices in a second group. Tracks were handed out in order of their left ends, so a p net and its n partner ran next to different neighbours, and p nets often ran beside n nets of other pairs.

## Fix

The p half is drawn above a horizontal axis and the n half below it as its exact mirror image, with every device and net exchanged for its partner. The script checks that each device of the n half is on the mirrored nets of its p partner. Tracks are handed out in the p half's channels and copied to the mirrored channels. The unit array was already its own mirror image with p and n exchanged, so only the units' straps changed. A pair that crosses the axis (sum, the top plates and the references) gets two adjacent spines of equal length, with a vss spine on each side.

Comparator 4's bottom-plate switch (xcmp4/XMdiff) joins bottom_p to bottom_n, so it is its own image. It is drawn in the p half. The empty slot in the n half carries Metal2 straps at the mirror image of its strips, with the nets exchanged.

After the rework, no pair has more than 0.3 fC of differential charge (-0.29 fC on the comparator bottoms, -0.27 fC on top plate 2) and no pair is over its limit in `make balance`. The residue on the bottoms comes from the switch itself, whose eight fingers give bottom_p five strips and bottom_n four. The largest remaining coupling differences, 0.44 fF on sum and 0.53 fF on the top plates, are to floating dummy units. Their extracted names carry a corner of the dummy, so the mirror image of a dummy is listed as a different aggressor, and the two rows cancel. The cell grew from 317.6 x 223.0 um to 317.1 x 266.5 um.
