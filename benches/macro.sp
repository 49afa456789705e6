nascam macro bench: the whole macro with its logic, reset, writes and back-to-back searches

.include $ROOT/benches/macro_split.inc
.include $ROOT/cells/cam_word.spice
.include $ROOT/build/nascam_logic.spice
.include $ROOT/benches/macro_stimulus.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=4
.include $ROOT/benches/macro_core.inc
.end
