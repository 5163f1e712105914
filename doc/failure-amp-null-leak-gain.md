# Open-loop gain at 1 kHz pulled down by the null-switch leakage

## What failed

With the null loop in place, the gain at +-0.25 V per side read 51 dB at slow_hot against 64 dB before, while the gain at zero swing stayed at 68 dB. The gain rose with frequency, from 51 dB at 1 kHz to 64 dB at 10 kHz.

## Cause

In hold the null gates sit on their 250 fF capacitors, and the open null switches leak at 105 C. Below about 10 kHz that leakage lets the held gates follow the outputs, so the null pair closes a slow loop around the amplifier and takes gain away at 1 kHz. At swing the switches see up to 0.25 V across them, which is where the leakage is largest. Within one hold phase of 25 ns we estimate that the same leakage moves a held gate by about 0.2 mV, or 0.03 mV at the input, and only at the hot corner.

## Fix

The gain run of the stability bench holds the null gates with large capacitors, as the hold capacitors do over one phase. It then read 65.3 dB at slow_hot, flat from 1 kHz to 10 kHz. What remains below 66 dB is headroom, not leakage (doc/failure-amp-gain-slow-hot.md).
