.include cmp_wire_loads.spice

.subckt sub_adc vin_p vin_n gate_p gate_n g4_p g4_n vtap9 vtap7
+ t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6
+ vrefp vrefn vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n phil_t phil_n vbn_cmp vdd vss

* LADDER
xladder vrefp vrefn tap3 tap5 vtap7 vtap9 tap11 tap13 vss ladder

* SAMPLING NETWORKS
* Comparator j takes tap(2j+1) on its p side and tap(15-2j) on its n side. Comparator 4
* samples in the sampling front, which passes its gates in as g4_p and g4_n.
xrow vin_p vin_n gate_p gate_n tap3 tap5 vtap7 vtap9 tap11 tap13 g1_p g1_n g2_p g2_n g3_p g3_n
+ g5_p g5_n g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_row

* COMPARATORS
xcomparator1 g1_p g1_n t1 ready1 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator2 g2_p g2_n t2 ready2 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator3 g3_p g3_n t3 ready3 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator4 g4_p g4_n t4 ready4 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator5 g5_p g5_n t5 ready5 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator6 g6_p g6_n t6 ready6 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
.ends sub_adc

* The five comparator sampling networks outside the front, in one row with comparator 4's
.subckt sampling_row vin_p vin_n gate_p gate_n tap3 tap5 tap7 tap9 tap11 tap13 g1_p g1_n g2_p g2_n g3_p g3_n
+ g5_p g5_n g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss
xsampling1 vin_p vin_n gate_p gate_n tap3 tap13 g1_p g1_n bottom1_p bottom1_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling2 vin_p vin_n gate_p gate_n tap5 tap11 g2_p g2_n bottom2_p bottom2_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling3 vin_p vin_n gate_p gate_n tap7 tap9 g3_p g3_n bottom3_p bottom3_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling5 vin_p vin_n gate_p gate_n tap11 tap5 g5_p g5_n bottom5_p bottom5_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling6 vin_p vin_n gate_p gate_n tap13 tap3 g6_p g6_n bottom6_p bottom6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

* BOTTOM-NODE WIRING
* The drawn network's bottom-node wiring on each network, from the front's extraction. The rest of
* each node's wiring, to clocks, taps and the other side's plate, is lumped to vss; that to its own
* plate lies across C_S inside the leaf and is left out.
Cbottom1 bottom1_p bottom1_n {cmp_wire_pn}
Cbottom1_p bottom1_p vss {cmp_wire_p}
Cbottom1_n bottom1_n vss {cmp_wire_n}
Cbottom2 bottom2_p bottom2_n {cmp_wire_pn}
Cbottom2_p bottom2_p vss {cmp_wire_p}
Cbottom2_n bottom2_n vss {cmp_wire_n}
Cbottom3 bottom3_p bottom3_n {cmp_wire_pn}
Cbottom3_p bottom3_p vss {cmp_wire_p}
Cbottom3_n bottom3_n vss {cmp_wire_n}
Cbottom5 bottom5_p bottom5_n {cmp_wire_pn}
Cbottom5_p bottom5_p vss {cmp_wire_p}
Cbottom5_n bottom5_n vss {cmp_wire_n}
Cbottom6 bottom6_p bottom6_n {cmp_wire_pn}
Cbottom6_p bottom6_p vss {cmp_wire_p}
Cbottom6_n bottom6_n vss {cmp_wire_n}

* WIRES FROM THE FRONT
* The input and boosted-gate wires leave the front at comparator 4 and run along the row on
* Metal2, 0.5 um wide beside a neighbour: 0.08 fF/um to substrate (the kit's area and fringe
* figures) and 0.04 fF/um to the next wire. Comparators 3 and 5 sit one pitch (wire_pitch)
* from the front, 2 and 6 two pitches, 1 three, so the row carries five pitches of each wire.
.param wire_per_um=0.12f wire_pitch=40
Cwire_vin_p vin_p vss {5*wire_pitch*wire_per_um}
Cwire_vin_n vin_n vss {5*wire_pitch*wire_per_um}
Cwire_gate_p gate_p vss {5*wire_pitch*wire_per_um}
Cwire_gate_n gate_n vss {5*wire_pitch*wire_per_um}
.ends sampling_row
