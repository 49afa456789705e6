nascam array bench: 16 words with searchline drivers, delay line and timer, from a real precharge

.include $ROOT/cells/nascam_core.spice
.include $ROOT/cells/cam_word.spice
.include $ROOT/cells/sl_driver.spice
.include $ROOT/cells/delay_line.spice
.include $ROOT/cells/search_timer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/array_stimulus.inc
.include $ROOT/benches/array_core.inc
.end
