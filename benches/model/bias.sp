bias start-up after power_on, for the model's wake timing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsup vdd 0 {vdd}
ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
ren en_drive en 1k

xbias vdd 0 en nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias

* monitored N unit, drain held by its own source
vmon drain 0 0.9
xmmon drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate loads of the other blocks, as in the start-up bench
cnbias nbias 0 1p
cpbias pbias vdd 500f
cncas ncas 0 300f
cpcas pcas vdd 300f
cvref_hi vref_hi vdd 200f
cvref_lo vref_lo 0 200f
cvbn vbn 0 100f
cvpre vpre vdd 200f
cnaux naux 0 300f
cpaux paux vdd 300f

.tran 0.5n 3u 0 0.5n

.control
save v(en) i(vmon)
run
let current = -i(vmon)
set wr_singlescale
set wr_vecnames
wrdata bias.txt en current
.endc
.end
