* core with its bias, threshold and static gates, for the small-signal benches

.param rsel=0 code=4 search=0
.param ipeak=10u rstep=0
.param vcore={search*1.2+(1-search)*vdd} vswitch={search*3.3+(1-search)*vddio}

xcore in ig out pg vbp vth set range gate en enh tg0 tg1 tg2 ibc vdd vddio 0 vtia_core
xwake in out pg vbp vpre pre rfs en vdd 0 vtia_wakeup
xbias vbp ibc pre en vdd 0 vtia_bias
xdivider vpre vth en 0 vtia_divider
xshiften en enh vdd vddio 0 vtia_shifter
xshift0 trim0 tg0 vdd vddio 0 vtia_shifter
xshift1 trim1 tg1 vdd vddio 0 vtia_shifter
xshift2 trim2 tg2 vdd vddio 0 vtia_shifter

* supplies, at 1.2 V and 3.3 V during the trim search
vdd vdd 0 {vcore}
vio vddio 0 {vswitch}

* controls
ven en0 0 {vcore}
ren en0 en 1k
vpre pre0 0 0
rpre pre0 pre 1k
vrfs rfs0 0 0
rrfs rfs0 rfs 1k
vrng range0 0 dc {rsel*vcore} pulse({rsel*vcore} {max(rsel,rstep)*vcore} 6.5n 50p 50p 1 2)
rrng range0 range 1k
vt0 trim00 0 {vcore*(code-2*floor(code/2))}
rt0 trim00 trim0 1k
vt1 trim10 0 {vcore*(floor(code/2)-2*floor(code/4))}
rt1 trim10 trim1 1k
vt2 trim20 0 {vcore*floor(code/4)}
rt2 trim20 trim2 1k

* photodiode and load
iph 0 in dc 10u ac 1 pulse(10u {ipeak} 5n 0.5n 0.5n 9.5n 1)
cpd in 0 0.5p
rpd in 0 100meg
cload out 0 0.3p

* loop probe
vprobe ig in dc 0 ac 0
iprobe 0 in dc 0 ac 0

* gate probe for the refresh estimate
ipg 0 pg dc 0 ac 0

