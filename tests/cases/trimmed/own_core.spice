.subckt vtia_core in out vss
r1 in out 2k
.ends vtia_core
.subckt vtia_channel in out vss
xcore in out vss vtia_core
.ends vtia_channel
