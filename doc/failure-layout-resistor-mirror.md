# Clock resistor drawn with its ends swapped on one side

## What failed

The first layout with a mirror check stopped with `xboot_mdac_p/ck at (-76.260, 1.000) has no mirror image`. LVS had passed, because the resistor's two ends are equivalent to it.

## Cause

The rppd of each generator (XRck, from phi1_t to ck) lies across its band, and the script placed its first terminal at the lower x on both sides. On the sub-ADC side this put phi1_t where the mirror image of ck should be, so the ck straps of the MDAC and sub-ADC generators differed in length and in the wires that they cross.

## Fix

The ends are now placed by distance from the axis, so phi1_t is nearer the input pins on both sides. The script checks every terminal of the MDAC generators against a terminal of the sub-ADC generators at the mirrored place on a track of the same height, and the input and bottom-plate switch gates of both paths at mirrored places, and it refuses to write the layout otherwise (142 wires at present).
