vtia trim search, core only, at 27 C, 1.2 V and 3.3 V
.include $ROOT/benches/tia_core.inc
.include $ROOT/benches/trim_search.inc
.end
