.subckt sub_adc vin_p vin_n gate_p gate_n g4_p g4_n vtap9 vtap7
+ t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6
+ vrefp vrefn vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n phil_t phil_n vbn_cmp vdd vss

* LADDER
xladder vrefp vrefn tap3 tap5 vtap7 vtap9 tap11 tap13 vss ladder

* SAMPLING NETWORKS
* Comparator j takes tap(2j+1) on its p side and tap(15-2j) on its n side. Comparator 4
* samples in the sampling front, which passes its gates in as g4_p and g4_n.
xsampling1 vin_p vin_n gate_p gate_n tap3 tap13 g1_p g1_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling2 vin_p vin_n gate_p gate_n tap5 tap11 g2_p g2_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling3 vin_p vin_n gate_p gate_n vtap7 vtap9 g3_p g3_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling5 vin_p vin_n gate_p gate_n tap11 tap5 g5_p g5_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
xsampling6 vin_p vin_n gate_p gate_n tap13 tap3 g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

* COMPARATORS
xcomparator1 g1_p g1_n t1 ready1 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator2 g2_p g2_n t2 ready2 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator3 g3_p g3_n t3 ready3 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator4 g4_p g4_n t4 ready4 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator5 g5_p g5_n t5 ready5 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
xcomparator6 g6_p g6_n t6 ready6 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
.ends sub_adc
