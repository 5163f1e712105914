* The cells of bench offset
* preamp
.subckt preamp inp inn outp outn azp azn phi1a_t phi1a_n vbn_cmp vdd vss
.ends preamp

* latch
.subckt latch inp inn clk q qb ready vdd vss
.ends latch
