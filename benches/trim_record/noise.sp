noise of the summing nodes at the chop frequency, which every trim decision integrates
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vdif dif 0 0 ac 1
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
* one point at fchop = 50 MHz / 16, since meas does not read noise plots
noise v(xdut.sp,xdut.sn) vdif lin 1 3.125meg 3.125meg
setplot noise1
let pins_density = onoise_spectrum
echo "pins_density_v = $&pins_density"
.endc
.end
