ALKIR converter, DC input at minus three quarters of full scale
.include $ROOT/spice/alkir_half.sp
.include $ROOT/spice/alkir_core.sp
.include $ROOT/benches/alkir_sequencer_cosim.sp
.include $ROOT/benches/converter_stimulus.inc

* -0.45 V differential, the other sign of the share injection into H
VINP src_p 0 {vcm - 0.225}
VINN src_n 0 {vcm + 0.225}

.include $ROOT/benches/converter_record.inc
.end
