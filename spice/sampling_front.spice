* Sampling front: both input paths and comparator 4's sampling network

.subckt sampling_front vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n vtap9 vtap7
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss

* BOOSTED GATES
xboot_mdac_p vin_p gmdac_p phi1_t phi1_n vdd vss bootstrap_switch
xboot_mdac_n vin_n gmdac_n phi1_t phi1_n vdd vss bootstrap_switch
xboot_sub_p vin_p gsub_p phi1_t phi1_n vdd vss bootstrap_switch
xboot_sub_n vin_n gsub_n phi1_t phi1_n vdd vss bootstrap_switch

* MDAC CAPACITORS
* The n side has vrefp and vrefn swapped, so one set of selects serves both sides.
xcaps_p vin_p gmdac_p sum_p sum_n res_p vrefp vcm vrefn vcmi
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss mdac_caps
xcaps_n vin_n gmdac_n sum_n sum_p res_n vrefn vcm vrefp vcmi
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss mdac_caps

* COMPARATOR 4 SAMPLING
xcmp4 vin_p vin_n gsub_p gsub_n vtap9 vtap7 g4_p g4_n bottom4_p bottom4_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

.ends sampling_front
