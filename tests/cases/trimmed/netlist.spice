* listed cells as signoff hands them to a command bench
.subckt vtia_core in out vss
r1 in out 1k
.ends vtia_core
.subckt vtia_wakeup in vss
r1 in vss 10k
.ends vtia_wakeup
