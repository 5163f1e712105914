* Drawn sampling front: charge held by the MDAC and the six comparator sampling networks on a coherent full-scale tone
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sub_adc.spice

* M = 6 cycles in N = 25 conversions at 20 MS/s (4.8 MHz), harmonics 2 to 5 in bins 12, 7, 1 and 5
.param cycles=6 record=25
.include $ROOT/benches/sampling_record.spice
.end
