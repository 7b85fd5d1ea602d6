ALKIR converter, half-scale 10 MHz tone
.include $ROOT/spice/alkir_half.sp
.include $ROOT/spice/alkir_core.sp
.include $ROOT/benches/alkir_sequencer_cosim.sp
.include $ROOT/benches/converter_stimulus.inc

* 0.3 V peak differential at 10 MHz, the alias that the filter notches
VINP src_p 0 sin({vcm} 0.15 10e6 0 0 0)
VINN src_n 0 sin({vcm} 0.15 10e6 0 0 180)

.include $ROOT/benches/converter_record.inc
.end
