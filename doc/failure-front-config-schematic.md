# Front rows held on the schematic

## What failed

The front's configuration reported its sampled-difference row as "has no layout yet; met on the schematic". Its only judged item was sampled_difference/schematic, although every run of its bench already simulated the extracted front. A pending row blamed signoff for this.

## Cause

The configuration listed every undrawn leaf as a cell with `layout = ""` so that signoff would supply their subcircuits. In a configuration of kind analog every listed cell without a layout keeps the row on the schematic. signoff replaces only the deck's copies of listed cells, so the leaves did not need to be listed at all.

## Fix

`signoff/front.toml` lists sampling_front alone. Its schematic file, `build/sampling_front.spice`, is the level from `spice/` followed by the netlists of its three leaves, and `make layout` writes it. The sampling deck includes the netlists of every other block itself. The typ run of the front's bench then reported its rows on the extracted netlist (3.68 mV and 104.7 dB), and the pending row was removed.
