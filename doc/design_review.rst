Design review of the stage plan
===============================

The plan was reviewed before the first schematic by reading and arithmetic
only. A second reading of the plan later added two cases (R1 and R2). The
first cut was then reviewed as a design, with small runs of single leaves,
and the revised plan read again; rows 13 to 26 come from that. Rows 27 to 31
were met while the front was drawn and its benches mended, and rows 32 to 43
come from the review of the drawn front and of the plan revised after it.
Row 44 comes from a reading of the documents, and row 45 from the kit's
latch-up rule read part by part on the drawn cell. Each
case below held for the plan or the design of its time. We give the fix that
the design carries now and the test or run that covers it. Where the cover is
not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - The null loop of row 13.
     - Mismatch bench, as row 13.
   * - R2
     - The next-stage load left out that stage's six comparator branches, so
       settling and phase margin were judged against 0.5 pF instead of
       0.8 pF per side.
     - serious
     - Every bench that loads the amplifier uses ``benches/next_stage.spice``:
       0.8 pF per side of cap_cmim behind its track switches.
     - Stage, settling and stability benches.
   * - 13
     - The residue amplifier's offset was never stored. It reaches the output
       as Vos over beta, 1.5 Vos at the input. Seeded mismatch runs of the
       stage at typ gave 2.4 to 4.5 mV of rebuilt error against 1.0 mV.
     - serious
     - A null loop in phi1: an nmos pair into the pmos-side folding nodes
       (gm about a seventh of the main pair's) nulls the output while the
       summing nodes sit at vcmi, and its gates are held on 250 fF from the
       fall of phi1a. The bottom-plate switch is one 2 x 50 um device between
       sum_p and sum_n, so its charge splits evenly, and each node's dummy is
       drawn three times longer than the switch so that its length mismatch
       stays small (``doc/failure-mdac-summing-dummy.md``).
     - Mismatch bench (row mismatch_error, 8 seeded samples at typ, every
       sample within 1.0 mV) and ``make mismatch-corners`` for 30 samples
       at four corners. Figures in ``doc/runs.rst``.
   * - 14
     - With the null pair at gm/8 a full-scale residue left from hold would
       make the null loop slew for 9 to 13 ns, and the stored null would
       follow the previous residue by up to 1.2 mV.
     - serious
     - phi1r, made in ``clock_buffers`` from phi1 and a delayed copy (1.0 to
       2.6 ns over the corners), clears the outputs first, and the null
       switches close only after the clear has begun.
     - Mismatch and settling benches, whose measured levels each follow a
       residue of the opposite sign. Scratch runs of the hold network put
       the spread of the stored null between opposite previous residues at
       24 uV input-referred at slow_cold.
   * - 15
     - The sampling figures read each capacitor after both plates floated,
       and a 1 kohm rppd stood in for the amplifier. At fast_cold the MDAC
       read 476 mV for 500 mV, and every difference came out as that reading
       error (7.48 mV).
     - serious
     - The sampling bench has the residue amplifier on the summing nodes, and
       both figures come from the charge held on the isolated summing or
       bottom node, read as a voltage across the sampling capacitance.
     - Sampling bench (rows sampled_difference and sampled_sfdr) and
       ``tests/test_sampling.py``, where a known time-constant mismatch
       gives its known difference.
   * - 16
     - The offset bench fed the comparator from an ideal bias, ideal
       complementary clocks with coincident edges, 5 ohm taps and a
       one-device boot load.
     - serious
     - The bias, ladder and clock_buffers leaves feed the comparator, and
       each bootstrap generator drives six devices. Only the auto-zero mode
       switch is bench circuitry. The latch-alone search moved to
       ``make latch-offset``.
     - Offset bench (rows comparator_offset and comparator_offset_raw, 30
       samples at four corners).
   * - 17
     - The stability bench judged a hand copy of the hold network, with 17 fF
       on the summing node against 415 fF and beta 0.23 against the
       product's 0.17.
     - serious
     - The bench is built from two ``mdac_caps``, the next-stage load, and
       ``cmp_sampling`` with the ladder, preamp and latch. It also measures
       the null loop.
     - Rows amp_phase_margin, cmfb_phase_margin, preamp_phase_margin and the
       project's own null_phase_margin (60 deg).
   * - 18
     - At slow_cold the threshold switches sat in their dead zone (16 to
       69 kohm), k fell to 0.59, and the preamp tail lost its headroom.
     - serious
     - Wider tap and auto-zero switches, and a preamp load drop near 0.3 V.
     - Offset bench at slow_cold with 30 samples.
   * - 19
     - The vcm select (17 kohm at slow_cold) left 0.45 % of a D = +-1 step at
       the end of hold, and no bench stepped through it.
     - serious
     - vcm selects of 12u/24u (2.8 kohm at slow_cold) and a Cf switch of
       16u/32u.
     - Settling bench: two D = +-1 steps through the vcm select (figure
       ``vcm_select_mv``).
   * - 20
     - The bootstrap generator's kick and release devices saw 1.39 to 1.62 V
       at fast_cold.
     - serious
     - Kick and release devices cascoded.
     - ``make stress`` prints the worst gate-source, gate-drain and
       drain-source voltage over the generator's devices at fast_cold,
       recorded in ``doc/runs.rst``.
   * - 21
     - The planned CI did not add up to its CPU budget.
     - serious
     - A budget of 13,500 core-seconds, with faults aimed at rows that run at
       one corner or on a short bench.
     - ``doc/runs.rst`` records the core-seconds of each bench from the whole
       run.
   * - 22
     - A fault that only refits the model cannot fail a row.
     - serious
     - The model fault halves the first-stage tail and is aimed at
       rebuilt_error_typ.
     - Not built yet: it comes with the model (``signoff/pending``).
   * - 23
     - The synthetic records of the script tests held every value constant
       over a conversion, so a swapped or shifted instant passed.
     - minor
     - Phase-structured records: the input moves 30 ns into each conversion,
       the residue is cleared in phi1 and settles in hold, the decisions
       change after phil.
     - ``tests/test_stage.py`` (``test_wrong_instants_are_caught``) and
       ``tests/test_sampling.py``.
   * - 24
     - The tracking drop across the differential bottom-plate switch is
       stored by the null loop and not by the comparators, 1.1 mV at
       100 ohm.
     - minor
     - The differential switch measures 7 to 21 ohm over the corners, 3.6 to
       10.3 ps with 0.5 pF.
     - Sampling bench with the null loop in place.
   * - 25
     - The next-stage load left out that stage's comparators.
     - minor
     - Fixed in the first cut as R2 (0.8 pF per side).
     - Stage, settling and stability benches.
   * - 26
     - The output short in phi1 left the Miller capacitors charged, so every
       hold started from the previous residue (0.27 V of 0.3 V came back at
       typ), the levels moved by 0.17 mV between forward and reverse order,
       and at slow_cold a mid-scale residue still moved 8 mV late in hold.
     - serious
     - phi1r shorts the outputs, the Miller capacitor plates and the
       first-stage outputs, and the null loop holds the output for the rest
       of phi1.
     - Stage bench forward and reverse (``make stage-reverse``): 3 uV at
       typ, 57 uV at slow_cold. Settling and mismatch benches.
   * - 27
     - The first drawing of the front mirrored the MDAC and sub-ADC paths
       but not the p and n halves, so each p net coupled to other aggressors
       than its n partner: +3.6 mV of input-referred offset in the stage and
       more than 12 mV in comparator 4, from the extraction.
     - serious
     - The n half is drawn as the mirror image of the p half with every net
       exchanged, and ``make balance`` holds each pair's coupling difference
       under 0.5 fF and its clock charge under 0.5 fC.
     - ``make balance`` in CI; stage bench on the extraction
       (``doc/failure-layout-coupling-balance.md``).
   * - 28
     - The DAC units carried less wiring capacitance to the summing nodes
       than Cf, a DAC-weight error of 0.4 % (1.63 mV at D = +-3).
     - serious
     - Two shielded summing-node tracks per channel and equal unit straps:
       the units' extra capacitance spreads by 0.093 fF.
     - ``make balance`` (unit spread under 0.1 fF); stage bench at typ on
       the extraction, 0.174 mV (``doc/failure-layout-unit-parasitics.md``).
   * - 29
     - With the drawn pgate wiring the bootstrap generator boosted 12 ns
       after phi1 at slow_cold, or not at all, because the cascoded kick
       drive reaches only a threshold below vdd.
     - serious
     - A two-device pulse pulls pgate to vss from the ck edge until boot_bot
       is released, and the gate pull-down lets go on ck. The gate is within
       50 mV of its level 2.1 to 2.7 ns after phi1 at slow_cold.
     - Sampling and stage benches at slow_cold on the extraction, ``make
       stress`` (``doc/failure-sampling-boot-kick-cold.md``).
   * - 30
     - The offset bench loaded each bootstrap generator with five hand-drawn
       4u switches and 100 fF plates, a copy of the comparator's input that
       had gone stale when its switches became 6u. The stability bench held
       the comparator's input switches on from vdd.
     - moderate
     - The offset bench loads each generator with the five other
       ``cmp_sampling`` leaves through ``sampling_row`` (with its wire
       estimates) and their preamps, as the sampling bench does. A run takes
       about 55 % longer. The stability bench drives the comparator's input
       switches from the sub-ADC path's two bootstrap generators. At the
       slow_passives_fast crossing their AC operating point leaves the
       switches off, and the null loop's margin there fell from 60.3 to
       47.48 deg (``crossing_slow_passives_fast`` in ``signoff/pending``).
     - Offset bench (rows comparator_offset and comparator_offset_raw, 30
       samples at four corners) and stability bench (row
       preamp_phase_margin).
   * - 31
     - On the extracted front the MDAC path's sampling time constant is
       154 ps at slow_hot against 100 ps: the top plates carry 110 to 158 fF
       of wiring to the references, vcm, vss, res and the other half's
       plates, and the boosted gates 101 fF.
     - moderate
     - Open. Split by net class in ``doc/failure-layout-sampling-tau.md``.
       The sampled difference that the time constants feed is met.
     - Sampling bench, tau_mdac_ps and tau_sub_ps at the slow corners
       (``sampling_tau_slow`` in ``signoff/pending``).
   * - 32
     - The front's configuration listed the undrawn leaves as cells with no
       layout, so signoff held its sampled-difference row on the schematic
       ("has no layout yet; met on the schematic"), and the pending row that
       blamed the tool for it was not true.
     - serious
     - ``signoff/front.toml`` lists the drawn cell alone, with its three
       leaves in one schematic file (``build/sampling_front.spice``, made by
       ``make layout``), and its deck includes every other block's netlist
       itself. The row is now judged on the extraction, and the tool row is
       gone.
     - Front configuration in CI: rows sampled_difference and sampled_sfdr
       on the extracted front at four corners.
   * - 33
     - The planted fault that halves the amplifier's first-stage tail was
       expected to move the rebuilt input at typ only to about 0.9 mV and to
       improve the phase margin, so that only a crossover row could catch
       it. On the circuit, half the tail current takes the common-mode
       feedback out of its range. The steering device turns off, the outputs
       go to vdd, and the stage at typ rebuilds within 75.1 mV. The stability
       bench then finds no loop gain above one and gives no figure, and the
       model bench fits a gain error of 0.971 against 0.0021.
     - moderate
     - The fault is aimed at rebuilt_error_typ, which it fails by a measured
       figure. The crossover row amp_crossover (65 MHz at every corner, the
       hold's settling budget) is added to ``signoff/stage.toml`` all the
       same, because nothing held the crossover before.
     - Fault amp_tail_halved in CI (75.13 mV in the run of 9694e7c); row
       amp_crossover on the stability bench at four corners (67.1 to
       122 MHz).
   * - 34
     - End-of-hold residues cannot see a wrong time constant in the model.
       At typ the residue settles to about e^-12 by the end of the hold, so a
       model whose time constant is 1.8 times too long is off by only
       0.56 mV there.
     - moderate
     - The model bench also compares the residues halfway through every
       hold (12 ns after phi2 rises) and prints the worst level beside each
       rms. The project row model_midhold holds that rms to 5 mV.
     - Model bench at four corners, rows model_agreement and model_midhold.
       model_midhold misses at slow_cold (13.15 mV), listed in
       ``signoff/pending``.
   * - 35
     - The drawn comparator network halved k: 49 fF between its bottom nodes
       and 34 fF from each to vss, against 100 fF of C_S, gave 0.36 against
       0.79 on the schematic. The layout script gave every pair that crossed
       the p/n axis two adjacent spines, and the balance check compared p
       with n only. The offset bench simulates a schematic network and could
       not see it.
     - serious
     - The front is redrawn with the differential switch across the axis and
       C_S beside it, and C_off over a plane on the sampled plate's net. The
       bottom nodes now couple 2.5 fF to each other and carry 10 fF of other
       wiring. The balance check bounds each sensitive pair's coupling to
       each other and each net's total wiring.
     - Project row drawn_k of ``signoff/front.toml`` (0.7 at every corner on
       the extraction: 0.733 to 0.772 in the runs before CI) and
       ``make balance``.
   * - 36
     - The front's sampling bench decided with B-sources that computed the
       ideal code of the tone, an ideal part between blocks, so its hold phase
       was not the product's.
     - serious
     - The bench is the stage on the tone, with its own six comparators and
       dac_logic deciding, and the next stage as its load.
     - Front configuration in CI, rows sampled_difference and sampled_sfdr.
   * - 37
     - The sampled difference was a voltage across C_S read just after
       isolation, not the held charge. On the drawn network the isolated node
       carried 1.8 times C_S of other capacitance.
     - moderate
     - The script reads the charge on each isolated summing or bottom node
       from every capacitor on it in the simulated netlist, fits the
       capacitance that no element carries so that the charge stays constant
       through the hold, takes off the state stored in auto-zero, and prints
       the drawn comparator apart. The 0.5 % gain left in the schematic
       comparators is the kick of the bottom switch, 60 % of it through the
       input switches' body effect (``doc/failure-sampling-comparator-kick.md``).
     - ``tests/test_sampling.py``: known charge on a node with hidden
       capacitance; a factor of 2, a swapped side and a read at the wrong
       edge fail.
   * - 38
     - The boosted gates and top plates of the first drawing carried so much
       wiring that the MDAC path's sampling time constant was 154 ps at the
       slow corners against 100 ps, 44 ps from the comparator path's.
     - moderate
     - Redrawn: each top plate carries 24 to 26 fF, each boosted gate 35 to
       41 fF, with no coupling to clocks, DAC selects or the other side's
       plates, and the boot capacitor is 27 um square. The two paths lie
       within 2 ps of each other. The MDAC path is 114 ps at slow_hot and
       109 ps at slow_cold, still over 100 ps, which the schematic itself
       nearly reaches (``doc/failure-layout-sampling-tau.md``).
     - Sampling bench, tau_mdac_ps and tau_sub_ps (``sampling_tau_slow`` in
       ``signoff/pending``).
   * - 39
     - The layout script assigned tracks and spines by rule, which made row 35
       and 23 fF between the summing nodes; Cf sat in its own column, so the
       array cancelled a gradient between p and n only.
     - moderate
     - The script places every device and writes every route by coordinates.
       Cf and the DAC units of each rank sit point-symmetric about the
       column's centre on the axis, which the script checks, with vss-tied
       dummies between them. The script is 960 lines, longer than the one it
       replaces.
     - The script's device-list, mirror and point-symmetry checks in every
       ``make layout``; ``make balance``.
   * - 40
     - The loop-gain check at 1 kHz missed by up to 8.4 dB, and the
       fast_hot_low crossing gave no margin, because the summing-node
       dummy's gate current is a DC path on the isolated summing nodes in an
       AC run. The stability bench's AC point also left the boot capacitors
       empty, so the input switches were off where tracking turns them on.
     - moderate
     - The hold loop is read from 100 kHz up, and its loop gain is checked
       against A beta at 100 kHz. The runs in phi1 close every boosted gate
       at DC at its tracking level from the transient. The DAC selects come
       from dac_logic.
     - Project row amp_loop_gain_check (1 dB) on the stability bench; the
       crossings run on the redrawn front (``doc/runs.rst``).
   * - 41
     - The whole CI took 22,000 to 23,600 core-seconds against 13,500, and
       more than half of it was the offset bench. A machine with 2 cores
       would need more than CI's 120 minutes.
     - serious
     - The offset bench runs trapezoidal steps up to 250 ps, paired at four
       corners with every search the same (36 % fewer core-seconds). The
       tone record runs once, in the front's configuration. ``.ci/run``
       prints its core-seconds. The CI runs of 5ecca46 and 4babb72 took
       12,405 and 14,073 core-seconds, 31 and 36 minutes on 8 cores.
     - Core-seconds of each whole run in ``doc/runs.rst``; ``cpu_budget`` in
       ``signoff/pending`` until every run meets 13,500.
   * - 42
     - The schematic networks of the sub-ADC and of the offset bench carried
       no wiring, so the offset row was judged on a network with k = 0.79
       while the drawn one had 0.36.
     - serious
     - Each schematic network carries the drawn bottom-node wiring, taken
       from the extraction by ``make wire-loads``. The offset bench prints k
       beside after_mv. The drawn network's 24 fF to its own plate lies
       inside the leaf and is left out, so the schematic networks read
       k = 0.72 against the drawn 0.76.
     - Offset bench (rows comparator_offset and comparator_offset_raw) read
       beside drawn_k.
   * - 43
     - One mismatch draw, seed 14, put the stage at 0.99 mV against 1.0 mV at
       typ, an input offset of 0.82 mV. Of it 0.65 mV came from the two
       summing-node dummies, 0.42 mV through the kit's length deviation,
       which is drawn once for each finger. The subset runs that had traced
       the first cut skipped the kit's draws and were other samples.
     - moderate
     - The dummies are drawn in sixteen fingers a side, and the phi1e_t riser
       sits where the summing nodes' couplings to the two clocks cancel.
       Subsets are traced on a copy of the kit's models that keeps every draw.
       The worst of 30 samples at typ is 0.75 mV, 25 % margin against the
       30 % asked for.
     - ``make mismatch-corners`` (typ run recorded in ``doc/runs.rst``);
       mismatch_error in CI; ``mismatch_margin`` in ``signoff/pending``.
   * - 44
     - The documents gave comparator 4's offset, on a bench without the MDAC,
       as the stage's.
     - moderate
     - README and datasheet table name comparator 4 and the offset bench and
       say the stage's offsets are not measured.
     - ``tests/test_datasheet_table.py`` for the table.
   * - 45
     - The summing-node dummies and both common-mode switches on the axis had
       parts 21.7 to 24.3 um from the nearest substrate tie, against LU.b's
       20 um. The kit's deck passed the cell, because it flags an N+ region
       only when no part of it is within reach.
     - moderate
     - A tie on the axis at the dummies' centre and one at its mirror image,
       each joined by Metal2 along the axis to the vss line at the cell's
       edge (``doc/failure-layout-latchup-ties.md``).
     - ``layout/latchup.py`` in every ``make layout``, with its tests.
