# Gain at +-0.25 V per side short at slow_hot

## What failed

At slow_hot (ss, 1.08 V, 105 C) the open-loop gain at +-0.25 V per side stays just under the 66 dB asked at every corner. At zero swing it is 68 dB. The other three corners give 70.2 dB (typ), 71.5 dB (slow_cold) and 72.9 dB (fast_cold).

## Cause

With the output at 0.85 V the pmos load has 0.22 V across it against a Vdsat of 0.21 V on the vbp bias, and with the other output at 0.35 V the first-stage output on that side falls to 0.42 V, which leaves the nmos cascode 6 mV above its Vdsat. Both devices lose most of their output resistance at the same time, and the first stage's output resistance is then set by the nmos cascode side (about 90 kohm).

## Attempts

Every figure below is stability.a0_db at slow_hot, read with the null gates held (doc/failure-amp-null-leak-gain.md), with the compensation capacitor at 15u x 15u.

| attempt | change | a0_db |
|---|---|---|
| 1 | loads on vbp (150u), second stage 24u/0.5u | 64.47 dB |
| 2 | loads moved to their own diode bias vbl at half the vbp density (300u, diode fed 20 uA from vbn) | 65.25 dB |
| 3 | diode fed 15 uA, second stage 32u/0.5u | 65.64 dB |
| kept | diode fed 15 uA, second stage 24u/0.5u, which lifts the first-stage outputs by about 60 mV | 65.98 dB |

A 20u second stage gave 65.87 dB, and a 12 uA diode feed 65.96 dB with 1.7 deg less phase margin. Lengthening the fold sinks to 1 um at the same vbn moved their current enough to push the output common mode to 0.73 V, outside the CMFB's range, and was dropped. The next step is a lower vcasn, which belongs to the bias leaf, or a fold sink drawn for a lower Vdsat.

The CI run of the merged stage, with the summing-node dummies drawn 16.6u/0.39u, gave 66.12 dB at slow_hot, so the row is now met, with 0.12 dB to spare.
