# Comparator ready rose before q

## What failed

Once the holding latch moved behind the output inverters, ready rose about 30 ps before q in the conversions where q had to change state. A DAC select gated by ready could then act on the old code for a moment.

## Cause

Both paths are two gates deep after the inverters (NOR and inverter for ready, two NORs in series for q), so neither was reliably later.

## Fix

The pmos of the ready inverter is made weak (w = 0.3 um, l = 0.5 um). In the same scratch run ready now rises 15 to 60 ps after q, at 0.47 to 0.49 ns after the strobe.
