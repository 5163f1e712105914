# make stage-typ on a fresh clone

## What failed

On a fresh clone with an empty HOME, `make stage-typ` stopped at once with "layout of sampling_front: there is no file build/layout/sampling_front.gds".

## Cause

`signoff/stage.toml` lists the front with its layout, so every stage bench simulates its extraction. The target built the leaf netlists but not the layout. `make test` had worked only because `make balance` draws the front first.

## Fix

Every target that runs a configuration (stage-typ, stage-reverse, overrange, latch-offset, signoff, mismatch-corners and the crossings) now depends on `layout`, which also writes the front's schematic file.
