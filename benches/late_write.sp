nascam late-write bench: the whole macro writing after a search at trim code 7, when OPEN reopens last

.include $ROOT/benches/macro_split.inc
.include $ROOT/cells/cam_word.spice
.include $ROOT/build/nascam_logic.spice
.include $ROOT/benches/late_write_stimulus.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=7
.include $ROOT/benches/macro_core.inc
.end
