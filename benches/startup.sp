bias start-up after enable and after a supply ramp

.include $ROOT/circuits/bias.spice

* supply and enable
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
ven en_drive 0 pwl(0 0 100n 0 101n {vdd} 1 {vdd})
ren en_drive en 1k

xbias vdd 0 en nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias

* monitored N unit, drain held by its own source
vmon drain 0 0.9
xmmon drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate loads of the other blocks, estimates. loads of PMOS gates and of nodes that follow
* the supply return to vdd, so the supply ramp does not push their displacement current
* into the references.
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

.control
save v(en) v(vdd) i(vmon)

* enable step with the supply steady
tran 0.5n 3u 0 0.5n
let current = -i(vmon)
let final = current[length(current) - 1]
let half = v(vdd)[0] / 2
let before = v(en) lt half
let t_edge = vecmin(time + before * 1)
let outside = abs(current - final) gt 0.01 * abs(final)
let t_last = vecmax(time * outside)
let result = (t_last - t_edge) * 1e9
if final lt 1u
  let result = 3000
end
if t_edge gt 3u
  let result = 3000
end
echo "enable_start_ns = $&result"

* supply ramp over 10 us with enable tied to the supply
let top = v(vdd)[0]
set supply = $&top
alter @vsup[pwl] = [ 0 0 10u $supply 1 $supply ]
alter @ven[pwl] = [ 0 0 10u $supply 1 $supply ]
tran 1n 14u 0 1n
let current = -i(vmon)
let final = current[length(current) - 1]
let low = v(vdd) lt 0.9 * $supply
let t_ninety = vecmin(time + low * 1)
let outside = abs(current - final) gt 0.01 * abs(final)
let t_last = vecmax(time * outside)
let result = (t_last - t_ninety) * 1e9
* the core can settle before the ramp reaches 90 %, which counts as no delay
if result lt 0
  let result = 0
end
if final lt 1u
  let result = 14000
end
if t_ninety gt 14u
  let result = 14000
end
echo "ramp_start_ns = $&result"
.endc

.end
