* Stage bench: held input levels, rebuilt input and power
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/levels.spice

* LEVELS
* Three warm-up conversions, then sixteen held levels: both sides of every threshold,
* +-0.2 V for the code check, +-0.33 V and +-0.5 V. With reverse = 1 the sixteen run backwards.
.param reverse=0
.param warm0 = 0.5
.param warm1 = -0.5
.param warm2 = 0.0
.param level1 = 0.2
.param level2 = -0.2
.param level3 = 0.05
.param level4 = -0.05
.param level5 = 0.075
.param level6 = -0.075
.param level7 = 0.175
.param level8 = -0.175
.param level9 = 0.3
.param level10 = -0.3
.param level11 = 0.325
.param level12 = -0.325
.param level13 = 0.33
.param level14 = -0.33
.param level15 = 0.5
.param level16 = -0.5
.param vin3 = {(1-reverse)*level1 + reverse*level16}
.param vin4 = {(1-reverse)*level2 + reverse*level15}
.param vin5 = {(1-reverse)*level3 + reverse*level14}
.param vin6 = {(1-reverse)*level4 + reverse*level13}
.param vin7 = {(1-reverse)*level5 + reverse*level12}
.param vin8 = {(1-reverse)*level6 + reverse*level11}
.param vin9 = {(1-reverse)*level7 + reverse*level10}
.param vin10 = {(1-reverse)*level8 + reverse*level9}
.param vin11 = {(1-reverse)*level9 + reverse*level8}
.param vin12 = {(1-reverse)*level10 + reverse*level7}
.param vin13 = {(1-reverse)*level11 + reverse*level6}
.param vin14 = {(1-reverse)*level12 + reverse*level5}
.param vin15 = {(1-reverse)*level13 + reverse*level4}
.param vin16 = {(1-reverse)*level14 + reverse*level3}
.param vin17 = {(1-reverse)*level15 + reverse*level2}
.param vin18 = {(1-reverse)*level16 + reverse*level1}
.param vin0 = {warm0}
.param vin1 = {warm1}
.param vin2 = {warm2}

* RECORD
* nineteen conversions of 50 ns after tstart
.param nconv=19
.include $ROOT/benches/stage_record.spice
.end
