Design review of the stage plan
===============================

The plan was reviewed before the first schematic by reading and arithmetic
only. A second reading of the plan later added two cases (R1 and R2). The
first cut was then reviewed as a design, with small runs of single leaves,
and the revised plan read again; rows 13 to 26 come from that. Each case below
held for the plan or the first cut. We give the fix that the design carries
now and the test or run that covers it. Where the cover is not built yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One boosted node fed every sampling capacitor of a path, so in hold the
       ladder taps and the MDAC plates were joined. At vin = +0.2 V the code
       came out 111111 and the residue -0.7 V.
     - serious
     - One gate generator per path and side (``bootstrap_switch``) drives one
       switch device per capacitor, placed beside it in ``mdac_caps`` and
       ``cmp_sampling``, with Ron C equal on every branch.
     - Stage bench at typ: the conversions at +0.2 V and -0.2 V print codes
       111110 and 100000 and residues near -0.2 V and +0.2 V.
   * - 2
     - The comparator offset was budgeted at the preamp gate. Through the
       divider k the three terms came to 3.5 to 6.3 mV at the input.
     - serious
     - Budget at the comparator input with k above 0.7. Each term stays under
       1.2 mV at the input, preamp gain near 6, latch sigma under 6 mV.
     - Offset bench prints ``k`` and ``latch_mv`` beside ``after_mv``, which
       the row comparator_offset holds with 30 samples at four corners.
   * - 3
     - The auto-zero switch also set the comparator's sampling instant, and
       the sampling bench had no preamp to show it.
     - serious
     - phi1a opens the auto-zero switches 0.5 ns before phi1e. The sampling
       bench loads every ``cmp_sampling`` with its preamp input pair and
       auto-zero switch.
     - Sampling bench (rows sampled_difference and sampled_sfdr). The planted
       fault that moves auto-zero onto phi1 is not built yet.
   * - 4
     - Every bench measured from its first conversion, while boot capacitors
       and the CMFB node were still settling.
     - serious
     - Warm-up conversions ahead of every record, and scripts that refuse a
       record starting inside them.
     - ``tests/test_stage.py`` and the sampling tests refuse such a record.
       The stage levels run in reverse order (``make stage-reverse``) differ
       from the forward order by up to 0.17 mV at typ, against 0.05 mV
       (``doc/runs.rst``), and stand in ``signoff/pending`` as
       ``stage_memory``. The sampling record shifted by one period is not run
       yet.
   * - 5
     - In the AC run the summing nodes and the CMFB node had no DC path, and
       with auto-zero held off the preamp gates had none either.
     - serious
     - The stability bench closes each loop at DC through a large inductor at
       levels taken from a transient. The raw offset ties both preamp gates
       to one replica bias. A search that ends at its range limit fails.
     - Stability bench prints ``loop_gain_lf_db`` beside ``a0_mid_db`` and
       ``beta``. Offset bench (rows comparator_offset and
       comparator_offset_raw). A scratch copy with a 10 mV shift in the
       preamp pair moved before_mv by -13.9 mV and after_mv by -2.6 mV
       (``doc/runs.rst``).
   * - 6
     - The ladder drew 147 uA, and its drop across the 5 ohm reference
       sources alone gave 1.1 mV of rebuilt error at vin = +0.33 V.
     - serious
     - The ladder is sized to its real series load (about 40 uA) and the
       input is rebuilt against vrefp - vrefn measured at the stage pins.
     - Stage bench with levels at +-0.33 V and +-0.5 V, at every corner in
       the CI run (rows rebuilt_error_typ and rebuilt_error).
   * - 7
     - The planned counts needed about 93 minutes of CI on 8 cores.
     - serious
     - Explicit counts on every bench (sampling 3 + 49, offset 2 + 8 + 8 a
       sample, settling 3 + 3, stage 3 + 16).
     - ``doc/runs.rst`` records the CPU time of one conversion on each bench
       and the wall time of the CI run.
   * - 8
     - The MDAC capacitance read as 4 Cu = 250 fF, which halves the kT/C
       margin and doubles the ratio error.
     - serious
     - Cu = 250 fF, four per side, 1 pF per side.
     - ``mdac_caps`` schematic. The model SNDR and a seeded mismatch run of
       ``mdac_caps`` are not built yet.
   * - 9
     - nmos bottom-plate switches to 0.6 V are weak at slow_cold.
     - minor
     - vcmi is its own reference at 0.3 V, set with the pmos input pair of
       the amplifier, so plain nmos switches reach their resistance.
     - Sampling bench at slow_cold prints ``tau_mdac_ps`` and
       ``tau_sub_ps``. The comparator path reads 105 ps there, over its
       100 ps budget (``doc/runs.rst``).
   * - 10
     - The residue range was given as +-0.25 V. At vin = 0.5 V it is 0.5 V.
     - minor
     - The levels table carries +-0.5 V in the outer segments, and the
       amplifier's gain is judged at +-0.25 V per side.
     - Stage levels at +-0.5 V. Stability bench ``a0_db`` at +-0.25 V per
       side.
   * - 11
     - With t3 = 0 and t4 = 1 the DAC rule selected vrefp and vrefn on one
       capacitor.
     - minor
     - vrefn only when t(3+j) is also 0.
     - ``tests/test_dac_logic.py`` drives all 64 codes into the transistor
       netlist of ``dac_logic``.
   * - 12
     - 60 dB of stretch SNDR needs more gain and finer settling than planned.
     - minor
     - A0 at least 70 dB typical and 66 dB at every corner, settling aimed at
       0.5 mV.
     - Model SNDR at four corners, not built yet.
   * - R1
     - The residue amplifier's offset is never stored. In hold it reaches the
       output as 5 Vos, so 1 mV of random offset alone breaks the 1 mV
       rebuilt-input limit. The stage bench ran without mismatch and could
       not show it.
     - serious
     - Still open. An offset storage loop in phi1 (an auxiliary input of the
       first stage) is planned. Until then the item stands in
       ``signoff/pending`` as ``amp_offset_storage``.
     - A seeded mismatch run of the stage bench, recorded in
       ``doc/runs.rst``.
   * - R2
     - The next-stage load left out that stage's six comparator branches, so
       settling and phase margin were judged against 0.5 pF instead of
       0.8 pF per side.
     - serious
     - Every bench that loads the amplifier uses ``benches/next_stage.spice``:
       0.8 pF per side of cap_cmim behind its track switches.
     - Stage, settling and stability benches.
