* First pipeline stage: SHA-less 2.5-bit MDAC with auto-zeroed sub-ADC
.include sampling_front.spice
.include comparator.spice
.include sub_adc.spice

.subckt stage vin_p vin_n res_p res_n t1 t2 t3 t4 t5 t6 phi1 phi1a phi1e phi2 phil
+ vrefp vrefn vcm vcmi ibias vdd vss

* CLOCKS
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n phi1r_t phi1r_n vdd vss clock_buffers

* BIAS
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias

* SAMPLING FRONT
Xfront vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n vtap9 vtap7
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_front

* SUB-ADC
Xsub vin_p vin_n gsub_p gsub_n g4_p g4_n vtap9 vtap7 t1 t2 t3 t4 t5 t6
+ ready1 ready2 ready3 ready4 ready5 ready6 vrefp vrefn vcmi phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n vbn_cmp vdd vss sub_adc

* DAC SELECTION
Xdac t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6 phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic

* RESIDUE AMPLIFIER
* The p-side feedback capacitor hangs on res_p, so res_p is the output that falls when sum_p rises.
Xamp sum_n sum_p res_p res_n vcm phi1_t phi1_n phi1a_t phi1a_n phi1r_t phi1r_n phi2_t phi2_n vcmi vbp vcasp vcasn vbn vdd vss mdac_amp
.ends stage
