* sampling_front, extracted by Magic
.subckt sampling_front vss
C0 bottom4_n bottom4_p 30e-15
C1 bottom4_p vss 31.5ff
C2 bottom4_n vss 32f
.ends sampling_front
