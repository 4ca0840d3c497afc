driver settling after a 1.6 V differential step in both directions, for the model's agreement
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

* bridge source about vdd/2, -0.8 V to +0.8 V at 10 ns and back at 510 ns, 1 ns edges
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vbase dif step 0
vstep step 0 pwl(0 -0.8 10n -0.8 11n 0.8 510n 0.8 511n -0.8)
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 0.1n 1010n 0 0.2n

.control
* final values from the DC solution at either input level, as the settle bench takes them
op
let final_low = v(samp) - v(samn)
set final_low = "$&final_low"
alter vbase dc=1.6
op
let final_high = v(samp) - v(samn)
set final_high = "$&final_high"
alter vbase dc=0
echo "$final_high $final_low" > step_finals.txt

save v(inp) v(inn) v(samp) v(samn)
run
let vid = v(inp) - v(inn)
let vod = v(samp) - v(samn)
set wr_singlescale
set wr_vecnames
wrdata step.txt vid vod
.endc
.end
