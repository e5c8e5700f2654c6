trimmed runner test deck
.include $ROOT/tests/cases/trimmed/own_core.spice
xchannel a b 0 vtia_channel
v1 a 0 1
.end
