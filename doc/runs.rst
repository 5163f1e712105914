Run records
===========

The sampling front is drawn and extracted. Every stage bench that
instantiates it simulates its extraction, and every other block is a
schematic netlist: xschem leaves with the kit's junction areas and
hand-written SPICE above them. The five comparator sampling networks outside
the front carry per-length estimates of the wires from the front and the
drawn network's bottom-node wiring. The model
bench compares the real-number model with the transistors, and its figures
say so. Runs named after a revision were made on that revision and are kept
as its records.

Whole CI run of 3b7d9ea
-----------------------

``.ci/run`` on a fresh clone of commit 3b7d9ea, which adds two substrate ties
on the axis of the drawn front (``doc/failure-layout-latchup-ties.md``) and
regenerates ``spice/cmp_wire_loads.spice`` from its extraction, with
../shared beside it and an empty HOME, exited 0 with both configurations at
SIGNOFF PASS (front 678 s, stage 2,359 s). pytest passed 224 tests and
``make balance`` passed. It took 16,347 core-seconds (user 16,288 s, system
59 s) in 2,394 s on 8 cores. The README, the datasheet, its table and its
plots give this run's figures; ``make overrange`` was run again on c738e4a,
whose GDS has the same shapes, and gave the figures of the datasheet's
overrange table as before.

.. list-table:: Figures of that run that moved from the run of 5ecca46, per corner
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - sampling.difference_mv, front
     - 1.252
     - 1.022
     - 0.930
     - 1.731
   * - sampling.sfdr_db, front
     - 93.1
     - 92.1
     - 96.2
     - 94.1
   * - sampling.k_min, front (drawn_k)
     - 0.7573
     - 0.7725
     - 0.7701
     - 0.7334
   * - stage.error_mv
     - 0.275
     - 0.378
     - 0.311
     - 0.208
   * - settling.error_mv
     - 0.009
     - 0.207
     - 0.012
     - 0.004
   * - offset.after_mv, sigma of 30
     - 2.17
     - 2.27
     - 1.82
     - 2.25
   * - model.residue_rms_mv
     - 0.025
     - 0.497
     - 0.520
     - 0.013
   * - model.midhold_rms_mv
     - 2.13
     - 2.35
     - 3.89
     - 0.43
   * - model.sndr_db (stretch)
     - 60.11
     - 58.62
     - 60.11
     - 60.33

The sampling time constants, the offset bench's offsets before auto-zero,
the mismatch samples (0.33 to 0.75 mV, seed 7), power, the stability
margins, startup, logic and flow figures are as in the run of 5ecca46 to the
digits given there. Summed run time per bench, with runs and longest run:
offset 8,483 s (120, 103 s), sampling 2,509 s (4, 670 s), settling 1,758 s
(4, 447 s), stage 1,626 s (4, 421 s), mismatch 1,564 s (8, 206 s), startup
1,092 s (4, 282 s), model 1,063 s (4, 273 s), stability 157 s (4, 43 s);
flow, logic and the faults were not split out. Against the run of 5ecca46
every bench took 10 to 40 % longer for the same work, and against the run
of 8670140 between 24 % less (stability) and 12 % more (offset).

Whole CI run of 5ecca46
-----------------------

``.ci/run`` on a fresh clone of commit 5ecca46 with ../shared beside it and
an empty HOME took 1,858 s (31 minutes) on 8 cores and 12,405 core-seconds
(user 12,365 s, system 40 s), as ``.ci/run`` printed and ``/usr/bin/time``
around it recorded. pytest passed 219 tests and ``make balance`` passed.
``signoff run signoff/front.toml`` took 495 s and ended SIGNOFF PASS: lock,
DRC, LVS, pex, the three spec rows on the extracted front and the planted
layout fault. ``signoff run signoff/stage.toml`` took 1,829 s: lock and the
three planted faults passed and every row was met, but the spec check
failed on its 21st item because the pending row model_midhold had no miss
under it (3.91 mV at slow_cold against 5 mV), so the run ended SIGNOFF FAIL
and ``.ci/run`` exited 2. The row was removed. The next whole run, on
4babb72, which changes only documents and the pending list, exited 0 with
both configurations at SIGNOFF PASS (front 526 s, stage 2,107 s), but took
14,073 core-seconds (user 14,022 s, system 51 s) in 2,137 s. Every bench's
summed run time was 10 to 40 % longer than in the run of 5ecca46 (offset
6,483 against 6,298 s, mismatch 1,724 against 1,232 s), so the machine's
speed moved between the runs, and ``cpu_budget`` stays listed.

.. list-table:: Figures of that run that moved, per corner
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - sampling.difference_mv, front, held charge, stage on the tone
     - 6
     - 1.25
     - 1.02
     - 0.93
     - 1.73
   * - sampling.sfdr_db, front
     - 66 min
     - 93.2
     - 92.5
     - 96.3
     - 93.7
   * - sampling.k_min, front (drawn_k)
     - 0.7 min (own row)
     - 0.757
     - 0.772
     - 0.770
     - 0.733
   * - sampling.tau_mdac_ps, tau_sub_ps (drawn comparator)
     - 100, within 30 (listed)
     - 88.0, 87.0
     - 114.1, 112.5
     - 109.4, 110.0
     - 73.5, 72.9
   * - stage.error_mv
     - 1 at typ, 1.5
     - 0.275
     - 0.377
     - 0.311
     - 0.207
   * - settling.error_mv
     - 2
     - 0.010
     - 0.208
     - 0.013
     - 0.004
   * - offset.after_mv, sigma of 30
     - 3
     - 2.17
     - 2.26
     - 1.81
     - 2.25
   * - offset.before_mv, sigma of 30
     - reported
     - 9.06
     - 8.63
     - 8.40
     - 9.14
   * - model.residue_rms_mv
     - 1
     - 0.025
     - 0.494
     - 0.519
     - 0.014
   * - model.midhold_rms_mv
     - 5 (own row)
     - 2.14
     - 2.36
     - 3.91
     - 0.43
   * - model.sndr_db (stretch)
     - 60 min
     - 60.11
     - 58.63
     - 60.11
     - 60.34
   * - stability.loop_gain_check_db
     - 1 (own row)
     - 0.0001
     - 0.0002
     - 0.0002
     - 0.0001

The mismatch row's eight samples gave 0.33 to 0.75 mV (seed 7). The
stability margins moved by at most 0.2 deg and the crossover by 0.1 MHz from
the run of 9694e7c, power is 2.08 mW (2.10 mW before), and startup, logic
and flow figures are unchanged.

.. list-table:: Summed run time per bench, that run
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time, summed (s)
     - Longest run (s)
     - Before (9694e7c)
   * - offset
     - 120
     - 6,298
     - 83
     - 13,841
   * - sampling (front)
     - 4
     - 1,875
     - 489
     -
   * - settling
     - 4
     - 1,252
     - 325
     -
   * - mismatch
     - 8
     - 1,232
     - 158
     -
   * - stage
     - 4
     - 1,197
     - 304
     -
   * - startup
     - 4
     - 886
     - 229
     -
   * - model
     - 4
     - 873
     - 233
     -
   * - faults (stability at four corners, stage at typ, LVS, logic)
     -
     - 461
     -
     -
   * - stability
     - 4
     - 143
     - 40
     -
   * - flow, logic
     - 2
     - 41
     - 41
     -

Each run's wall time runs from its deck to its last file, and runs waited
for cores while up to twelve shared 8, so the sums (14,260 s in all) exceed
the run's 12,405 core-seconds. The offset bench is half of what it was, and
the other benches split the rest as before.

The whole CI run of 8670140, which changes documents and one test
assertion only, on a fresh clone with ../shared beside it and an empty HOME,
exited 0 with both configurations at SIGNOFF PASS (front 597 s, stage
2,297 s). pytest passed 219 tests and ``make balance`` passed. Every row's
figure equals that of the run of 5ecca46 to the four digits of
``doc/datasheet_table.rst``, which ``measure/datasheet_table.py`` rewrites
unchanged from this run's values. It took 15,940 core-seconds (user 15,898 s,
system 43 s) in 2,328 s on 8 cores. Summed run time per bench, with runs and
longest run: offset 7,570 s (120, 97 s), sampling 2,303 s (4, 590 s),
settling 1,752 s (4, 454 s), mismatch 1,678 s (8, 216 s), stage 1,640 s (4,
436 s), model 1,263 s (4, 327 s), startup 1,254 s (4, 328 s), stability
206 s (4, 56 s); flow, logic and the faults were not split out. Every bench
took 20 to 45 % longer than in the run of 5ecca46 for the same work.

Whole CI run of 9694e7c
-----------------------

``.ci/run`` on a fresh clone of commit 9694e7c with ../shared beside it and
an empty HOME, under ``/usr/bin/time``, took 3,412 s (57 minutes) on
8 cores and 23,639 core-seconds (user 23,562 s, system 77 s). It exited 0.
pytest passed 174 tests and ``make balance`` passed. ``signoff run
signoff/front.toml`` took 616 s and ended SIGNOFF PASS: lock, DRC, LVS, pex,
both spec rows on the extracted front and the planted layout fault.
``signoff run signoff/stage.toml`` took 3,344 s and ended SIGNOFF OPEN: lock
and the three planted faults passed, 18 of 19 spec items passed, and the
open one is the project row model_midhold at slow_cold, listed in
``signoff/pending``. Later revisions change only documents, the datasheet's
generators and the pending list.

.. list-table:: Figures of that run, per corner
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - sampling.difference_mv, front (3 + 13)
     - 6
     - 3.68
     - 2.76
     - 3.07
     - 4.92
   * - sampling.sfdr_db, front
     - 66 min
     - 104.7
     - 96.0
     - 91.4
     - 110.1
   * - model.residue_rms_mv
     - 1
     - 0.090
     - 0.585
     - 0.758
     - 0.104
   * - model.midhold_rms_mv
     - 5 (own row)
     - 2.63
     - 3.55
     - 13.15
     - 1.39
   * - model.sndr_db
     - 60 min, stretch
     - 59.99
     - 57.31
     - 60.12
     - 60.19
   * - stability.amp_crossover_mhz
     - 65 min (own row)
     - 90.4
     - 67.1
     - 84.5
     - 122.0

Every other figure of the stage (rebuilt input, power, settling, offset,
stability margins, start-up, mismatch) came out exactly as in the run of
c46f20d below, because no circuit, deck or seed changed. The logic bench
gave 0 failures over 192 conversions, the reset test 0 unknown outputs, and
the flow 20.131 ns of setup slack (slow corner), 0.159 ns of hold slack
(fast corner) and 0 routing violations. The datasheet's table lists every
row at every corner (``doc/datasheet_table.rst``, made by ``make plots``
from this run's values).

The planted faults:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Caught by
     - Run time
   * - amp_no_nulling_resistor
     - amp_phase_margin
     - 57.56 to 58.48 deg at the four corners
     - 74 s
   * - amp_tail_halved
     - rebuilt_error_typ
     - 75.13 mV in one stage run at typ
     - 428 s
   * - logic_bubble_term
     - logic_bench
     - 96 failures
     - 2 s
   * - front_mirror_wire
     - LVS of the front
     - LVS
     - 5 s

Halving the amplifier's tail takes the common-mode feedback out of its
range and the outputs to vdd. ``signoff sim signoff/stage.toml model
--corner typ`` on a clone of 9694e7c with the patch applied fitted a gain
error of 0.971 (0.0021 on the healthy stage), a slew rate of 0.0101 V/ns
(0.2095) and a time constant of 3.95 ns (2.38), and then stopped with "no
clear after a large residue to time".

Core-seconds of that run
~~~~~~~~~~~~~~~~~~~~~~~~

The run's CPU time is split here by each bench's summed run time (from each
run's deck to its last file). The model bench runs two decks at once, so its
own printed CPU time is given for it. Run times sum to 25,837 s against
23,639 core-seconds for the whole, because runs also wait for cores. After
the model's printed time and about 250 core-seconds outside the benches,
every other bench gets 0.888 of its summed run time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time, summed
     - CPU time
     - Plan
   * - offset
     - 120
     - 13,841 s
     - about 12,300
     - 9,600
   * - front sampling, extracted
     - 4
     - 2,293 s
     - about 2,000
     - 2,900
   * - settling
     - 4
     - 2,010 s
     - about 1,750
     - 1,400
   * - mismatch
     - 8
     - 1,981 s
     - about 1,750
     - 1,550
   * - stage
     - 4
     - 1,957 s
     - about 1,750
     - 1,400
   * - model
     - 4
     - 1,484 s
     - 1,771 s, printed by the bench (452, 424, 439 and 456 s)
     - 2,000
   * - startup
     - 4
     - 1,519 s
     - about 1,350
     - 950
   * - stability
     - 4
     - 186 s
     - about 165
     - 300
   * - flow
     - 1
     - 57 s
     - about 50 (70 measured alone)
     - 500 with the logic
   * - logic
     - 1
     - 1 s
     - about 1
     -
   * - faults
     - 4
     - 508 s
     - about 450
     - 300
   * - pytest, layout, balance, DRC, LVS, extraction
     -
     -
     - about 250
     - 100

The model, logic, flow and the two new faults add about 2,200 core-seconds,
within the 2,800 allowed for them. The whole is 23,639 against 22,000 for
the run of de7178d, which ran the tone record twice; the step of the plan is
21,000 and the aim 13,500 (``cpu_budget``).

Overrange record
~~~~~~~~~~~~~~~~

``make overrange`` (the stage bench at typ with levels of +-0.9 V and
+-0.6 V) was run on the circuit of de7178d, which no later revision changes.
At +-0.6 V the residue reached +900.4 and -900.6 mV and the input rebuilt
within 0.53 mV. At +-0.9 V the residue clipped at +-1.181 V and the rebuilt
input was 230 mV short. The next conversions (+-0.325 V) rebuilt within
0.14 mV.

Whole CI run of c46f20d
-----------------------

``.ci/run`` on a fresh clone of commit c46f20d with an empty HOME took
4,573 s (76 minutes) on 8 cores. pytest passed 70 tests and ``make balance``
passed. ``make test`` ran both configurations side by side.
``signoff run signoff/front.toml`` took 876 s: lock, DRC, LVS, pex and the
planted layout fault passed, and its one spec row is open because signoff
judges it only once every block of the bench is drawn. ``signoff run
signoff/stage.toml`` took 4,510 s and ended SIGNOFF OPEN: lock and the
planted amplifier fault passed, and the spec rows that failed are the model
and logic rows listed in ``signoff/pending``. Later revisions change only
documents and the pending list.

The same decks as in the run of 165ef23 (stage, mismatch, startup) took 12
to 37 % longer a run on this machine than they did then, so the times below
compare with that run's only roughly.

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
     - 0.174
     - 0.350
     - 0.220
     - 0.219
   * - stage.power_mw
     - 3.5 typ
     - 2.10
     - 1.68
     - 1.59
     - 2.66
   * - settling.error_mv
     - 2
     - 0.021
     - 0.607
     - 0.019
     - 0.005
   * - sampling.difference_mv, stage and front (3 + 13)
     - 6
     - 3.68
     - 2.76
     - 3.07
     - 4.92
   * - sampling.sfdr_db
     - 66 min
     - 104.7
     - 96.0
     - 91.4
     - 110.1
   * - sampling tau_mdac_ps / tau_sub_ps
     - 100, within 30 ps
     - 117.3 / 90.1
     - 154.3 / 110.8
     - 152.2 / 110.6
     - 98.1 / 79.5
   * - offset.after_mv, sigma of 30
     - 3
     - 1.99
     - 2.13
     - 1.65
     - 2.01
   * - offset.before_mv, sigma of 30
     - reported
     - 8.29
     - 8.35
     - 7.64
     - 8.33
   * - stability.amp_pm_deg
     - 60 min
     - 65.94
     - 65.04
     - 67.95
     - 66.72
   * - stability.cmfb_pm_deg
     - 45 min
     - 57.85
     - 57.59
     - 68.89
     - 58.29
   * - stability.preamp_pm_deg
     - 60 min
     - 101.4
     - 102.0
     - 99.39
     - 100.6
   * - stability.null_pm_deg
     - 60 min (own row)
     - 74.78
     - 74.35
     - 63.72
     - 74.41
   * - stability.a0_db at +-0.25 V per side
     - 70 typ, 66
     - 70.13
     - 66.13
     - 71.63
     - 72.76
   * - stability amp_crossover_mhz, beta
     - 65
     - 90.4, 0.199
     - 67.1, 0.204
     - 84.5, 0.204
     - 122, 0.193
   * - startup.conversions
     - 10
     - 1
     - 1
     - 2
     - 1
   * - mismatch.error_mv, 8 seeded samples at typ
     - 1.0 every sample (own row)
     - 0.13 to 0.55
     - 
     - 
     - 

Benches that instantiate the front (stage, settling, sampling, front,
startup, mismatch) simulate its extraction, and the offset and stability
benches are schematic only. The front's configuration now runs the stage's
sampling deck (3 + 13 conversions) in place of its own 3 + 25 record, so
both configurations give the same sampling figures; the 3 + 25 record gave
3.69, 2.80, 3.16 and 4.96 mV in the run of 165ef23.

The offset bench now loads each bootstrap generator with the five other
comparator sampling networks and their preamps (``sampling_row``) in place
of five hand-drawn 4u switches with 100 fF plates. That redraws the kit's
mismatch for every seed again, and the after-auto-zero sigma went from 1.94
to 2.42 mV in the run of 165ef23 to 1.65 to 2.13 mV. The 30 samples are a
new set each time, so neither change is separated from the draw. The
stability bench drives the comparator's input switches from the sub-ADC
path's two generators in place of vdd. Its figures moved by at most
0.11 deg from the run of 165ef23, all at slow_cold (amp 67.95 against 67.84,
CMFB 68.89 against 68.96, null 63.72 against 63.64 deg) except the null
margin at fast_cold (74.41 against 74.40) and A0 at slow_hot (66.13 against
66.12 dB). The preamp margins did not move.

The settling bench now runs trapezoidal steps up to 200 ps (paired below);
its figures moved by at most 2 uV from the run of 165ef23.

The 1 kHz loop gain of the hold loop lies 1.89 dB below a0_mid_db plus
20 log beta at typ and 8.44 dB below at fast_cold, against the script's 1 dB
check, because a leakage path on the summing nodes lowers beta at low
frequency.

Core-seconds per bench
----------------------

One ngspice run takes one thread. The wall time of each run is from its
deck to its last file. For the first 15 minutes the front's four runs ran
beside the stage's, 12 runs on 8 cores, so the wall times of the front's
runs, the stage's sampling runs and the first 27 offset runs overstate
their CPU time by up to half. From then on a sampler read each ngspice
process's CPU time every 5 s; there, CPU time was 94 to 99 % of wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time, summed
     - CPU time, where sampled
     - Longest run
     - Plan
   * - offset
     - 120
     - 19,274 s
     - 13,285 s for 93 runs (143 s a run)
     - 313 s
     - 3,600
   * - mismatch
     - 8
     - 3,359 s
     - 3,317 s
     - 438 s
     - 1,400
   * - front sampling, extracted
     - 4
     - 3,141 s
     - not sampled (12 runs on 8 cores)
     - 861 s
     - 1,400 with DRC, LVS and extraction
   * - sampling
     - 4
     - 3,113 s
     - not sampled (12 runs on 8 cores)
     - 821 s
     - 1,200
   * - settling
     - 4
     - 2,973 s
     - 2,946 s
     - 805 s
     - 1,300
   * - stage
     - 4
     - 2,880 s
     - 2,846 s
     - 763 s
     - 1,200
   * - startup
     - 4
     - 2,012 s
     - 1,986 s
     - 526 s
     - 1,000
   * - stability
     - 4
     - 313 s
     - 293 s
     - 87 s
     - 100
   * - fault amp_no_nulling_resistor
     - 4
     - 287 s
     - 275 s
     - 74 s
     - 500 for four faults
   * - DRC, LVS, extraction, layout fault
     -
     - about 30 s
     -
     -
     -
   * - total
     - 156
     - 37,352 s
     - about 33,000 s, counting the 27 unsampled offset runs at 143 s and
       the two sampling benches at 8/12 of their wall time
     -
     - 13,500

The whole CI is far over the plan's budget: on a 2-core machine it would
take about 4.6 hours, so the miss stands in ``signoff/pending`` as
``cpu_budget``. The offset bench, 120 runs of 11 conversions, is half of
it, and its real generator load made each run about 55 % longer. The
attempts at the budget are in the table of rows out of reach.

Mismatch of the stage
---------------------

The mismatch bench runs the stage with the kit's mismatch libraries, three
warm-up conversions and the levels -0.05, +0.05, -0.3 and +0.3 V, each behind
a full-scale level of the other sign. Every conversion after the warm-up is
rebuilt. Besides the eight samples of CI, these runs were made at typ with
seeds 1 and 2. The variants with some transistors free of mismatch are
scratch copies of the sample's deck with ``mm_ok=0`` on those instances.
The kit's ``agauss`` skips the draw of a device with ``mm_ok=0``, so every
later device in those variants took another device's draw: the rows marked
"free of mismatch" and "only" below are other samples, not parts of seed 1
(``doc/failure-mismatch-subset-draws.md``).

.. list-table:: Worst rebuilt error in mV, mismatch bench at typ
   :header-rows: 1

   * - Revision
     - seed 1
     - seed 2
   * - first cut, output short in phi1, no null loop
     - 4.53
     - 2.96
   * - null loop, 50u/0.13u dummies on the summing nodes
     - 1.25
     - 0.92
   * - same, amplifier transistors free of mismatch
     - 1.15
     -
   * - same, only the amplifier's transistors with mismatch
     - 0.12
     -
   * - same, only capacitors and resistors with mismatch
     - 0.08
     -
   * - no dummies
     - 0.58
     - 0.60
   * - 16.6u/0.39u dummies (scratch copies of the runs)
     - 0.47
     - 0.57

The worst of the 30 samples at typ in ``make mismatch-corners`` on de7178d
was seed 14 at every corner, an input-referred offset of +0.61 to +0.99 mV
on every level at typ. It was traced at typ on scratch copies of its deck
(mismatch bench of revision becf87a, extraction of the drawn front of
de7178d) with a copy of the kit's model folder in which a freed device's
deviation is divided by 1e12, so that every device keeps its own draw. Each
run took about 160 core-seconds. Every row named "only" keeps the
capacitors' and resistors' mismatch.

.. list-table:: Seed 14 at typ, devices with mismatch
   :header-rows: 1

   * - Devices with mismatch
     - Rebuilt error at the seven levels, mV
     - Worst, mV
   * - every device
     - +0.85 +0.98 +0.76 +0.61 +0.71 +0.99 +0.86
     - 0.99
   * - none
     - +0.05 +0.13 -0.06 -0.15 -0.04 +0.14 +0.00
     - 0.15
   * - every device but the front's
     - +0.21 +0.33 +0.11 -0.03 +0.07 +0.35 +0.22
     - 0.34
   * - every device but the amplifier's
     - +0.68 +0.81 +0.59 +0.44 +0.54 +0.82 +0.69
     - 0.82
   * - the front's only
     - +0.69 +0.77 +0.60 +0.49 +0.53 +0.78 +0.72
     - 0.78
   * - the four summing-node dummy fingers only
     - +0.69 +0.77 +0.59 +0.49 +0.53 +0.78 +0.72
     - 0.78
   * - the dummies, threshold only
     - +0.28 +0.36 +0.18 +0.08 +0.12 +0.37 +0.31
     - 0.37
   * - the dummies, width and length only
     - +0.46 +0.54 +0.36 +0.26 +0.30 +0.55 +0.49
     - 0.55
   * - capacitors and resistors only
     - +0.05 +0.13 -0.05 -0.15 -0.11 +0.14 +0.08
     - 0.15
   * - the front's bottom-plate switches, its common-mode switches, its
       boosted-gate devices, its generators or comparator 4's network only
     - within 0.003 mV of "capacitors and resistors only" at every level
     - 0.15

The offset is the summing-node dummies' (16.6u/0.39u, two fingers a side):
0.65 mV of the 0.82 mV, 0.42 mV of it from the kit's 2 nm length deviation,
which is drawn for each finger whatever its width, and 0.24 mV from the
threshold. The rest of the stage adds 0.18 mV. The same seed with each dummy
finger at 4.15u/0.78u (same gate area) gave 0.89 mV, and 0.20 mV without
mismatch, against 0.15 mV: the longer finger halves the length share, but
half the width leaves the dummy half the overlap charge, and the error then
follows the input more. The dummy was therefore drawn in more fingers, which keeps the nominal
circuit and its overlap and lets the kit's per-finger length deviations
average.

.. list-table:: Mismatch bench, 30 seeded samples at typ
   :header-rows: 1

   * - Revision
     - Rebuilt error, every sample
     - Sigma
     - Worst
     - Core-seconds
   * - first drawing (de7178d, make mismatch-corners)
     - 0.13 to 0.99 mV
     -
     - seed 14
     -
   * - first drawing, dummy in eight fingers a side
     - 0.08 to 0.74 mV
     - 0.14 mV
     - seed 10 (-0.43 of its -0.57 mV offset from the dummies)
     - 4,982
   * - redrawn front, sixteen fingers a side, phi1e_t riser at 3.6 um
     - 0.20 to 0.80 mV
     - 0.13 mV
     - seed 7
     - 5,104
   * - same, riser at 4.4 um (committed)
     - 0.16 to 0.75 mV
     - 0.13 mV
     - seed 7, -0.41 to -0.75 mV
     - 4,801

Every sample is inside the 1.0 mV limit at typ. The worst leaves 25 % margin
against the 30 % asked for (``mismatch_margin`` in ``signoff/pending``,
``doc/failure-mdac-dummy-fingers.md``). The three other corners were not run
on the redrawn front.

Without mismatch the stage bench at typ gave 0.17 mV with the short dummies,
0.52 mV without dummies and 0.30 mV with the long ones. The failure and its
fix are in ``doc/failure-mdac-summing-dummy.md``. ``make mismatch-corners``
(30 samples at four corners, about 36,000 core-seconds) was not run; it
stands in ``signoff/pending``.

Stage levels in reverse order
-----------------------------

``make stage-reverse`` against the forward order, on the revision with the
null loop, 50u/0.13u dummies and the first-cut comparators:

.. list-table::
   :header-rows: 1

   * - Corner
     - error_mv forward / reverse
     - worst level difference
   * - typ
     - 0.155 / 0.158
     - 3 uV (0.17 mV in the first cut)
   * - slow_cold
     - 0.341 / 0.360
     - 57 uV, against the 50 uV aimed at

The codes are the same in both orders. The slow_cold difference is not
traced and stands in ``signoff/pending`` as ``stage_memory``.

Comparator offset
-----------------

Offset bench, 30 seeded samples at each corner, on the revision with the
differential bottom plates, the 8u neutralized preamp pair and 400 fF
C_S,offset (its own branch, before the bootstrap and input-switch changes
were merged):

.. list-table::
   :header-rows: 1

   * - Corner
     - after_mv sigma
     - before_mv sigma
     - k
     - core-s, 30 runs
   * - typ
     - 2.20
     - 6.75
     - 0.751 to 0.753
     - 1685
   * - slow_hot
     - 2.22
     - 6.56
     - 0.771 to 0.773
     - 1406
   * - slow_cold
     - 1.67
     - 6.25
     - 0.768 to 0.771
     - 1699
   * - fast_cold
     - 2.28
     - 6.75
     - 0.725 to 0.728
     - 1530

No search ended at its limit. The before search resolves 6 mV, so its sigma
reads slightly high. ``make latch-offset`` gave a latch sigma of 3.71, 3.76,
3.76 and 3.67 mV at typ, slow_hot, slow_cold and fast_cold (30 samples each,
about 2,440 core-seconds in all). A 250 ps step ceiling on the offset bench
gave the same search results at all four corners but moved the gate levels
by up to 0.45 mV, so the ceiling stays at 100 ps.

Sampling
--------

Sampling bench on the revision with the cascoded bootstrap generator and 6u
comparator input switches, before the differential bottom plates were
merged. The record is 3 warm-up conversions and 3 cycles in 13 conversions
(4.62 MHz); harmonics 2 to 6 fall in bins of their own.

.. list-table::
   :header-rows: 1

   * - Corner
     - difference_mv
     - sfdr_db
     - tau_mdac_ps / tau_sub_ps
     - core-s
   * - typ
     - 0.540
     - 100.3
     - 69.7 / 69.4
     - 287
   * - slow_hot
     - 0.520
     - 104.5
     - 90.1 / 94.2
     - 280
   * - slow_cold
     - 0.438
     - 98.8
     - 86.7 / 95.2
     - 320
   * - fast_cold
     - 0.598
     - 93.8
     - 58.0 / 56.6
     - 303

With every block merged (50u/0.13u dummies) the bench at slow_cold gave
0.98 mV, 101.4 dB, and 98.0 / 82.2 ps. The wider tap switches and the
differential bottom plates move both time constants, so the slow corners sit
close to the 100 ps budget.

Bootstrap stress
----------------

``make stress`` runs the four generators of the sampling front at fast_cold
with their real switch loads, the bench clocks through clock_buffers and a
full-scale tone, and prints the worst terminal voltages over the generators'
own devices. Each run takes about 5.5 minutes on one core.

.. list-table::
   :header-rows: 1

   * - Generator
     - worst Vgs
     - worst Vgd
     - worst Vds
   * - first cut
     - 1.61 V
     - 1.54 V
     - 1.70 V
   * - kick and release cascoded
     - 1.356 V
     - 1.356 V
     - 1.386 V
   * - pull-down delayed, its drivers wider (committed)
     - 1.358 V
     - 1.358 V
     - 1.359 V

The operating point of the stress bench stopped converging once the leaves
lost their wire estimates, so the bench now starts from zero with uic and
its figures start at the second conversion. From that start the generator
above gives 1.438 V (drain-source of Moffdrive_pb) and the generator with
the pulse kick of ``doc/failure-sampling-boot-kick-cold.md`` gives 1.361 V
(gate-drain of Mrelease_pb, 1.353 V on the new pulse devices, 1.340 V on
Mtop). The two starts are not directly comparable.

All of these are records of attempts at the 1.32 V limit, which is still missed
(``doc/failure-sampling-boot-stress.md``). The clock_buffers output phi1_t
rings to 1.367 V and -0.031 V at fast_cold, so the buffers' own devices also
see more than 1.32 V.

Drawn sampling front
--------------------

Every layout revision below passed ``signoff run signoff/front.toml --only
drc,lvs`` with zero DRC errors and an LVS match (217 devices, 44 ports; 225 devices once the generator gained its pulse devices).
The figures are single runs of ``signoff sim`` on the extraction of that
revision, at typ unless named, with the schematic of every other block.

.. list-table::
   :header-rows: 1

   * - Layout revision
     - stage.error_mv
     - front sampling.difference_mv
     - Notes
   * - first cut, MDAC and sub-ADC mirrored, p and n halves not
     - 4.28
     - 2.58 (tau_mdac 106.2 ps, tau_sub 87.1 ps)
     - +3.6 mV input-referred offset, comparator 4 above 12 mV
   * - p and n halves mirrored (balance met)
     - 1.705
     - 4.40; slow_hot 4.58; fast_cold 5.08
     - error of +0.5 mV per unit of D, a DAC-weight error of 0.4 %
   * - units' wiring equalized, summing nodes shielded (CI run of 9694e7c)
     - 0.174
     - 3.68 (voltage across C_S, ideal decisions)
     - unit extra capacitance 1.009 to 1.103 fF, sum_p to sum_n 23 fF,
       comparator 4's bottom nodes 49 fF to each other
   * - redrawn with placed routes and local sensitive nets, boot capacitor
       27 um, summing-node dummy in two fingers a side
     - 0.296
     - not run on this revision
     - k 0.763 (typ), 0.776 (slow_cold and slow_hot) from the record's
       bottom and plate steps; tau_mdac 87.8, 108.5 and 113.8 ps
   * - same, summing-node dummy in sixteen fingers a side
     - 0.328
     - 1.37 (held charge, the stage's own comparators); slow_hot 1.13,
       slow_cold 1.04, fast_cold 1.79
     - drawn_k 0.757, 0.772, 0.770, 0.733; tau_mdac 88.0, 114.1, 109.4,
       73.5 ps; an input offset of -0.115 mV from the summing nodes' coupling
       to phi1e_t (0.09 fF more on sum_n)
   * - same, phi1e_t riser moved from 3.6 to 4.4 um beyond the column
       (committed)
     - 0.248
     - in the CI run
     - differential charge on the summing nodes from phi1e_t and phi1e_n
       0.00 fC (0.11 fC before); input offset about -0.07 mV

The schematic gave 0.245 mV on the same bench and revision of every other
block (single run at typ). The causes and fixes are in
``doc/failure-layout-coupling-balance.md`` and
``doc/failure-layout-unit-parasitics.md``. The front's sampled difference
comes from a gain difference between the MDAC and the comparators of 0.5 to
0.8 % (a straight-line fit of the MDAC's held values against each
comparator's), not from an offset, and its cause is not yet traced.

In the redrawn front the summing nodes couple 16.1 fF to each other and
carry 38.6 fF of other wiring (187 fF on the first drawing), each top plate
24 to 26 fF (110 to 159 fF), each MDAC boosted gate 40.5 fF (101 fF, of it
13.5 fF to phi1_t, now 0.00 fF), and comparator 4's bottom nodes 2.6 fF to
each other and 10 fF of other wiring (49 and 34 fF). The redrawn cell is
195.6 x 339.7 um. The first redrawing gave k = 0.697 at typ, because
C_off's Metal5 plate, which is on the bottom node, has about 4 fF to
substrate and a 16 um strap added more; a plane on the sampled plate's net
under C_off turns that into coupling across C_S (a Metal3 plane gave 0.739,
Metal4 0.763). With the boot capacitor at 24.5 um the redrawn MDAC gate
stood 0.912 V above a 0.85 V input at slow_cold on the first redrawing and
0.928 V after the generator row was reordered, against 0.952 V on the
schematic; at 27 um it stands 0.951 V above. ``make stress`` (schematic,
fast_cold) with the 27 um boot capacitor gave 1.360, 1.361 and 1.360 V
(worst Vgs, Vgd, Vds), as before. The planted fault front_mirror_wire,
rewritten for the new script, passes the script's own checks and fails LVS.
These runs took about 4,800 core-seconds.

At slow_cold the first extraction also showed that the bootstrap generators
started to boost only 12 ns after phi1 rose, or not at all in the first
conversions, so the stage bench there gave 333 mV of error and the sampling
bench found no step in its tracking error (``make crossings`` on the first
cut). The schematic had passed only because the drawn pgate wiring was not
there (``doc/failure-sampling-boot-kick-cold.md``).

Integration method and step ceiling
-----------------------------------

The stage record (stage, mismatch and startup benches) runs with
trapezoidal integration and a 200 ps step ceiling, in place of gear and
100 ps. The stage bench was run both ways at the four corners on the same
revision (8 runs sharing 8 cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - codes
     - largest level difference, input-referred
     - largest rebuilt-error difference
     - wall time, gear 100 ps / trap 200 ps
   * - typ
     - same
     - 2.5 uV
     - 2 uV
     - 1,011 / 709 s
   * - slow_hot
     - same
     - 5.0 uV
     - 10 uV
     - 956 / 653 s
   * - slow_cold
     - same
     - 7.5 uV
     - 8 uV
     - 1,049 / 711 s
   * - fast_cold
     - same
     - 2.5 uV
     - 6 uV
     - 1,070 / 727 s

The levels are printed to 10 uV at the output, so 2.5 uV input-referred is
one printed step. The offset bench was paired the same way on two seeded
samples at slow_hot, slow_cold and fast_cold and one at typ. Trapezoidal
integration with 200 ps saved 25 to 30 % there, but one search at slow_hot
ended one step (0.5 mV) apart and one gate level at slow_cold moved 14.8 uV
(19 uV input-referred), so the offset bench keeps gear and 100 ps. A
threshold that lies within a few microvolts of a search level can flip with
any change of the integration, so a paired run of 120 searches will rarely
give the same results. The settling, sampling and stability benches keep
gear and were not paired.

Simulator settings tried for the CPU budget
-------------------------------------------

On revision 56882bc, before the offset bench's load was changed. The
stage and settling pairs ran as four runs a variant, at the four corners,
with the extracted front and no mismatch, sharing 8 cores with the other
variant. Their wall times are from the same batch, so they compare with
each other only.

.. list-table:: Paired at four corners
   :header-rows: 1

   * - Bench, variant against its CI setting
     - Codes
     - Largest level difference, input-referred
     - Wall time a run
     - Taken
   * - settling, trapezoidal and 200 ps against gear and 100 ps
     - same residues
     - 5.3 uV (held residues); error_mv within 2.1 uV
     - 1,127 to 1,225 s against 1,528 to 1,608 s
     - yes
   * - stage, trapezoidal, 200 ps and reltol 1e-3 against reltol 1e-4
     - same
     - 185 uV at typ, 138 uV at fast_cold, 33 uV at slow_cold,
       7.5 uV at slow_hot
     - 431 to 471 s against 834 to 911 s
     - no

The settling figures of that pair were 0.0211, 0.6071, 0.0191 and
0.0049 mV with trapezoidal steps against 0.0232, 0.6078, 0.0191 and
0.0053 mV with gear, at typ, slow_hot, slow_cold and fast_cold.

The offset bench was run with seed 1 at typ, three or four variants at a
time on 8 cores. The gate difference is read 0.1 ns before the strobe of
the first search step without auto-zero (4.742 mV in the CI setting), and
is referred to the input through k (0.764).

.. list-table:: Offset bench, seed 1, typ
   :header-rows: 1

   * - Variant (gear, 100 ps and reltol 1e-4 unless named)
     - after_mv, before_mv
     - Gate difference moved, input-referred
     - Wall time, against the CI setting in the same batch
   * - CI setting
     - -0.25, 3
     - 0
     - 110.4 s and 93.4 s in two batches
   * - reltol 1e-3
     - -0.25, 3
     - 34 uV
     - 65.1 s (batch of 110.4 s)
   * - reltol 3e-4
     - -0.25, 3
     - 18 uV
     - 84.5 s (batch of 110.4 s)
   * - trapezoidal, 200 ps
     - -0.25, 3
     - 0.8 uV
     - 87.4 s (batch of 110.4 s)
   * - trtol 20
     - -0.25, 3
     - 21 uV
     - 76.4 s (batch of 93.4 s)
   * - trtol 40
     - -0.25, 3
     - 35 uV
     - 60.1 s (batch of 93.4 s)
   * - reltol 1e-3, gear, 200 ps
     - -0.25, 3
     - 35 uV
     - 60.2 s (batch in which reltol 1e-3 took 61.1 s)
   * - reltol 1e-3, trapezoidal, 100 ps
     - -0.75, 3
     - 478 uV
     - 55.3 s (same batch)
   * - reltol 1e-3, trapezoidal, 200 ps
     - -0.75, 3
     - 474 uV
     - 37.2 s (same batch)

Only trapezoidal steps up to 200 ps keep the gate level within 10 uV on
this seed, and an earlier pairing of that variant moved one search at
slow_hot by one step (see above), so the offset bench keeps its setting.
Every looser tolerance moves the held levels by more than the 10 uV that a
paired run may move them, so none was taken.


Offset bench: trapezoidal steps up to 250 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On revision 016b336 with the bottom-node wire loads of the drawn front of
de7178d on the schematic networks, the offset bench ran two seeded samples
at each of the four corners with its CI setting (gear, 100 ps) and with
trapezoidal steps up to 250 ps (``.option method=trap`` in the deck), each
as ``signoff sim signoff/stage.toml offset --samples 2 -j 3``. Every one of
the 16 searches took the same decisions, so after_mv and before_mv are the
same. The gate difference of the search without auto-zero moved by 18 to
40 uV, and k by at most 0.48 % (slow_cold, sample 1). The eight runs took
518.8 core-seconds with gear and 332.3 with trapezoidal steps, 64.8 and
41.5 a run.

.. list-table:: Offset bench, same eight seeded runs without wire loads, ngspice run directly on the signoff decks
   :header-rows: 1

   * - Setting
     - Search results against gear, 100 ps
     - Gate difference moved
     - Core-seconds, 8 runs
     - Newton iterations
   * - gear, 100 ps (CI setting until now)
     -
     -
     - 521.3
     - 339,665
   * - gear, 250 ps
     - fast_cold sample 1 after_mv moved from -1.75 to -1.25
     - 158 to 248 uV
     - 432.5
     - 293,560
   * - gear, 500 ps
     - the same search moved
     - 158 to 278 uV
     - 408.7
     - 279,855
   * - trapezoidal, 100 ps
     - same
     - 29 to 89 uV
     - 407.7
     - 273,647
   * - trapezoidal, 250 ps (taken)
     - same
     - 13 to 49 uV
     - 321.0
     - 227,759
   * - trapezoidal, 500 ps
     - same
     - 8 to 51 uV
     - 329.1
     - 212,786
   * - trapezoidal, 1 ns
     - same
     - 8 to 53 uV
     - 308.8
     - 205,955

Two tight runs (25 ps ceiling and reltol 1e-5, one trapezoidal and one
gear) at typ and fast_cold, sample 1, agree with each other within 1.8 uV.
Against them the gate levels of the search without auto-zero lie 61.2 and
29.4 uV off with gear at 100 ps, about 300 and 185 uV with gear at 250 or
500 ps, 4.0 and 9.7 uV with trapezoidal steps at 100 ps and 34.4 and 32.3 uV
at 250 ps. Gear's error has one sign throughout, as numerical damping
would give. The 250 ps ceiling with gear, measured earlier at typ and
slow_cold only, does not hold at four corners: it moved one search at
fast_cold.

Two other means were tried and dropped. ngspice 45 cannot change the step
ceiling between ``stop`` and ``resume`` (it has no ``maxstep`` command, and
an ``option`` before ``resume`` left the resumed steps unchanged in a small
test circuit), so the idle phases of each conversion, about 40 % of the time
points, keep the ceiling. A better first guess of the search saves nothing,
because the warm-up conversion costs as many points as any other.

Any change of integration moves the gate levels by tens of microvolts, so a
threshold that falls within a few microvolts of a search level can still
flip a decision. An earlier trapezoidal pairing at 200 ps moved one search
at slow_hot by one step on an older revision (above).


Stability bench from the tracking state
---------------------------------------

The stability bench now takes the MDAC's selects from dac_logic, with the
decisions held at D = 0, and closes each boosted gate at DC, through a large
inductor, at the level that its transient held in track (1.644 V for the MDAC
gates and 1.723 V for the comparator's at typ) for the AC runs in phi1. The
hold loop's margin and crossover are read from 100 kHz up, and its loop
gain there is checked against the amplifier's gain times beta from the same
two injections (``loop_gain_check_db``, project row amp_loop_gain_check,
1 dB). Single runs of ``signoff sim`` on revision becf87a against 016b336:

.. list-table::
   :header-rows: 1

   * - Corner
     - amp_pm_deg
     - cmfb_pm_deg
     - null_pm_deg
     - preamp_pm_deg
     - loop_gain_check_db
   * - typ, before
     - 65.94
     - 57.85
     - 74.78
     - 101.4
     -
   * - typ
     - 65.93
     - 57.85
     - 74.77
     - 101.4
     - 0.0001
   * - fast_cold, before
     - 66.72
     - 58.29
     - 74.41
     - 100.6
     -
   * - fast_cold
     - 66.72
     - 58.29
     - 74.40
     - 100.6
     - 0.0001
   * - slow_hot
     - 65.04
     - 57.59
     - 74.35
     -
     - 0.0002
   * - slow_cold
     - 68.05
     - 68.82
     - 63.80
     -
     - 0.0002
   * - slow_passives_fast (crossing)
     - 62.34
     - 66.68
     - 60.49
     -
     - 0.0001
   * - fast_hot_low (crossing)
     - 61.15
     - 57.08
     - 72.40
     - 104.5
     - 0.0001

At fast_hot_low the 1 kHz loop gain has a phase of 103 degrees and
34.8 dB, and from 30 kHz up it is an ordinary loop (48.5 dB and -14 degrees
at 100 kHz), so the margin is read there. At slow_passives_fast the null
margin went from 47.48 deg, with the input switches off at the AC point, to
60.49 deg with them on as in track.

Crossings
---------

``make -k -j8 crossings`` runs each bench once without mismatch, at the
crossing corners of ``offline/offline.toml``. On the redrawn front, with the
stage on the tone as the front's bench and the stability bench from the
tracking state, it ran whole (``make -k -j4 crossings``, 2,792 core-seconds)
before the CI run recorded at the top. Every row is met at every crossing.

.. list-table:: Redrawn front
   :header-rows: 1

   * - Bench
     - slow_cold (ss, 1.08 V, -40 C)
     - fast_hot_low (ff, 1.08 V, 105 C)
     - slow_passives_fast (ss, bcs)
     - fast_passives_slow (ff, wcs)
   * - stability
     - amp 66.09, CMFB 70.14, preamp 99.39, null 63.54 deg
     - amp 61.11, CMFB 57.07, preamp 104.5, null 72.41 deg
     - amp 60.18, CMFB 68.1, preamp 101.4, null 60.12 deg
     - amp 70.99, CMFB 61.01, preamp 99.07, null 78.41 deg
   * - offset, nominal, with the drawn wiring
     - after -1.75 mV, before -3 mV, k 0.741
     - -1.25, -3, k 0.699
     - -0.75, -3, k 0.700
     - -2.75, -3, k 0.739
   * - sampling: difference, SFDR, drawn_k, tau_mdac
     - 0.93 mV, 96.3 dB, 0.770, 109.4 ps
     - 1.49 mV, 84.4 dB, 0.740, 89.4 ps
     - 1.02 mV, 95.5 dB, 0.743, 96.9 ps
     - 1.42 mV, 95.3 dB, 0.763, 85.4 ps
   * - stage.error_mv, power_mw
     - 0.311, 1.57
     - 0.493, 1.90
     - 0.339, 1.59
     - 0.180, 2.60

The amp_loop_gain_check row reads 7e-5 to 1.6e-4 dB at the crossings. The
two crossings that missed before are met: fast_hot_low, read from 100 kHz
up, and slow_passives_fast, with the input switches on at the AC point as
in track. Both margins at slow_passives_fast are within 0.2 deg of 60 deg.

The record below is the earlier run, on revision fb4849c, after the CI run of c46f20d, with the front extracted. The
stability row at slow_passives_fast is also given for revision 56882bc,
whose stability bench held the comparator's input switches on from vdd.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold (ss, 1.08 V, -40 C)
     - fast_hot_low (ff, 1.08 V, 105 C)
     - slow_passives_fast (ss, bcs)
     - fast_passives_slow (ff, wcs)
   * - stability
     - amp 67.95, CMFB 68.89, preamp 99.39, null 63.72 deg
     - no figure: the 1 kHz loop gain is not negative feedback
     - amp 62.23, CMFB 66.76, preamp 101.4, null 47.48 deg (56882bc: 62.11,
       66.83, 101.4, 60.3)
     - amp 71.0, CMFB 61.0, preamp 99.07, null 78.4 deg
   * - offset, nominal
     - after -0.75 mV, before -3 mV, k 0.781
     - -1.25, -3, k 0.742
     - -0.75, -3, k 0.743
     - -2.25, -3, k 0.778
   * - sampling
     - 3.07 mV, 91.4 dB
     - 4.50 mV, 101.2 dB
     - 4.08 mV, 87.1 dB
     - 3.76 mV, 110.6 dB
   * - stage.error_mv, power_mw
     - 0.220, 1.59
     - 0.464, 1.92
     - 0.213, 1.62
     - 0.187, 2.63

The sampling and stage figures are the same as on 7d6962a to the printed
digit; neither bench changed. Two cases miss:

- fast_hot_low, stability: the hold common mode is right (0.287 V in,
  0.602 V out), but the hold loop's gain at 1 kHz, the lowest frequency
  read, is not negative feedback, so no margin can be read. Leakage on the
  summing nodes at 105 C lowers the feedback at low frequency, as
  ``amp_loop_gain_check`` shows at fast_cold. The stage converts there
  within 0.464 mV, so the loop works in the time domain.
- slow_passives_fast, stability: the null loop's margin is 47.48 deg
  against 60 deg. It was 60.3 deg on 56882bc, before the comparator's input
  switches were driven by the sub-ADC generators. At the AC operating point
  the boot capacitors hold no charge, and there both generators' gates sit
  at 0.85 V (MDAC path 0.84 V) with the input at 0.6 V, so every input
  switch is off, where in tracking it is boosted on. At typ the same
  operating point gives 1.15 V. A scratch copy of that run's deck with the
  generators in place but the comparator's gates on vdd gave 60.39 deg, so
  the switches' state moves the margin, not the generators' presence. How
  the comparator's switches reach the null loop is not traced. The margin at the four corners of the CI run moved by
  at most 0.08 deg.

An earlier whole run, on the first drawing of the front with the slow
generator, failed the sampling and stage benches at slow_cold and
slow_passives_fast (no boost in the first conversions, 333 and 339 mV) and
gave 4.47 and 3.94 mV of stage error at the other two crossings (offset of
that drawing). Its stability bench also failed at slow_cold, which the
1e11 ohm shunt fixed.

Attempts at rows out of reach
-----------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Attempt
     - Figure
   * - A0 at +-0.25 V per side, slow_hot (66 dB)
     - loads on vbp, second stage 24u
     - 64.47 dB
   * -
     - loads on their own diode bias vbl
     - 65.25 dB
   * -
     - vbl fed 15 uA, second stage 32u
     - 65.64 dB
   * -
     - vbl fed 15 uA, second stage 24u (kept)
     - 65.98 dB; 66.12 dB in the CI run, after the 16.6u/0.39u summing-node
       dummies restored the hold common mode, which meets the row
   * - preamp gain (plan: near 6)
     - 16u pair
     - 4.0 to 5.0, 40 to 49 fF at the gate
   * -
     - 12u pair
     - k 0.684 at fast_cold
   * -
     - 8u pair with neutralization (kept)
     - 3.9 to 4.7, k above 0.72
   * - tap settling at slow_cold (0.1 %)
     - pmos well on vdd
     - 23 mV short at phil
   * -
     - well on the tap, no dummy
     - 8 mV kick left at phil
   * -
     - dummies on both devices
     - worse than the kept pmos dummy; kept design 0.2 mV (0.17 %)
   * - CPU budget of the whole CI (13,500 core-seconds)
     - trapezoidal steps up to 200 ps on the stage record (kept)
     - about 31 % off the stage, mismatch and startup benches; 24,700
       core-seconds in the CI run of 165ef23
   * -
     - trapezoidal steps up to 200 ps, reltol 1e-3 or trtol 20 to 40 on the
       offset bench, and reltol 1e-3 on the stage record (not kept)
     - 20 to 66 % off a run, but each moved a held level by more than 10 uV
       input-referred or a search by one step (section above)
   * -
     - trapezoidal steps up to 200 ps on the settling bench (kept), the
       front's configuration on the 3 + 13 record, both configurations side
       by side
     - about 33,000 core-seconds in the run of c46f20d (37,352 s of run
       wall time summed), with the offset bench's real generator load and a
       machine that ran the unchanged decks 12 to 37 % slower; the lowest
       figure so far is the 24,700 of 165ef23, with the hand-drawn load
