nascam array bench: 16 words with searchline drivers, delay line and timer, from a real precharge

.include $ROOT/benches/array_stimulus.inc
.include $ROOT/benches/array_core.inc
.end
