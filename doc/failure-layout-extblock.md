# rppd without EXTBlock

## What failed

The first extraction of the front found no rppd at all: "the resistor has no EXTBlock (111/0), so it is no device". After EXTBlock was added, DRC gave eight Rppd.d errors, two at each resistor head.

## Cause

Magic's GDS output has an EXTBlock rule for poly resistors, but it writes nothing for rppd. The first EXTBlock that we added reached only 0.14 um beyond the poly heads, while Rppd.d asks for 0.18 um of EXTBlock around GatPoly.

## Fix

The script sets the cell property MASKHINTS_EXTBLOCK on the flat cell, which Magic writes as 111/0. Each area is the resistor's poly, 0.43 um beyond the body on each end for the head, grown by 0.18 um, which is also the pSD area of the PCell. The resistors are drawn with `bar 0 guard 0`, and the substrate taps of the rows hold the substrate at vss.
