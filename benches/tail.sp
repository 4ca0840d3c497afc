slow tail after a 1.6 V differential step, held 10 us, against the recovery of the MON gates
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* one step from -0.8 V to +0.8 V at 100 ns, 1 ns edge
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vbase dif step 0
vstep step 0 pwl(0 -0.8 100n -0.8 101n 0.8)
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 1n 10100n 0 2n

.control
* final values from the DC solution at the high input level
alter vbase dc=1.6
op
let final_out = v(samp) - v(samn)
let final_gate = v(xdut.xamp.xoutput.gnp) - v(xdut.xamp.vbn)
set final_out = "$&final_out"
set final_gate = "$&final_gate"
alter vbase dc=0

run
let out_error = (v(samp) - v(samn) - $final_out) * 1000
let gate_error = (v(xdut.xamp.xoutput.gnp) - v(xdut.xamp.vbn) - $final_gate) * 1000
meas tran out_0u3 find out_error at=400n
meas tran out_1u find out_error at=1100n
meas tran out_4u find out_error at=4100n
meas tran out_8u find out_error at=8100n
meas tran gate_1u find gate_error at=1100n
meas tran gate_4u find gate_error at=4100n

* time constants of the output tail and of the MON gate's recovery through Rlarge
let tail_tau_us = 3 / ln(out_1u / out_4u)
let gate_tau_us = 3 / ln(gate_1u / gate_4u)
echo "tail_0u3_mv = $&out_0u3"
echo "tail_1u_mv = $&out_1u"
echo "tail_4u_mv = $&out_4u"
echo "tail_8u_mv = $&out_8u"
echo "gate_1u_mv = $&gate_1u"
echo "tail_tau_us = $&tail_tau_us"
echo "gate_tau_us = $&gate_tau_us"
.endc
.end
