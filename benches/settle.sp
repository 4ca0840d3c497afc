settling of the driver after a 1.6 V differential step in both directions
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* bridge source: common mode at vdd/2, -0.8 V to +0.8 V at 100 ns and back at 600 ns, 1 ns edges
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vbase dif step 0
vstep step 0 pwl(0 -0.8 100n -0.8 101n 0.8 600n 0.8 601n -0.8)
rsp src_p inp 100
rsn src_n inn 100

* converter's common-mode reference through its own impedance
vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

* sampling switch and capacitor per side
rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 0.1n 1100n 0 0.2n

.control
* final values from the DC solution at either input level, because Cbat and Rlarge leave a tail
* of about 0.2 mV that lasts several microseconds after each step
op
let final_low = v(samp) - v(samn)
set final_low = "$&final_low"
alter vbase dc=1.6
op
let final_high = v(samp) - v(samn)
set final_high = "$&final_high"
alter vbase dc=0
echo "$final_high $final_low" > finals.txt

run
let vid = v(inp) - v(inn)
let vod = v(samp) - v(samn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vid vod

* follower node P must be quiet once the output has settled
meas tran pn_rise pp v(xdut.xamp.xauxn.p) from=400n to=598n
meas tran pn_fall pp v(xdut.xamp.xauxn.p) from=900n to=1098n
meas tran pp_rise pp v(xdut.xamp.xauxp.p) from=400n to=598n
meas tran pp_fall pp v(xdut.xamp.xauxp.p) from=900n to=1098n
let aux_n_p_ring_mv = max(pn_rise, pn_fall) * 1000
let aux_p_p_ring_mv = max(pp_rise, pp_fall) * 1000
echo "aux_n_p_ring_mv = $&aux_n_p_ring_mv"
echo "aux_p_p_ring_mv = $&aux_p_p_ring_mv"
.endc
.end
