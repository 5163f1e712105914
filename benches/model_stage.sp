* Model bench, stage run: the stage on transistors over the levels that the model repeats
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/levels.spice

* LEVELS
* Three warm-up conversions as in the stage bench, then eight levels that select every code
* from -3 to +3, with both outer segments (-0.45 and +0.42 V). Each lies at least 12.5 mV from
* a threshold, and the residues alternate in sign at about 0.2 V.
.param vin0=0.5 vin1=-0.5 vin2=0
.param vin3=0.05 vin4=-0.45 vin5=0.42 vin6=0.2 vin7=-0.21 vin8=-0.17 vin9=0.17 vin10=-0.05
.param vin11=0 vin12=0 vin13=0 vin14=0 vin15=0 vin16=0 vin17=0 vin18=0

* RECORD
.param nconv=11
.include $ROOT/benches/stage_record.spice
.end
