* Bench clocks of the stage, 100 ps edges through 50 ohm
* Each edge crosses 50 % at its listed time after the start of its conversion. The first
* nplain conversions last 50 ns, and every later one has its hold lengthened by stretch
* (stretch = 4 gives a hold four times longer for the settling reference). Each clock is an
* early source for the plain conversions in series with a late one for the stretched ones.
.param stretch=1 nplain=1000 tedge=100p tstart=1n
.param thold={25n*stretch} tper={25n+thold} tlate={tstart+nplain*50n}
.func tconv(k) {tstart + min(k, nplain)*50n + max(k - nplain, 0)*tper}

Vphi1 phi1_early 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {23.5n-tedge} 50n {nplain})
Vphi1_late phi1_src phi1_early PULSE(0 {vdd} {tlate-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1 phi1_src phi1 50
Vphi1a phi1a_early 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {22.5n-tedge} 50n {nplain})
Vphi1a_late phi1a_src phi1a_early PULSE(0 {vdd} {tlate-tedge/2} {tedge} {tedge} {22.5n-tedge} {tper})
Rphi1a phi1a_src phi1a 50
Vphi1e phi1e_early 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {23.0n-tedge} 50n {nplain})
Vphi1e_late phi1e_src phi1e_early PULSE(0 {vdd} {tlate-tedge/2} {tedge} {tedge} {23.0n-tedge} {tper})
Rphi1e phi1e_src phi1e 50
Vphi2 phi2_early 0 PULSE(0 {vdd} {tstart+25n-tedge/2} {tedge} {tedge} {23.5n-tedge} 50n {nplain})
Vphi2_late phi2_src phi2_early PULSE(0 {vdd} {tlate+25n-tedge/2} {tedge} {tedge} {thold-1.5n-tedge} {tper})
Rphi2 phi2_src phi2 50
Vphil phil_early 0 PULSE(0 {vdd} {tstart+26.5n-tedge/2} {tedge} {tedge} {22n-tedge} 50n {nplain})
Vphil_late phil_src phil_early PULSE(0 {vdd} {tlate+26.5n-tedge/2} {tedge} {tedge} {thold-3n-tedge} {tper})
Rphil phil_src phil 50
Vphi2e phi2e_early 0 PULSE(0 {vdd} {tstart+25n-tedge/2} {tedge} {tedge} {23n-tedge} 50n {nplain})
Vphi2e_late phi2e_src phi2e_early PULSE(0 {vdd} {tlate+25n-tedge/2} {tedge} {tedge} {thold-2n-tedge} {tper})
Rphi2e phi2e_src phi2e 50

* NEXT STAGE
* The next stage tracks on the complement of phi2, which it makes itself.
Vnext_phi2 next_phi2_early 0 PULSE({vdd} 0 {tstart+25n-tedge/2} {tedge} {tedge} {23.5n-tedge} 50n {nplain})
Vnext_phi2_late next_phi2_src next_phi2_early PULSE(0 {-vdd} {tlate+25n-tedge/2} {tedge} {tedge} {thold-1.5n-tedge} {tper})
Rnext_phi2 next_phi2_src phi2_bar 50
