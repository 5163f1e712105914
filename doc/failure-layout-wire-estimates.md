# Wire-load estimates in the front's LVS schematic

## What failed

LVS of the drawn front stopped before any comparison: "the schematic holds ideal elements, which can't be drawn: xboot_mdac_p/Cw1 ... and 19 more". They were the wire-load estimates of the leaves, Cw1 to Cw3 in bootstrap_switch, Cw1 to Cw4 in mdac_caps, and Cwbottom and Cwplate on each side of cmp_sampling, 2 fF each.

## Cause

The estimates stood in for wiring while the leaves were only schematics. Once the front is drawn, the same wires exist as metal and come back in the extraction, so they cannot be matched as devices, and keeping them beside the extraction would count the wiring twice.

## Fix

The three leaves lost their estimates. The five comparator sampling networks outside the front are not drawn, so the wires from the front to them (vin_p, vin_n and both boosted gates) carry per-length estimates in the sampling_row level of spice/sub_adc.spice, which the sampling benches also use. The internal wires of those five networks are no longer estimated. The Magic script skips C cards when it reads the netlists, so both sides of the match hold the same 217 devices.
