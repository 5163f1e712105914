# Residue amplifier's common mode took many conversions to settle

## What failed

In the first whole-stage run the residue common mode started at 0.01 V after the operating point and climbed by only a third of the remaining error per conversion (0.14, 0.23, 0.29 V after three, four and five conversions). The outputs clipped for the first ten conversions and the rebuilt error reached 2.6 mV.

## Cause

The switched-capacitor CMFB had 50 fF refresh capacitors against 96 fF sense capacitors. Each phi1 moves the sense charge by Cref / (Csense + Cref) of its error, about a third, and the operating point leaves the CMFB node wherever gmin puts it. The stability bench had started its transient in hold with the levels already set, so it never showed this.

## Fix

The refresh capacitors are now 390 fF (16 um square), four times the sense capacitors, with their switches doubled. They load the outputs only in phi1, when the amplifier is idle. The error now falls by 0.8 each conversion, and the output common mode is within 13 mV of vcm after three conversions in the stage bench at typ.
