* Bench clocks of the stage, 100 ps edges through 50 ohm
* Each edge crosses 50 % at its listed time after tstart. Raising stretch lengthens
* the hold phase alone (stretch = 4 gives a hold four times longer for the settling reference).
.param stretch=1 tedge=100p tstart=1n
.param thold={25n*stretch} tper={25n+thold}

Vphi1 phi1_src 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1 phi1_src phi1 50
Vphi1a phi1a_src 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {22.5n-tedge} {tper})
Rphi1a phi1a_src phi1a 50
Vphi1e phi1e_src 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {23.0n-tedge} {tper})
Rphi1e phi1e_src phi1e 50
Vphi2 phi2_src 0 PULSE(0 {vdd} {tstart+25n-tedge/2} {tedge} {tedge} {thold-1.5n-tedge} {tper})
Rphi2 phi2_src phi2 50
Vphil phil_src 0 PULSE(0 {vdd} {tstart+26.5n-tedge/2} {tedge} {tedge} {thold-3n-tedge} {tper})
Rphil phil_src phil 50
Vphi2e phi2e_src 0 PULSE(0 {vdd} {tstart+25n-tedge/2} {tedge} {tedge} {thold-2n-tedge} {tper})
Rphi2e phi2e_src phi2e 50
