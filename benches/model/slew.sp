driver output slope after a 2 V differential step, for the model's slew limit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* a step larger than full scale keeps the amplifier in slew for the middle of the edge
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vstep dif 0 pwl(0 -1 50n -1 51n 1 300n 1 301n -1)
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 0.1n 550n 0 0.5n

.control
save v(inp) v(inn) v(samp) v(samn)
run
let vid = v(inp) - v(inn)
let vod = v(samp) - v(samn)
set wr_singlescale
set wr_vecnames
wrdata slew.txt vid vod
.endc
.end
