nascam wake bench: the array of 16 words, timer and delay line from its operating point with PRE high

.include $ROOT/cells/nascam_core.spice
.include $ROOT/cells/cam_word.spice
.include $ROOT/cells/sl_driver.spice
.include $ROOT/cells/delay_line.spice
.include $ROOT/cells/search_timer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wake_stimulus.inc
.include $ROOT/benches/array_core.inc
.end
