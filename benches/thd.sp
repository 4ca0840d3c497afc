distortion of the driver at 100 kHz and 1.6 Vpp differential
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc
.option reltol=1e-5 method=gear

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* bridge source, 0.8 V peak differential about vdd/2
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vdif dif 0 sin(0 0.8 100k)
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* the first period settles, the fit takes the last seven
.tran 10n 80u 0 10n

.control
run
let vod = v(samp) - v(samn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vod
.endc
.end
