# Wire-load estimates in the front's LVS schematic

## What failed

LVS of the drawn front stopped before any comparison: "the schematic holds ideal elements, which can't be drawn: xboot_mdac_p/Cw1 ... and 19 more". They are the wire-load estimates of the leaves, Cw1 to Cw3 in bootstrap_switch, Cw1 to Cw4 in mdac_caps, and Cwbottom and Cwplate on each side of cmp_sampling, 2 fF each.

## Cause

The estimates stand in for wiring while a leaf is only a schematic, so the schematic benches keep them. In the drawn front the same wires exist as metal and come back in the extraction, so they cannot be matched as devices.

## Fix

`make layout` writes build/layout/leaves.spice, the three leaf netlists without their Cw cards, and the sampling_front cell of signoff/front.toml reads its schematic from spice/sampling_front.spice and that file. The netlists in build/xschem are unchanged, so every schematic bench still runs with its estimates. The Magic script skips C cards for the same reason, so both sides of the match hold the same 217 devices.
