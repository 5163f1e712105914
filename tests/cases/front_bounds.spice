* sampling_front, extracted by Magic
.subckt sampling_front sum_p sum_n vss
C0 sum_p sum_n 16.1f
C1 sum_p vss 20.7f
C2 sum_n vss 20.9f
C3 bottom4_p bottom4_n 2.53f
C4 bottom4_p vss 6.5f
C5 bottom4_n vss 6.3f
C6 xcmp4_plate_p vss 23.5f
C7 xcmp4_plate_n vss 23.5f
C8 g4_p vss 3.2f
C9 g4_n vss 3.2f
C10 gmdac_p vss 40.5f
C11 gmdac_n vss 40.5f
C12 gsub_p vss 35.3f
C13 gsub_n vss 35.3f
C14 xcaps_p_top0 vss 24.5f
C15 xcaps_n_top0 vss 24.5f
C16 xcaps_p_top1 vss 26.0f
C17 xcaps_n_top1 vss 26.0f
C18 xcaps_p_top2 vss 26.0f
C19 xcaps_n_top2 vss 26.0f
C20 xcaps_p_top3 vss 26.0f
C21 xcaps_n_top3 vss 26.0f
C22 bottom4_p xcmp4_plate_p 24.1f
C23 bottom4_n xcmp4_plate_n 24.1f
.ends
