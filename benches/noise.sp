noise of the driver with its feedback resistors
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/nodesets.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vdif dif 0 dc 0 ac 1
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
* total from 1 kHz to 100 MHz
noise v(samp,samn) vdif dec 20 1k 100meg
setplot noise2
let vout_uv = onoise_total * 1e6
echo "vout_uv = $&vout_uv"

* density at 100 kHz from a one-point sweep, since meas does not read noise plots
noise v(samp,samn) vdif lin 1 100k 100k
setplot noise3
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
