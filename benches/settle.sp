settling of the driver after a 1.6 V differential step in both directions
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* bridge source: common mode at vdd/2, -0.8 V to +0.8 V at 100 ns and back at 600 ns, 1 ns edges
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vdif dif 0 pwl(0 -0.8 100n -0.8 101n 0.8 600n 0.8 601n -0.8)
rsp src_p inp 100
rsn src_n inn 100

* converter's common-mode reference through its own impedance
vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre driver

* sampling switch and capacitor per side
rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 0.1n 1100n 0 0.2n

.control
run
let vod = v(samp) - v(samn)
let vid = v(inp) - v(inn)
meas tran vid_lo find vid at=99n
meas tran vid_hi find vid at=599n
meas tran vod_hi find vod at=598n
meas tran vod_lo find vod at=1098n
let step_v = vid_hi - vid_lo
echo "step_v = $&step_v"
echo "vod_after_rise_v = $&vod_hi"
echo "vod_after_fall_v = $&vod_lo"

* 0.05 % of the 1.6 V step
let band = 0.8e-3
let err_r = abs(vod - vod_hi)
let err_f = abs(vod - vod_lo)
meas tran t_r when err_r=0.8e-3 cross=last from=100.5n to=598n
meas tran t_f when err_f=0.8e-3 cross=last from=600.5n to=1098n
let settle_rise_ns = (t_r - 100.5e-9) * 1e9
let settle_fall_ns = (t_f - 600.5e-9) * 1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end
echo "settle_ns = $&settle_ns"
.endc
.end
