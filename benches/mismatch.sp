* Mismatch bench: the stage with seeded mismatch at four levels, each after a full-scale residue of the opposite sign
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/levels.spice

* LEVELS
* Three warm-up conversions, then -0.05, +0.05, -0.3 and +0.3 V, each behind a full-scale
* level of the other sign. The full-scale conversions are rebuilt too.
.param vin0=0.5 vin1=-0.5 vin2=0.5
.param vin3=-0.05 vin4=-0.5 vin5=0.05 vin6=0.5 vin7=-0.3 vin8=-0.5 vin9=0.3
.param vin10=0 vin11=0 vin12=0 vin13=0 vin14=0 vin15=0 vin16=0 vin17=0 vin18=0

* RECORD
.param nconv=10
.include $ROOT/benches/stage_record.spice
.end
