.subckt comparator g_p g_n t ready phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss

* PREAMP
* The gates enter crossed because the gate difference k (vtap - vin) falls as the input rises.
* Each auto-zero port returns to the drain of the device that its own gate drives.
xpreamp g_n g_p outp outn outn outp phi1a_t phi1a_n vbn_cmp vdd vss preamp

* LATCH
* phil_n is not needed by the StrongARM and is left open.
xlatch outp outn phil_t t t_n ready vdd vss latch
.ends comparator
