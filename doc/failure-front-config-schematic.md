# Front rows held on the schematic

## What failed

The front's configuration reported its sampled-difference row as "has no layout yet; met on the schematic". Its only judged item was sampled_difference/schematic, although every run of its bench already simulated the extracted front. A pending row blamed signoff for this.

## Cause

The configuration listed every undrawn leaf as a cell with `layout = ""` so that signoff would supply their subcircuits. In a configuration of kind analog every listed cell without a layout keeps the row on the schematic. signoff replaces only the deck's copies of listed cells, so the leaves did not need to be listed at all.

## Fix

`signoff/front.toml` lists sampling_front alone. Its schematic file, `build/sampling_front.spice`, is the level from `spice/` followed by the netlists of its three leaves, and `make layout` writes it. The sampling deck includes the netlists of every other block itself. In the CI run of 9694e7c the front's configuration ended SIGNOFF PASS with both rows on the extracted netlist (3.07 to 4.92 mV and 91.4 to 110.1 dB at the four corners), and the pending row was removed.
