# Bootstrap generator slow to boost at slow_cold

## What failed

At the rise of phi1 the generator turns Mtop on by pulling pgate from vdd down to boot_bot, and Mtop then charges the switch gates from Cboot. On the extracted front at slow_cold (ss, 1.08 V, -40 C) the boosted gate came within 50 mV of its final level only about 12.5 ns after phi1_t rose, and with Mkick at 2u it did not boost at all in the first conversions. The input is sampled 23 ns after the edge, and we aim at 1.5 ns. The schematic had passed at this corner only because the drawn pgate wiring was missing from it.

## Cause

Mkick's gate, kick_on, stops a threshold below vdd because of the cascode Mkdrive_casc (see failure-sampling-boot-stress.md). At slow_cold that is 0.55 V, while boot_bot sits at 0.05 to 0.2 V, so Mkick ran near its threshold and pgate fell from 1.1 V to 0.6 V over several nanoseconds. kick_on also drove the NOR that releases the gate pull-down. Its weak level left off_on high until ckd arrived, so Moff held the gate at ground through most of the window in which Mbot still grounds boot_bot.

## Fix

- A stack of two nmos (Mpulse_a on ck, Mpulse_b on release_top) pulls pgate to vss from the rise of ck until Mbot lets go of boot_bot. Both gates swing the full vdd, so Mtop gets full gate drive at every corner. After the release Mpg and Mkick hold pgate at boot_bot as before.
- The NOR that drives off_on takes ck instead of kick_on, so the pull-down lets go at the same edge.
- Mpg is widened from 2u to 4u. At fast_cold boot_bot starts to rise with the gate before Mbot lets go, while the pulse still holds pgate, and Mtop then saw up to 1.38 V from gate to source with Mfollow at 8u. The wider Mpg keeps pgate with boot_bot, and Mfollow stays at 4u (at 8u it saved 0.3 ns at slow_cold). Together they bring Mtop back to 1.34 V.
- Mkick goes back to 2u. At 8u, with the NOR gates no longer on kick_on, its gate capacitance carried kick_on up with boot_bot to 1.48 V at fast_cold, which overstressed Mkdrive_n.
- Cck is cut from 27 fF to 15 fF because ck now carries the NOR and Mpulse_a gates.

The extracted front with a short testbench (two conversions, the MDAC generators of both sides) gives these times from phi1_t rising to the gate within 50 mV of its final level:

| corner | vin = 0.35 V | vin = 0.85 V | lowest boot_bot | highest kick_on |
|---|---|---|---|---|
| slow_cold | 2.09 ns | 2.69 ns | -62 mV | 0.75 V |
| typ | 1.38 ns | 1.69 ns | -36 mV | 0.93 V |
| fast_cold | 1.00 ns | 1.18 ns | -35 mV | 1.04 V |

`make stress` now starts from zero with uic, because the operating point of the whole bench no longer converges, on the previous generator too. On that bench the previous generator gives 1.438 V (drain-source of Moffdrive_pb, from the edge of kick_on) and the new one 1.361 V (gate-drain of Mrelease_pb). The new devices stay at or below 1.353 V (gate-source of Mpulse_b), and Mtop at 1.340 V.

## Still open

The 1.5 ns aim is missed at slow_cold by up to 1.2 ns and at typ by 0.2 ns. Most of it is in the clock path. ck crosses vdd/2 0.37 ns after phi1_t, off_on falls and pgate is pulled down about 0.9 ns after it, and the final step to vin + vdd waits for the release of Mbot at 1.7 ns. A faster release would let boot_bot float while the gate charges, which is the undershoot of failure-sampling-boot-undershoot.md, and a faster clock filter would let the ringing of phi1_t back into the generator. The input is sampled 23 ns after the edge, well after the gate has settled at every corner.

The sampling bench at slow_cold with this generator gives difference_mv = 5.88 mV against the 6 mV limit, and sampling time constants of 142 ps (MDAC) and 109 ps (sub-ADC), above the 100 ps aim. We have not compared them with the previous generator.
