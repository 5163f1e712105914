Datasheet of the first pipeline stage
=====================================

The stage is the front end of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2.
It samples a 1.0 Vpp differential input without a sample-and-hold amplifier,
resolves it into seven levels with six comparators, and hands the decision D
(-3 to +3) and the residue

    Vres = 4 vin - D Vref,    Vref = vrefp - vrefn = 0.5 V

to the back end. Only the 1.2 V devices are used, from 1.08 to 1.32 V and
from -40 to 105 C.

The MDAC and the sub-ADC sample the input through bootstrapped switches of
the same style, each onto a capacitor whose bottom plate is opened by one
differential switch on the same early clock. Each comparator stores its
preamp offset on C_S,offset while the input is sampled, as in "A low power
12-bit 30 MSPS CMOS pipeline ADC with on-chip voltage reference buffer",
section 3.1. The residue amplifier stores its own offset with an auxiliary
input pair in phi1. The output logic registers D + 3 for the back end.

Block diagram
-------------

::

              phi1: one boosted gate per path and side, one switch device per capacitor
   vin_p/n --+--[bootstrap_switch x2]--> 4 Cu per side --+ sum_p/n --[mdac_amp]--+--> res_p/n
             |                          hold: Cf to res,   |   phi1r: clear       |
             |                          3 Cu to vrefp/vcm/vrefn <-- [dac_logic] <-+-- t1..t6
             |              phi1e: sum_p to sum_n, phi1a: sum to vcmi, null held  |
             +--[bootstrap_switch x2]--> 6 x [cmp_sampling]--[preamp]--[latch]--> t1..t6
                                          C_S,signal, C_S,offset  auto-zero  phil    |
                                          phi2: plates to [ladder] taps   phi1a      v
   ibias --> [bias] --> amplifier, preamps            phil_n --> [stage_logic] --> code[2:0]

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - vin_p, vin_n
     - in
     - input, vcm +- vin/2, full scale vin from -0.5 to +0.5 V
   * - res_p, res_n
     - out
     - residue, vcm +- Vres/2, valid at the end of phi2
   * - t1 .. t6
     - out
     - thermometer decisions, 1 when vin is above threshold k (-312.5,
       -187.5, -62.5, +62.5, +187.5, +312.5 mV), valid from phil + 1 ns to
       the next phi1
   * - phi1, phi1a, phi1e, phi2, phil
     - in
     - clocks, see below
   * - vrefp, vrefn
     - in
     - 0.85 V and 0.35 V
   * - vcm
     - in
     - 0.6 V, input and output common mode and the DAC's zero level
   * - vcmi
     - in
     - 0.3 V, bottom-plate and amplifier input common mode
   * - ibias
     - in
     - 20 uA into a diode-connected nmos
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Clock timing
------------

The clocks run at 20 MHz, one conversion every 50 ns. Every complement is
made inside the stage by ``clock_buffers``. phi1r is made there from phi1
and a delayed copy and lasts about 1.6 ns at typ (1.0 ns at fast_cold,
2.6 ns at slow_hot).

.. list-table::
   :header-rows: 1

   * - Clock
     - High from
     - To
     - Use
   * - phi1
     - 0 ns
     - 23.5 ns
     - bootstrapped input switches track
   * - phi1a
     - 0 ns
     - 22.5 ns
     - preamp auto-zero, bottom-plate common-mode switches, amplifier
       null, all opened before phi1e
   * - phi1e
     - 0 ns
     - 23.0 ns
     - bottom-plate switches of the MDAC and the comparators; its fall is
       the sampling instant
   * - phi2
     - 25.0 ns
     - 48.5 ns
     - hold: Cf to the output, ladder taps onto C_S,signal
   * - phil
     - 26.5 ns
     - 48.5 ns
     - StrongARM strobe; its fall (the rise of phil_n) clocks
       ``stage_logic``

The back end samples the residue at the end of phi2. The bench's next stage
opens its bottom plates at 48.0 ns.

Supply and bias
---------------

The stage takes vdd from 1.08 to 1.32 V, a 20 uA bias current into ibias,
and vrefp, vrefn, vcm and vcmi from low-impedance sources (the benches drive
each through 5 ohm). The power figure below counts vdd, ibias and what the
stage draws from the references. Every bias, the common-mode feedback and
the null loop start from every node at zero (row startup_conversions).

Output logic
------------

``stage_logic`` (``rtl/stage_logic.sv``) captures t1 to t6 on the rise of
phil_n, while the decisions still hold, and registers D + 3 on the next rise.
Each DAC capacitor is weighted exactly as ``dac_logic`` switched it: +1 when
its upper comparator is set, 0 when only its lower one is, and -1 otherwise.
A bubble (a comparator set above a clear one) therefore gives the code whose
charge the MDAC subtracted, and the rebuilt input stays right. In reset the
code reads 3 (D = 0).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - phil_n, 20 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - t[6:1]
     - in
     - the sub-ADC's decisions
   * - code[2:0]
     - out
     - D + 3, one conversion after the decisions it encodes

The logic holds 9 flip-flops. It is placed and routed by the kit's stock
OpenROAD flow at 20 MHz (``flow/flow.py``) and timed at the slow and fast
Liberty corners with a 5 % derate.

Performance
-----------

Every row of the specification and of the project's own configurations is
listed below at the four sign-off corners: typ (tt, 1.2 V, 27 C), slow_hot
(ss, 1.08 V, 105 C), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff,
1.32 V, -40 C), with the passives at their worst case beside slow
transistors and their best case beside fast ones. All figures come from
the CI run of 3b7d9ea (``.ci/run`` on a fresh clone with an empty HOME,
8 cores). Mismatch rows give the statistic named in the limit. Rows still
missed are listed in ``signoff/pending`` with their reasons.

.. include:: datasheet_table.rst

One row is missed. The stretch row model_sndr gives 58.6 to 60.3 dB against
60 dB, and a stretch row gates nothing. An ideal stage with the same back
end gives about 61.6 dB on this tone. The amplifier's noise estimate in hold
(0.67 to 0.77 mV rms at the output, beside 1.13 mV of quantisation noise
there) and the stage's gain errors take the rest; how they split was not
run. The project row model_midhold, which missed at slow_cold on the first
drawing of the front (13.15 mV), is met at every corner on the redrawn one
(0.43 to 3.89 mV rms).

The sampled-difference, SFDR and drawn_k rows are judged on the extracted
front, with every other block of the stage as a schematic, and the front's
bench is the stage on the tone with its own comparators deciding. The
sampled difference is read as the charge held on each isolated summing or
bottom node over the sampling capacitance. The offset and stability benches
contain no front. The offset bench's network carries the drawn network's
bottom-node wiring, so its k is 0.72 at typ against the drawn 0.757. The
tone of the sampled-difference record is at 4.62 MHz (3 cycles in 13
conversions), whose slope is 6 % below that of a 4.9 MHz tone.

Main curves
-----------

Each plot is drawn by ``make plots`` (``measure/plots.py``) from the output
folders of the CI run of 3b7d9ea, and its footnote names that run and the
netlists. The layout picture is rendered from the GDS by ``make
layout-picture``.

.. figure:: residue_transfer.png

   Residue against the held input for the sixteen levels of the stage bench
   at the four corners, over the ideal transfer, with the levels of the
   overrange record.

.. figure:: settling.png

   Residue through the hold of the +0.5 V and -0.5 V levels, and its
   distance from the value read at 47.9 ns.

.. figure:: comparator_offset.png

   Comparator 4's offset before and after auto-zero, 30 seeded samples at
   each corner.

.. figure:: model_spectrum.png

   Output spectrum of the model with an ideal 8-bit back end on a
   4096-point tone at 4.9 MHz, at typ.

.. figure:: sampling_front_layout.png

   The drawn sampling front, 195.6 x 339.7 um: generators at the outer
   edges, the unit column on the left with Cf and the DAC units point-symmetric
   about the axis, comparator 4's network on the right, and the differential
   switches across the axis between them.

Input beyond full scale
-----------------------

An input beyond the +-0.5 V full scale is sampled and decided as usual. Above
+312.5 mV every comparator is set (D = +3) and below -312.5 mV every one is
clear (D = -3), so the residue keeps following 4 vin - D Vref until the
residue amplifier clips. The figures below come from ``make overrange``, the
stage bench at typ with the front extracted and the other blocks as
schematics, run on the circuit of c738e4a.

.. list-table::
   :header-rows: 1

   * - Input
     - Code
     - Residue
     - Rebuilt input error
   * - +0.6 V
     - 111111 (D = +3)
     - +900.2 mV
     - -0.58 mV
   * - -0.6 V
     - 000000 (D = -3)
     - -901.0 mV
     - +0.39 mV
   * - +0.9 V
     - 111111 (D = +3)
     - +1181 mV, clipped (2100 mV ideal)
     - -230 mV
   * - -0.9 V
     - 000000 (D = -3)
     - -1181 mV, clipped
     - +230 mV
   * - +0.325 V, next after -0.9 V
     - 111111 (D = +3)
     - -197.4 mV
     - +0.02 mV

Up to +-0.6 V the stage itself stays linear, but the residue leaves the back
end's +-0.5 V range, so the converter saturates there. At +-0.9 V the
amplifier clips at about +-1.18 V. The conversion after either one rebuilds
as well as any other (0.02 mV), because phi1r clears the outputs and the
Miller capacitors at the start of every phi1. The stage recovers within one
conversion.

Model
-----

``model/stage_model.sv`` is a real-number SystemVerilog model of the stage
for system simulation in Icarus. It samples vin on the fall of phi1e, and
the comparators see it with the sampled gain difference between the two
paths. Each comparator decides against its threshold with its offset, later
the smaller its overdrive, and each DAC capacitor is selected when both of
its comparators are ready, by the rule of the output logic. In the hold the
residue heads for (4 vin - D Vref) with the transistors' gain errors and
offset, through a dominant and a second pole with a slew limit, stepped in
50 ps steps from the model's own clocks. phi1r clears it, and the null loop
then holds it at its stored level.

The model bench (``measure/model.py``) takes the parameters at each corner
from block runs of the drawn front with the residue amplifier and from a
``.noise`` run of the amplifier in hold. It then runs the whole stage on
transistors and the model over the same 3 + 8 conversions and compares the
residues at the end of every hold and 12 ns into it. Noise in the model is
an estimate (kT/C of the sampling capacitors and the amplifier's noise in
hold from ``.noise``, drawn with a fixed seed), because ngspice devices are
silent in transient. The model runs without noise when it is compared with
the transistors.

Fitted at each corner by the model bench of the CI run of 3b7d9ea (hold
block on the extracted front with the other blocks as schematics, noise from
``.noise`` on the schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - dominant time constant tau (ns)
     - 2.12
     - 2.73
     - 1.72
     - 1.78
   * - second time constant (ns)
     - 0.96
     - 1.44
     - 1.08
     - 0.83
   * - slew rate (V/ns)
     - 0.26
     - 0.23
     - 0.19
     - 0.86
   * - gain error of 4 vin (%)
     - 0.154
     - 0.269
     - -0.055
     - 0.110
   * - gain error of D Vref (%)
     - 0.155
     - 0.273
     - -0.045
     - 0.130
   * - output offset (mV)
     - -0.28
     - -0.19
     - -0.43
     - -0.30
   * - comparator 4 against the MDAC, sampled gain (%)
     - -0.17
     - -0.13
     - -0.12
     - -0.24
   * - noise at the output, estimate (uV rms)
     - 718
     - 775
     - 742
     - 671
   * - model against transistors, end of hold, worst level (mV)
     - 0.04
     - 0.89
     - 1.07
     - 0.02
   * - model against transistors, 12 ns into the hold, worst level (mV)
     - 3.97
     - 4.00
     - 6.21
     - 0.76

The model's fit to the hold block is still loose at slow_cold (35 mV rms
from 1 ns after the select, 4 to 7 mV elsewhere), where the transistors
ring after a large step, but 12 ns into the hold the model now agrees within
3.9 mV rms there.

With the first-stage tail of the residue amplifier halved (the planted fault
amp_tail_halved), the model bench at typ on a patched copy fitted a gain
error of 97.1 % in place of 0.21 % and a slew rate of 0.010 V/ns in place of
0.21 V/ns, and then stopped, because the amplifier no longer clears or
settles. The time constant it fitted (3.95 ns) has no meaning there.
