# Null gates caught the residue before the clear

## What failed

The first null switches ran on phi1a itself. After a residue of 0.5 V at typ the null gates jumped by about 0.1 V in the first 0.3 ns of phi1, the null pair switched fully, and the second stage drove the outputs against the clear switches. At slow_cold the outputs were still 0.12 V apart when phi1r ended, and the null at the fall of phi1a differed by 0.3 mV at the gates between a positive and a negative previous residue.

## Cause

phi1r rises two gate delays after phi1a, because it passes the NOR and one more inverter in the clock buffers. A NOR of phi1a_n and phi1r_t inside the amplifier still let a glitch of about 100 ps through at the rise of phi1, long enough for the 2.8 kohm switches to pull the 250 fF null capacitors a good part of the way to the old residue.

## Fix

The null switches now run on their own clock, a NOR of phi1a_n and phi1r_t whose pull-up is a pair of 1u pmos devices. The weak pull-up delays the closing edge past the rise of phi1r (the null gates now move by under 35 uV during the clear), while the opening edge at the fall of phi1a stays sharp through the 2u nmos devices. During the clear the null gates keep the previous null, so the loop starts from zero difference and the held null and stays linear. The outputs are cleared by a 32u/64u pair, and both the Miller capacitor plates (z) and the first-stage outputs (x) are shorted, because shorting x alone left the Miller capacitors charged through Rz.

With the fix, a transient of the stability bench's network at typ with residues of +-0.5 V in turn left the null at the fall of phi1a within 0.3 uV at the gates of its value after a zero residue. At slow_cold the clear leaves 80 mV of a 0.47 V difference, and the null then spread by 170 uV at the gates between a positive and a negative previous residue, about 24 uV at the input. After a residue of 0.75 V the null moved by 0.4 uV at typ and 40 uV at slow_cold (6 uV at the input).
