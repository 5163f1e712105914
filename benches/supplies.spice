* Bench supply, references and bias current of the stage
.param vcmi=0.3

Vvdd vdd_dc 0 {vdd}

* A start-up bench ramps vdd from vdd_start over vdd_rise; in every other bench the ramp source is zero.
.param vdd_start={vdd} vdd_rise=1n
Vvdd_ramp vdd vdd_dc PWL(0 {vdd_start-vdd} {vdd_rise} 0)
Vvss vss 0 0
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 5
Vvcmi vcmi_src 0 {vcmi}
Rvcmi vcmi_src vcmi 5
Vvrefp vrefp_src 0 {vrefp}
Rvrefp vrefp_src vrefp 5
Vvrefn vrefn_src 0 {vrefn}
Rvrefn vrefn_src vrefn 5
Iibias vdd ibias 20u
