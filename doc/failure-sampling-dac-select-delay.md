# Slow DAC selects at slow_cold

## What failed

With the first sizing, the DAC selects of dac_logic rose 330 ps after ready at slow_cold (ss, 1.08 V, -40 C), each select loaded by the switch gates of both MDAC sides. The hold budget allows 0.3 ns.

## Cause

The enable of each capacitor (phi2_t and both ready inputs) was made by a minimum NAND3 and a minimum inverter, which then drove the three select gates of that capacitor, a fan-out of about nine.

## Fix

We made the enable NAND3 twice as wide and the enable inverter three times as wide. The delay from ready to the select fell to 260 ps at slow_cold and 175 ps at typ. Each ready input now loads its latch with 6u of nmos and 4u of pmos gate.
