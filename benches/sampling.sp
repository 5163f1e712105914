* Sampling bench: charge held by the MDAC and the six comparator sampling networks on a coherent full-scale tone
.include $ROOT/spice/sampling_front.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sub_adc.spice

* M = 3 cycles in N = 13 conversions at 20 MS/s (4.62 MHz)
.param cycles=3 record=13
.include $ROOT/benches/sampling_record.spice
.end
