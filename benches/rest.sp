driver at rest for 10 us, inputs at vdd/2, every node voltage written at the end
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.option method=gear

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* ten Rlarge Cbat time constants, points kept only over the last 100 ns
.tran 10n 10u 9.9u 10n

.control
run
set filetype=ascii
write rest.raw
let vod_mv = (v(outp) - v(outn))[length(time) - 1] * 1000
echo "rest_vod_mv = $&vod_mv"
.endc
.end
