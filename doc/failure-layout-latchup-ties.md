# Axis devices beyond the reach of a substrate tie

## What failed

Rule LU.b of SG13G2, read part by part, found six parts of N+ active outside NWell more than 20 um from every substrate tie: the far ends of the MDAC's summing-node dummies and common-mode switches at (-47.04, ±3.70) and (-50.78, ±4.00), and the top of the comparator's common-mode switches at (50.78, ±5.50). The kit's KLayout deck, which `signoff run` uses, passed the cell.

## Cause

The only ties near the axis were the pair beside the bottom-plate switches, at x = ±25 um, placed for those switches. The summing-node dummies end 5.23 um beyond the MDAC's switches and the common-mode switches 2.23 um beyond the dummies, which puts their farthest corners 21.7 to 24.3 um from the nearest tie, counting the ties of the generator rows. The kit's deck sizes the ties by 20 um and flags only an N+ region that no part of reaches, so each of these devices passed on its near end.

## Fix

A tie sits on the axis at the centre of the summing-node dummies, x = -42.39 um, and at its mirror image on the comparator's side, each joined by Metal2 along the axis to the vss line at the cell's edge. Every part of the 113 N+ regions now lies within 20 um of one of the 32 ties. `layout/latchup.py` reads LU.b part by part, with the ties' reach grown as a 256-sided polygon inside the 20 um circle, and `make layout` keeps no GDS when any part lies beyond it; on the earlier drawing it reports the same six parts. The Metal2 on the axis takes 0.05 fF of the comparator's bottom nodes' coupling to each other to vss (2.59 to 2.54 fF, `make balance`), and `make wire-loads` carries the new figures into `spice/cmp_wire_loads.spice`.
