# Bootstrap generator overstressed at fast_cold

## What failed

`make stress` runs the four generators of the sampling front at fast_cold (ff, 1.32 V, -40 C), each driving its real switch devices, with the bench clocks through clock_buffers and a full-scale 5 MHz tone. It prints the worst gate-source, gate-drain and drain-source voltage over the generators' own devices. On the first-cut generator it gave:

| pair | worst | device |
|---|---|---|
| drain-source | 1.70 V | Mcasc, when phi1 falls |
| gate-source | 1.61 V | second delay inverter |
| gate-drain | 1.54 V | second delay inverter |

The kick device (Mkick) and the release device (Mbot) saw 1.38 V and 1.37 V.

## Cause

There were three separate mechanisms.

- At the rise of phi1 the gate load is charged from Cboot, and its return current through Mbot pulls boot_bot up to 80 mV below ground. Mkick and Mbot have their gates at vdd, so they see vdd plus that dip.
- At the fall of phi1, Moff pulled gate_mid to ground at once, while the boosted gate (vin + vdd, up to 2.05 V) could only discharge through Mcasc. Mcasc then held the whole difference.
- phi1_t arrives with 35 ps edges and rings by 30 to 50 mV past the rails. Its edges also couple through the gate-drain capacitance of the long-channel delay inverters and the release NAND, which pushed their outputs up to 0.33 V past the rails.

## Fix

- The drivers of Mkick and Mbot are cascoded: an nmos with its gate at vdd sits in each pull-up, so kick_on and bot_on stop a threshold below vdd (about 0.9 V at fast_cold). Mbot grew from 4u to 12u and Mkick from 1u to 2u to keep their drive.
- pgate dips with boot_bot at the kick, so Mpgoff got a pmos cascode with its gate at vss.
- The gate pull-down (Moff) now waits for a delayed clock at the fall of phi1. Mbot grounds boot_bot first, which takes the boosted gate down to the Cboot voltage through Mtop, and only then does Moff discharge it through Mcasc. Mcasc and Moff are wider (8u and 6u) to hold the gate near ground against the switch loads.
- phi1_t enters through a 6 kohm rppd into 27 fF, which slows its edges to about 200 ps, so its ringing reaches no gate. The delay is made by short-channel inverters with a cmim load, and the pull-down's drive nodes carry 15 fF each.

The last run of `make stress` on the generator as committed (5.8 minutes on one core) gave:

| pair | worst | device |
|---|---|---|
| drain-source | 1.359 V | Moff |
| gate-source | 1.358 V | Mtrack_n |
| gate-drain | 1.358 V | Moff |

Mkick now sees 1.335 V, Mbot 1.00 V and Mcasc 1.334 V. The run before the last widening of the pull-down drivers gave 1.386 V (drain-source of Moffdrive_pb).

## Still open

The worst devices still see up to 39 mV above 1.32 V for some tens of picoseconds. What is left comes from two edges: the switch plates couple the phi1e_t edge into the gate node while it is held at ground (it dips to -39 mV), and the fast rise of kick_on couples into off_on before the NOR pulls it down. A 57 fF load on off_on was tried and made the gate dip worse (1.366 V). The limit is not met yet.
