ALKIR converter, 20.3 MHz tone for the top-plate comparison
.include $ROOT/spice/alkir_half.sp
.include $ROOT/spice/alkir_core.sp
.include $ROOT/benches/alkir_sequencer_cosim.sp
.include $ROOT/benches/converter_stimulus.inc

* 0.3 V peak differential at 20.3 MHz with phase zero at time zero, the
* stimulus that the model receives
VINP src_p 0 sin({vcm} 0.15 20.3meg)
VINN src_n 0 sin({vcm} -0.15 20.3meg)

.include $ROOT/benches/converter_record.inc
.end
