* sampling_front, extracted by Magic
.subckt sampling_front sum_p sum_n phi1e_t phi1e_n vss
X0 sum_p phi1e_t sum_n vss sg13_lv_nmos w=4u l=0.13u
C0 sum_p phi1e_t 3.16f
C1 sum_n phi1e_t 2.40f
C2 sum_p phi1e_n 1.87f
C3 sum_n phi1e_n 2.78f
C4 sum_p sum_n 61.39f
C5 sum_p vss 0.0142p
C6 sum_n vss 14.2f
C7 xcaps_p_top1 sum_n 2.40f
C8 xcaps_n_top1 sum_p 5.84f
.ends
