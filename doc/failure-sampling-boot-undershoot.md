# Boot capacitor bottom plate driven below ground

## What failed

In the first bootstrap_switch, the bottom plate of the boot capacitor (boot_bot) fell to -0.39 V at typ and -0.41 V at fast_cold at every rising edge of phi1. Mkick then saw 1.59 V from gate to source and Mpgoff 1.58 V from drain to source, both above the 1.2 V rating. The gate_mid node between Mcasc and Moff also drifted down to about 0.43 V while tracking, which left 1.45 V across Mcasc for the whole track phase at vin = 0.85 V.

## Cause

Mbot released boot_bot on the same edge that turned Mtop on. The charge for the switch gates then came out of the parasitic capacitance of the floating boot capacitor, which pulled both plates down until Mfollow conducted. gate_mid had no driver while tracking, so leakage set its level.

## Fix

Mbot is now driven by a NAND of phi1_t and a copy of it delayed by two long-channel inverters. Mbot turns on at once when phi1 falls and lets go about 100 ps after phi1 rises, so the gate is already boosted when boot_bot is released. A small pmos on phi1_n holds gate_mid at vdd while tracking. At typ boot_bot now dips to -0.08 V, Mkick and Mpgoff stay under 1.28 V, and Mcasc sees 0.71 V while tracking.

During the release, Mfollow and Mbot briefly connect vin to ground at the start of each track phase. This happens 23 ns before the sampling instant and settles long before it.

## Still open

Mcasc sees up to 1.56 V from drain to source for about 25 ps each cycle when phi1 falls, because Moff pulls gate_mid down before the boosted gate follows. This has not been fixed in the first cut.
