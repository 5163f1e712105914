* Sampling bench: the stage on a coherent full-scale tone, read as the charge held on each isolated node
.include $ROOT/spice/sampling_front.spice

* OTHER BLOCKS
* The front's configuration lists the drawn cell alone, so the deck brings every other block in.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ladder.spice
.include $ROOT/build/xschem/clock_buffers.spice
.include $ROOT/build/xschem/dac_logic.spice
.include $ROOT/build/xschem/cmp_sampling.spice
.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/latch.spice
.include $ROOT/build/xschem/mdac_amp.spice
* stage.spice includes comparator.spice and sub_adc.spice itself.
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice

* M = 3 cycles in N = 13 conversions at 20 MS/s (4.62 MHz)
.param cycles=3 record=13
.include $ROOT/benches/sampling_record.spice
.end
