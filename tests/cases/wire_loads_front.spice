* sampling_front, extracted by Magic
.subckt sampling_front g4_p g4_n phi1e_t vcmi vss
X0 bottom4_p phi1e_t bottom4_n vss sg13_lv_nmos w=2u l=0.13u
X1 g4_p bottom4_p cap_cmim l=16.3u w=16.3u
C0 bottom4_n bottom4_p 30e-15
C1 bottom4_p bottom4_n 0.02p
C2 bottom4_p vss 31.5f
C3 bottom4_n vss 3.3e-14
C4 bottom4_p phi1e_t 1250a
C5 bottom4_n vcmi 0.75f
C6 g4_p vss 5f
C7 bottom4_p xcmp4_plate_p 24f
C8 xcmp4_plate_n bottom4_n 23f
C9 bottom4_p xcmp4_plate_n 1f
.ends sampling_front
