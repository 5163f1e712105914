* Bench input: a held level for each conversion, vin0 to vin18, moved 30 ns into the
* conversion through 25 ohm a side. Every deck that includes this defines all nineteen.
.param tramp=1n tmove=30n

Vvin_p vin_p_src 0 PWL(
+ 0 {vcm+vin0/2} {tconv(0)+tmove} {vcm+vin0/2} {tconv(0)+tmove+tramp} {vcm+vin1/2} {tconv(1)+tmove} {vcm+vin1/2}
+ {tconv(1)+tmove+tramp} {vcm+vin2/2} {tconv(2)+tmove} {vcm+vin2/2} {tconv(2)+tmove+tramp} {vcm+vin3/2} {tconv(3)+tmove} {vcm+vin3/2}
+ {tconv(3)+tmove+tramp} {vcm+vin4/2} {tconv(4)+tmove} {vcm+vin4/2} {tconv(4)+tmove+tramp} {vcm+vin5/2} {tconv(5)+tmove} {vcm+vin5/2}
+ {tconv(5)+tmove+tramp} {vcm+vin6/2} {tconv(6)+tmove} {vcm+vin6/2} {tconv(6)+tmove+tramp} {vcm+vin7/2} {tconv(7)+tmove} {vcm+vin7/2}
+ {tconv(7)+tmove+tramp} {vcm+vin8/2} {tconv(8)+tmove} {vcm+vin8/2} {tconv(8)+tmove+tramp} {vcm+vin9/2} {tconv(9)+tmove} {vcm+vin9/2}
+ {tconv(9)+tmove+tramp} {vcm+vin10/2} {tconv(10)+tmove} {vcm+vin10/2} {tconv(10)+tmove+tramp} {vcm+vin11/2} {tconv(11)+tmove} {vcm+vin11/2}
+ {tconv(11)+tmove+tramp} {vcm+vin12/2} {tconv(12)+tmove} {vcm+vin12/2} {tconv(12)+tmove+tramp} {vcm+vin13/2} {tconv(13)+tmove} {vcm+vin13/2}
+ {tconv(13)+tmove+tramp} {vcm+vin14/2} {tconv(14)+tmove} {vcm+vin14/2} {tconv(14)+tmove+tramp} {vcm+vin15/2} {tconv(15)+tmove} {vcm+vin15/2}
+ {tconv(15)+tmove+tramp} {vcm+vin16/2} {tconv(16)+tmove} {vcm+vin16/2} {tconv(16)+tmove+tramp} {vcm+vin17/2} {tconv(17)+tmove} {vcm+vin17/2}
+ {tconv(17)+tmove+tramp} {vcm+vin18/2}
+ )
Rvin_p vin_p_src vin_p 25
Vvin_n vin_n_src 0 PWL(
+ 0 {vcm-vin0/2} {tconv(0)+tmove} {vcm-vin0/2} {tconv(0)+tmove+tramp} {vcm-vin1/2} {tconv(1)+tmove} {vcm-vin1/2}
+ {tconv(1)+tmove+tramp} {vcm-vin2/2} {tconv(2)+tmove} {vcm-vin2/2} {tconv(2)+tmove+tramp} {vcm-vin3/2} {tconv(3)+tmove} {vcm-vin3/2}
+ {tconv(3)+tmove+tramp} {vcm-vin4/2} {tconv(4)+tmove} {vcm-vin4/2} {tconv(4)+tmove+tramp} {vcm-vin5/2} {tconv(5)+tmove} {vcm-vin5/2}
+ {tconv(5)+tmove+tramp} {vcm-vin6/2} {tconv(6)+tmove} {vcm-vin6/2} {tconv(6)+tmove+tramp} {vcm-vin7/2} {tconv(7)+tmove} {vcm-vin7/2}
+ {tconv(7)+tmove+tramp} {vcm-vin8/2} {tconv(8)+tmove} {vcm-vin8/2} {tconv(8)+tmove+tramp} {vcm-vin9/2} {tconv(9)+tmove} {vcm-vin9/2}
+ {tconv(9)+tmove+tramp} {vcm-vin10/2} {tconv(10)+tmove} {vcm-vin10/2} {tconv(10)+tmove+tramp} {vcm-vin11/2} {tconv(11)+tmove} {vcm-vin11/2}
+ {tconv(11)+tmove+tramp} {vcm-vin12/2} {tconv(12)+tmove} {vcm-vin12/2} {tconv(12)+tmove+tramp} {vcm-vin13/2} {tconv(13)+tmove} {vcm-vin13/2}
+ {tconv(13)+tmove+tramp} {vcm-vin14/2} {tconv(14)+tmove} {vcm-vin14/2} {tconv(14)+tmove+tramp} {vcm-vin15/2} {tconv(15)+tmove} {vcm-vin15/2}
+ {tconv(15)+tmove+tramp} {vcm-vin16/2} {tconv(16)+tmove} {vcm-vin16/2} {tconv(16)+tmove+tramp} {vcm-vin17/2} {tconv(17)+tmove} {vcm-vin17/2}
+ {tconv(17)+tmove+tramp} {vcm-vin18/2}
+ )
Rvin_n vin_n_src vin_n 25
