* Start-up bench: supply ramp from zero with every node at zero, then held levels
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/levels.spice

* SUPPLY RAMP
* vdd rises from zero over the first conversion, while the bench clocks, references and
* bias current are already there.
.param vdd_start=0 vdd_rise=50n

* LEVELS
.param vin0=0.2 vin1=-0.2 vin2=0.05 vin3=-0.05 vin4=0.3 vin5=-0.3
.param vin6=0.2 vin7=-0.2 vin8=0.05 vin9=-0.05 vin10=0.3 vin11=-0.3
.param vin12=0 vin13=0 vin14=0 vin15=0 vin16=0 vin17=0 vin18=0

* RECORD
.param nconv=12
.include $ROOT/benches/stage_record.spice
.end
