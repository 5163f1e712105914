* The cells of bench stage
* sampling_front, extracted by Magic
.subckt sampling_front vin_p vin_n res_p res_n vdd vss
.ends sampling_front

* mdac_amp
.subckt mdac_amp inp inn outp outn vdd vss
.ends mdac_amp

* latch
.subckt latch inp inn clk q qb ready vdd vss
.ends latch
