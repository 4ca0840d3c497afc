supply current of the driver, enabled and then powered down
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc

vdd vdd 0 {vdd}
vpre pre 0 0

* power_on high for 4 us, low from 4 us; logic edges of 1 ns through the pin resistance
vpon pon_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rpon pon_src pon 100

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

.tran 2n 8u 0 20n

.control
run
let isupply = -i(vdd)
meas tran iq avg isupply from=3u to=4u
meas tran ipd avg isupply from=7u to=8u
let iq_ua = iq * 1e6
let ipd_ua = ipd * 1e6
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
