# Low residue amplifier gain from a crushed cascode

## What failed

After the output device was lengthened to 0.5 um for more gain, A0 fell from 67 dB to 61 dB.

## Cause

The longer output device needed only 0.35 V of Vgs, so the first-stage outputs settled at 0.35 V. The fold nodes stayed at 0.27 V, which left the nmos cascodes with 70 mV of Vds, in triode.

## Fix

The output device was narrowed to 40u/0.5u, which puts the first-stage outputs at 0.40 to 0.43 V. The vcasn diode was widened to 0.8u/1u, which moves the fold nodes down to 0.21 V, still above the Vdsat of the 2 uA/um sinks. With the sinks at L = 0.8 um, A0 is 70.6 dB at +-0.25 V per side at typ.
