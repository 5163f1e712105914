Run records
===========

The figures below come from the schematic netlists (xschem leaves with
estimated wire loads and the kit's junction areas, hand-written SPICE above
them). Nothing is drawn or extracted yet, and no figure comes from a model.

Whole sign-off run
------------------

``signoff run signoff/stage.toml`` on 8 cores took 1909 s of wall time
(32 minutes), against the 30 minutes aimed at. The whole of ``.ci/run`` on a
fresh clone, with an empty HOME, took 1882 s (31 minutes), of which the
sign-off run was 1854 s. It gave the same figures. The offset bench's 120 seeded
runs take the largest share. The stage and settling benches start from every
node at zero (``uic``), because the operating point of the whole stage does not
converge at slow_cold.

.. list-table:: Figures of that run, per corner
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - stage.error_mv
     - 1.0 typ, 1.5
     - 0.594
     - 0.784
     - 3.29 (1)
     - 0.550
   * - stage.power_mw
     - 3.5 typ
     - 1.99
     - 1.60
     - 1.54
     - 2.44
   * - settling.error_mv
     - 2
     - 0.014
     - 0.234
     - 0.052
     - 0.009
   * - sampling.difference_mv
     - 6
     - 5.17
     - 3.25
     - 2.88
     - 7.48 (2)
   * - sampling.sfdr_db
     - 66 min
     - 70.1
     - 87.4
     - 76.0
     - 68.0
   * - sampling tau_mdac_ps, tau_sub_ps
     - 100, within 30 ps
     - 68, 77
     - 89, 106
     - 85, 105
     - 57, 61
   * - offset.after_mv, sigma of 30
     - 3
     - 2.47
     - 2.97
     - 27 of 30 searches hit their limit (3)
     - 2.44
   * - offset.before_mv, sigma of 30
     - reported
     - 9.70
     - 9.79
     - 13.6 (26 values)
     - 10.2
   * - offset k, mean
     - above 0.7
     - 0.731
     - 0.758
     - 0.591
     - 0.697
   * - offset latch_mv, sigma
     - under 6
     - 4.20
     - 5.12
     - 4.01
     - 3.60
   * - stability.amp_pm_deg
     - 60 min
     - 75.7
     - 73.5
     - 63.8
     - 77.6
   * - stability.cmfb_pm_deg
     - 45 min
     - 63.2
     - 64.4
     - 76.3
     - 61.6
   * - stability.preamp_pm_deg
     - 60 min
     - 104.3
     - 110.1
     - 106.0
     - 101.7
   * - stability a0_db at +-0.25 V per side
     - 70 typ, 66
     - 70.6
     - 64.1
     - 71.9
     - 73.6
   * - stability loop crossover, MHz
     - 65
     - 77.6
     - 57.7
     - 68.1
     - 105.5
   * - stability a0_mid_db + 20 log beta, against loop_gain_lf_db
     - within 1 dB
     - 58.7 / 57.8
     - 54.9 / 54.1
     - 60.9 / 60.0
     - 61.3 / 60.1 (4)

(1) At slow_cold the comparators' thresholds move by more than 12.5 mV (the
code at vin = 50 mV is 111100) and their decisions near a threshold come
late. The redundancy keeps the codes usable, but the residues of those
conversions (vin = 0.3, 0.325 and 0.33 V) are still settling from the late
DAC switch, up to 13 mV at the output.

(2) The sampled value is read as the voltage across each capacitor 24.5 ns into
the conversion, after both of its plates float. On the MDAC side the summing
node carries about 0.4 pF of switch and dummy capacitance, so the input
switches' charge at phi1 redistributes and the reading of the MDAC comes out
2 to 5 % below the input (mdac_amplitude_mv 476 to 489 mV for 500 mV). The
charge that the MDAC actually holds is not changed by that redistribution. The
figure has to be rebased on the held charge before it says how far the two
paths really differ.

(3) At slow_cold the preamp's tail runs out of headroom, k falls to 0.59, and
the after-auto-zero search ends at its +-16 mV limit in 27 of 30 samples.

(4) At fast_cold the low-frequency loop gain lies 1.1 dB below A0 times beta,
just outside the 1 dB check. Beta is taken at 1 MHz, where the input pair's
Miller capacitance no longer loads the summing node.

Cost of one conversion at typ
-----------------------------

One ngspice run takes one thread. The times are wall times of single runs at
typ in the whole sign-off run above, with 8 runs sharing 8 cores, so they read
slightly above the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conversions a run
     - Runs in a sign-off
     - Time a run
     - Time a conversion
   * - stage
     - 3 + 16
     - 4
     - 658 s
     - 35 s
   * - settling
     - 3 + 3, then the same with a hold four times longer
     - 4
     - 532 s
     - 25 s per 50 ns simulated
   * - sampling
     - 3 + 49, then one step run
     - 4
     - 796 s
     - 15 s
   * - offset
     - 2 + 8 + 8
     - 120 (30 samples at 4 corners)
     - 60 s
     - 3.3 s
   * - stability
     - AC with one 222 ns transient
     - 4
     - 17 s
     - not applicable

Stage levels in reverse order
-----------------------------

``make stage-reverse`` runs the sixteen levels backwards. It was compared with
the forward order of the first whole sign-off run, on the same netlists, both
starting from the operating point. The worst rebuilt error is the same
(0.595 mV forward, 0.594 mV reverse), but single levels move by up to
0.17 mV, against the 0.05 mV aimed at. The residue therefore keeps a memory
of the previous conversion of about 0.6 mV at the output. The settling bench
does not see it, because it repeats the same sequence with the longer hold.
The cause is not traced yet. The miss stands in ``signoff/pending`` as
``stage_memory``.

.. list-table:: Rebuilt error at typ in mV, forward and reverse order
   :header-rows: 1

   * - vin, mV
     - forward
     - reverse
     - difference
   * - -500.0
     - +0.595
     - +0.509
     - +0.086
   * - -330.0
     - +0.021
     - +0.191
     - -0.170
   * - -325.0
     - +0.003
     - +0.007
     - -0.004
   * - -300.0
     - +0.271
     - +0.179
     - +0.092
   * - -200.0
     - -0.054
     - +0.050
     - -0.104
   * - -175.0
     - +0.219
     - +0.207
     - +0.012
   * - -75.0
     - -0.112
     - -0.032
     - -0.080
   * - -50.0
     - +0.167
     - +0.075
     - +0.092
   * - +50.0
     - -0.062
     - -0.168
     - +0.106
   * - +75.0
     - +0.019
     - +0.113
     - -0.094
   * - +175.0
     - -0.140
     - -0.220
     - +0.080
   * - +200.0
     - -0.013
     - +0.055
     - -0.068
   * - +300.0
     - -0.285
     - -0.272
     - -0.013
   * - +325.0
     - -0.099
     - -0.002
     - -0.097
   * - +330.0
     - -0.017
     - -0.020
     - +0.003
   * - +500.0
     - -0.435
     - -0.594
     - +0.159

Seeded mismatch of the stage bench
----------------------------------

The stage bench was run by hand at typ with the kit's mismatch libraries
(``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``), seeds 1 and
2, for 3 warm-up conversions and the first four levels (+-0.2 V, +-0.05 V).
The rebuilt error was a near constant offset of +4.0 to +4.2 mV (seed 1) and
+2.4 to +2.7 mV (seed 2), against 1 mV. The residue amplifier's offset and the
mismatch of the charge dumped by the two 300 um bottom-plate switches are both
held in the residue, because nothing stores them in phi1. The item stands in
``signoff/pending`` as ``amp_offset_storage``.

Shifted preamp pair
-------------------

A scratch copy of the offset bench, with the threshold of one preamp input
device moved by 10 mV and no mismatch, was run once by hand at typ. before_mv
moved by -13.9 mV (about 10 mV over k) and after_mv by -2.6 mV. The copy is
not part of the project.
