offset of the driver with its inputs shorted at vdd/2
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc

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

.control
op
* the driver's gain is -1, so its input-referred offset is minus the output offset
let vos_mv = -(v(outp) - v(outn)) * 1000
let o1_mv = (v(xdut.xamp.o1p) - v(xdut.xamp.o1n)) * 1000
echo "vos_mv = $&vos_mv"
echo "o1_diff_mv = $&o1_mv"
.endc
.end
