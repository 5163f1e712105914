# cruet-stage

The first stage of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2, at transistor level. It is a SHA-less 2.5-bit stage: it takes a 1.0 Vpp differential input, resolves it into seven levels with six comparators, and hands the decision D (-3 to +3) and the residue Vres = 4 vin - D Vref (Vref = vrefp - vrefn = 0.5 V) to the back end. Only the 1.2 V devices are used, at 1.08 to 1.32 V and -40 to 105 C. The output logic (`rtl/`) registers D + 3 for the back end, and a real-number SystemVerilog model (`model/`) stands for the stage in system simulation. Its datasheet is `doc/datasheet.rst`.

A SHA-less front end normally has two faults: the MDAC and the sub-ADC sample different values, and the comparators keep their offsets. Both are removed with one sampling network in each comparator ("A low power 12-bit 30 MSPS CMOS pipeline ADC with on-chip voltage reference buffer", section 3.1). The comparator samples the input on C_S,signal exactly as the MDAC samples it on its unit capacitors, through a bootstrapped switch of the same style and a bottom-plate switch of the same style on the same early clock (phi1e). C_S,offset joins that bottom plate to the preamp input, and the preamp sits in unity feedback while the input is sampled (phi1a), so its offset is stored on C_S,offset and subtracted when the comparator decides.

In both paths one switch between the p and n bottom plates sets the sampling instant, and small switches to vcmi, opened 0.5 ns earlier on phi1a, set the common mode. The switch's channel charge splits evenly between the two sides, so it stays common mode. The residue amplifier's own offset is stored too. For the first 1.0 to 2.6 ns of phi1 (phi1r) its outputs, its Miller capacitors and its first-stage outputs are cleared, and an auxiliary nmos pair into the first stage then nulls the output while the summing nodes sit at vcmi. The null is held on 250 fF from the fall of phi1a through the hold.

```
            phi1: one boosted gate per path and side, one switch device per capacitor
 vin_p/n --+--[bootstrap_switch x2]--> 4 Cu per side --+ sum_p/n --[mdac_amp]--+--> res_p/n
           |                          hold: Cf to res,   |   phi1r: clear       |
           |                          3 Cu to vrefp/vcm/vrefn <-- [dac_logic] <-+-- t1..t6
           |              phi1e: sum_p to sum_n, phi1a: sum to vcmi, null held
           +--[bootstrap_switch x2]--> 6 x [cmp_sampling]--[preamp]--[latch]--> t1..t6
                                        C_S,signal, C_S,offset  auto-zero  phil
                                        phi2: plates to [ladder] taps   phi1a
 ibias --> [bias] --> amplifier, preamps            bench clocks --> [clock_buffers], phi1r
```

## Results

All figures come from one whole CI run (`.ci/run` on a fresh clone of 3b7d9ea with an empty HOME, 2,394 s on 8 cores, 16,347 core-seconds), which runs `signoff run` on `signoff/front.toml` and `signoff/stage.toml` side by side. The sampling front is simulated from its extraction in every bench that instantiates it, and every other block from its schematic. The offset and stability benches contain no front, so their figures are schematic only; the offset bench's network carries the drawn network's bottom-node wiring. The datasheet (`doc/datasheet.rst`) gives every row at every corner, and `doc/runs.rst` the core-seconds of each bench. Only a run whose last line is `SIGNOFF PASS` is signed off. Both configurations ended `SIGNOFF PASS`, the front's with its rows judged on the extraction.

| row | figure | limit | worst corner | value | from |
|---|---|---|---|---|---|
| rebuilt_error_typ | stage.error_mv | 1.0 mV at typ | typ | 0.275 mV | extracted front, other blocks schematic |
| rebuilt_error | stage.error_mv | 1.5 mV | slow_hot | 0.378 mV | extracted front, other blocks schematic |
| power | stage.power_mw | 3.5 mW at typ | typ | 2.08 mW | extracted front, other blocks schematic |
| settling_error | settling.error_mv | 2 mV | slow_hot | 0.207 mV | extracted front, other blocks schematic |
| sampled_difference (front.toml) | sampling.difference_mv, held charge, 3 + 13 conversions | 6 mV | fast_cold | 1.73 mV | extracted front, other blocks schematic |
| sampled_sfdr (front.toml) | sampling.sfdr_db | 66 dB min | slow_hot | 92.1 dB | extracted front, other blocks schematic |
| drawn_k (front.toml, project row) | sampling.k_min | 0.7 min | fast_cold | 0.733 | extracted front |
| comparator_offset | offset.after_mv, comparator 4 on the offset bench, sigma of 30 seeded samples | 3 mV | slow_hot | 2.27 mV | schematic with the drawn bottom-node wiring |
| comparator_offset_raw | offset.before_mv, comparator 4 on the offset bench, sigma of 30 seeded samples | reported | | 8.40 to 9.14 mV | schematic with the drawn bottom-node wiring |
| amp_phase_margin | stability.amp_pm_deg | 60 deg min | slow_hot | 65.0 deg | schematic |
| cmfb_phase_margin | stability.cmfb_pm_deg | 45 deg min | slow_hot | 57.7 deg | schematic |
| preamp_phase_margin | stability.preamp_pm_deg | 60 deg min | slow_cold | 99.4 deg | schematic |
| startup_conversions | startup.conversions | 10 max | slow_cold | 2 | extracted front, other blocks schematic |
| model_agreement | model.residue_rms_mv, 3 + 8 conversions | 1 mV rms | slow_cold | 0.520 mV | model against transistors (extracted front, other blocks schematic) |
| model_sndr (stretch) | model.sndr_db, 4096-point tone, ideal 8-bit back end | 60 dB min | slow_hot | 58.6 dB, missed | model with .noise estimates |
| logic_bench | logic.failures, 64 codes three times | 0 | | 0 | RTL with the model in Icarus |
| logic_reset | logic.unknown_outputs | 0 | | 0 | RTL in Icarus |
| logic_setup_slack | flow.setup_slack_ns, 20 MHz, 5 % derate | 0 ns min | slow | 20.13 ns | routed layout, kit Liberty |
| logic_hold_slack | flow.hold_slack_ns, 5 % derate | 0 ns min | fast | 0.159 ns | routed layout, kit Liberty |
| logic_route_violations | flow.route_violations | 0 | | 0 | routed layout |
| null_phase_margin (project row) | stability.null_pm_deg | 60 deg min | slow_cold | 63.5 deg | schematic |
| amp_crossover (project row) | stability.amp_crossover_mhz | 65 MHz min | slow_hot | 67.2 MHz | schematic |
| amp_loop_gain_check (project row) | stability.loop_gain_check_db, at 100 kHz | 1 dB max | slow_hot | 0.0002 dB | schematic |
| mismatch_error (project row) | mismatch.error_mv, 8 seeded samples at typ | 1.0 mV every sample | typ, seed 7 | 0.748 mV | extracted front, other blocks schematic |
| model_midhold (project row) | model.midhold_rms_mv, 12 ns into every hold | 5 mV rms | slow_cold | 3.89 mV | model against transistors (extracted front, other blocks schematic) |

The front's bench is the stage on the tone, with its own six comparators deciding, and reads the charge held on each isolated summing or bottom node over the sampling capacitance: 1.25, 1.02, 0.93 and 1.73 mV at typ, slow_hot, slow_cold and fast_cold. The drawn comparator's network keeps k at 0.7334 to 0.7725 (0.36 on the first drawing). The MDAC path's sampling time constant is 88 ps at typ and 114 ps at slow_hot on the extraction, above the plan's 100 ps at the slow corners (listed), and the two paths lie within 2 ps of each other.

The model agrees with the transistors within 0.01 to 0.52 mV rms at the end of the hold and within 0.43 to 3.89 mV rms halfway through it. Its stretch SNDR of 58.6 to 60.3 dB is set by the noise estimate of the amplifier in hold.

The mismatch bench runs the whole stage with the kit's mismatch libraries, fixed seeds 1 to 8, three warm-up conversions and the levels -0.05, +0.05, -0.3 and +0.3 V, each behind a full-scale level of the other sign. Every sample stays within 0.75 mV (0.33 to 0.75 mV). Thirty samples at typ outside CI gave 0.16 to 0.75 mV, 25 % margin on the worst against the 30 % aimed at (listed). The largest part of the worst draws' offset is the summing-node dummies', which are drawn in sixteen fingers a side (`doc/failure-mdac-dummy-fingers.md`).

The offset bench loads each bootstrap generator with the five other comparator sampling networks and their preamps, as the sub-ADC does. On the offset bench, which holds the sub-ADC but not the MDAC or the rest of the stage, comparator 4's offset after auto-zero is 1.82 to 2.27 mV over the four corners (30 seeded samples each). The other five comparators, and the offsets within the whole stage, are not measured.

Five whole CI runs of the same benches took 12,405 core-seconds of CPU (user and system time of `.ci/run` under GNU time; 5ecca46, 31 minutes on 8 cores), then 14,073, 15,924, 15,940 and 16,347 (3b7d9ea, 40 minutes), against the plan's 13,500, so `cpu_budget` stays listed; each bench's summed run time moved by up to 45 % between runs of the same decks. The offset bench's 120 runs now run trapezoidal steps up to 250 ps, paired at four corners with every search result the same, and take 6,300 to 8,500 s of summed run time (13,800 before). The front's tone record runs once, in the front's configuration.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Layout

The sampling front is drawn by one Magic script, `layout/sampling_front.tcl`, as one flat cell of 195.6 x 339.7 um with 225 devices (189 MOS, 32 cap_cmim and 4 rppd) and 44 ports. The script reads the leaf netlists and takes every size from them. It places each device and writes each route out by coordinates or short loops over a row, and it assigns no tracks and searches no paths. It refuses to draw when its device list differs from the schematic's, when a mirror pair or the unit array's point symmetry is broken, or when a tab leaves its listed track. The GDS is built into build/layout/ by `make layout` and is never committed. `doc/sampling_front_layout.png` shows it; it is rendered from the GDS by `layout/picture.py` (`make layout-picture`).

- The p half lies above a horizontal axis and the n half below it as its exact mirror image, with every device and net exchanged for its partner. The MDAC path lies left of the input pins and comparator 4's path right of them as its mirror image. The script checks 166 generator terminals, gates and lines as mirror pairs.
- The generators sit at the outer edges, each with its boot capacitor and the devices on the boosted gate at the end nearest the input switches, so the boosted gate runs 21 um and passes no clock, DAC select or plate of the other side.
- Cf and the three DAC units of each side are stacked in one column, each n unit at the point image of its p partner about the column's centre on the axis, with vss-tied dummies between and around them. Each unit's input switch and select switches sit in one row beside it, so each top plate has one short tab.
- The two MDAC bottom-plate switches and comparator 4's differential switch straddle the axis, so the summing nodes and the comparator's bottom nodes stay beside their capacitors. The summing-node dummies and the common-mode switches sit beside them.
- Comparator 4's C_S sits next to the axis and C_off beyond it, over a Metal4 plane on the sampled plate's net, so that C_off's bottom plate couples to the plate instead of loading the bottom node.
- Substrate ties sit in every nmos row and on the axis: beside the bottom-plate switches of both paths, joined to the vss line at x = 1.6, and at the centre of the MDAC's summing-node dummies and its mirror image on the comparator's side, each joined by Metal2 along the axis to the vss line at the cell's edge. `layout/latchup.py` reads the kit's rule LU.b part by part, as the kit's deck does not (it passes an N+ region when any part of it is within reach): every part of the 113 N+ active regions outside NWell lies within 20 um of one of the 32 ties, and `make layout` keeps no GDS otherwise.

`make balance` extracts the cell and checks it with `layout/balance.py`: each p net against its n partner (0.5 fF, 1 fF on the generator, residue, input and top-plate pairs), the spread of the units' wiring to the summing nodes (0.1 fF), and for each sensitive pair its coupling to each other and each net's total wiring. On the drawn front the bottom nodes couple 2.5 fF to each other and carry 10.0 fF of other wiring (49 and 34 fF on the first drawing), the summing nodes 16.1 and 38.7 fF, the boosted gates 40.5 fF (MDAC) and 35.3 fF (comparator), and each top plate 24 to 26 fF.

The wires from the front to the five comparators that are not drawn carry per-length estimates (0.12 fF/um, one 40 um pitch per comparator) in the sampling_row level of `spice/sub_adc.spice`, and each of the five networks carries the bottom-node wiring of the drawn network, taken from its extraction by `layout/wire_loads.py` into `spice/cmp_wire_loads.spice` (`make wire-loads`); the offset bench's network carries the same. The leaves carry no wire estimates. In `signoff/stage.toml` the front is listed with its layout, so every stage bench that instantiates it simulates its extraction. `signoff/front.toml` holds the drawn cell to zero DRC errors, an LVS match, the locked sampled-difference and SFDR rows and the project row drawn_k (0.7) on its extraction, with the stage on the tone (`benches/sampling.sp`, 3 + 13 conversions).

## Interface

| port | direction | use |
|---|---|---|
| vin_p, vin_n | in | input, vcm +- vin/2, vin from -0.5 to +0.5 V |
| res_p, res_n | out | residue, vcm +- Vres/2, valid at the end of phi2 |
| t1 .. t6 | out | thermometer decisions, 1 when vin is above threshold k (-312.5, -187.5, -62.5, +62.5, +187.5, +312.5 mV) |
| phi1, phi1a, phi1e, phi2, phil | in | clocks, see below |
| vrefp, vrefn | in | 0.85 V and 0.35 V |
| vcm | in | 0.6 V, input and output common mode and the DAC's zero level |
| vcmi | in | 0.3 V, bottom-plate and amplifier input common mode |
| ibias | in | 20 uA into a diode-connected nmos |
| vdd, vss | supply | 1.08 to 1.32 V |

| clock | high from | to | use |
|---|---|---|---|
| phi1 | 0 ns | 23.5 ns | bootstrapped input switches track |
| phi1a | 0 ns | 22.5 ns | preamp auto-zero, the bottom plates' common-mode switches and the amplifier's null, all opened before phi1e |
| phi1e | 0 ns | 23.0 ns | bottom-plate switches of MDAC and comparators, its fall is the sampling instant |
| phi2 | 25.0 ns | 48.5 ns | hold: Cf to the output, taps onto C_S,signal |
| phil | 26.5 ns | 48.5 ns | StrongARM strobe |

phi1r is made inside clock_buffers from phi1 and a delayed copy. It is high for about 1.6 ns at typ (1.0 ns at fast_cold, 2.6 ns at slow_hot).

## Tools

The project needs ngspice 45 with the kit's OSDI models, xschem, Magic 8.3 with the kit's Magic set-up, KLayout's Python module for the latch-up check and the layout picture, Icarus Verilog for the model and the logic benches, Yosys and OpenROAD with the stock OpenROAD flow (ORFS, `FLOW_HOME`, /opt/orfs/flow by default) for the logic, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with NumPy, Matplotlib and pytest (`requirements.txt`). The output logic goes through the flow by `python3 flow/flow.py`, which writes into its run folder and times the routed layout at the kit's slow and fast Liberty corners, one at a time, with a 5 % derate. Sign-off is done by `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` a run ends with `SIGNOFF OPEN` at best.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make stage-typ` | netlists the leaves, draws the front and runs the stage bench at the typical corner on its extraction |
| `make test` | netlists the leaves, runs the pytest tests, draws the front and checks its coupling balance (`make balance`), runs `signoff run` whole on every configuration in `signoff/`, side by side, prints each one's output after both end, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make test` under GNU time and prints the core-seconds of the whole run at its end. The whole CI takes 12,400 to 16,400 core-seconds, against the plan's 13,500: 31 to 40 minutes on 8 cores, and by its CPU time alone 104 to 137 minutes on 2 cores, beyond CI's 120, so it needs a machine with 8 cores. The following targets are recorded runs outside CI. The latch-alone bench and the crossing corners are in `offline/offline.toml`, which includes `signoff/stage.toml`, and the front's bench at the crossings runs from `offline/front.toml`.

| command | what it does |
|---|---|
| `make stage-reverse` | the sixteen stage levels backwards at typ, to compare level by level with the forward order |
| `make overrange` | the stage bench at typ with inputs of +-0.9 V and +-0.6 V against the +-0.5 V full scale, each followed by in-range levels |
| `make plots RUN=build/signoff/stage FRONT_RUN=build/signoff/front LABEL="CI run of ..."` | draws doc/residue_transfer.png, doc/settling.png, doc/comparator_offset.png and doc/model_spectrum.png from a whole run of `signoff/stage.toml` with `measure/plots.py`, and writes the datasheet's table of rows (doc/datasheet_table.rst) from both configurations' values with `measure/datasheet_table.py`; `OVERRANGE=build/signoff/overrange` adds the levels of `make overrange` |
| `make mismatch-corners` | the mismatch bench with 30 seeded samples at the four sign-off corners, typ held to 1.0 mV and the others to 1.5 mV (`offline/mismatch_corners.toml`) |
| `make latch-offset` | the latch alone, 30 seeded samples at the four corners |
| `make stress` | the worst gate-source, gate-drain and drain-source voltage over the bootstrap generators' devices at fast_cold |
| `make -k -j8 crossings` | the stability, offset, sampling and stage benches once at slow_cold, at ff 1.08 V 105 C, and with the passives' corner opposite to the transistors' |
| `make layout` | draws the sampling front into build/layout/sampling_front.gds, and keeps it only when `layout/latchup.py` finds every part of its N+ active outside NWell within 20 um of a substrate tie |
| `make layout-picture` | renders doc/sampling_front_layout.png from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make balance` | part of `make test`: extracts the drawn front and fails when the p and n nets of a differential pair differ in coupling to an aggressor by more than 0.5 fF (1 fF on the generator, residue, input and top-plate pairs) or in charge from moving nets by more than 0.5 fC, or when the MDAC units' wiring capacitance to the summing nodes spreads by more than 0.1 fF |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (schematic and symbol), netlisted into build/xschem/ |
| spice/ | hand-written levels: sampling_front, comparator, sub_adc with the sampling row, stage |
| layout/ | the Magic script of the sampling front, its latch-up check, its picture script and the coupling balance check |
| benches/ | ngspice decks: sampling, offset, settling, stage, mismatch, startup, stability, the model's block and stage decks, and the offline stress and latch_offset decks, with shared bench sources, levels, clocks and the next-stage load; the SystemVerilog testbenches of the output logic (logic_tb.sv around the model, logic_reset_tb.sv) |
| model/ | the real-number SystemVerilog model of the stage and its Icarus bench |
| rtl/ | the output logic, synthesisable SystemVerilog |
| flow/ | the OpenROAD flow configuration, constraints and the script that runs it and reads its figures |
| measure/ | Python measurement scripts run after the decks, the model bench's runner, the logic runner and the datasheet's plot generator |
| tests/ | pytest tests of the scripts and of the DAC selection logic; planted faults in tests/faults/ |
| signoff/ | the stage and front configurations, the locked limits and the pending list |
| offline/ | the configuration of the recorded runs outside CI |
| doc/ | datasheet and its plots, design review, run records and notes on design failures |
