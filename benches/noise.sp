noise of the driver with its feedback resistors
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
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

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
* the trailing 1 keeps every device's own contribution in the noise plots
* total from 1 kHz to 100 MHz
noise v(samp,samn) vdif dec 20 1k 100meg 1
setplot noise2
let vout_uv = onoise_total * 1e6
echo "vout_uv = $&vout_uv"

* Rin and Rf of both sides, four res_high_po units each
let feedback_sq = 0
foreach unit rinp1 rinp2 rinp3 rinp4 rfp1 rfp2 rfp3 rfp4 rinn1 rinn2 rinn3 rinn4 rfn1 rfn2 rfn3 rfn4
  let feedback_sq = feedback_sq + onoise_total_r.xdut.xfeedback.x{$unit}.x0.rbody^2
  let feedback_sq = feedback_sq + onoise_total_r.xdut.xfeedback.x{$unit}.x0.rhead^2
end

* source and sampling resistors of the testbench
let bench_sq = onoise_total_rsp^2 + onoise_total_rsn^2 + onoise_total_rswp^2 + onoise_total_rswn^2 + onoise_total_rocm^2

let amplifier_sq = onoise_total^2 - feedback_sq - bench_sq
let vout_feedback_uv = sqrt(feedback_sq) * 1e6
let vout_amplifier_uv = sqrt(amplifier_sq) * 1e6
let vout_bench_uv = sqrt(bench_sq) * 1e6
echo "vout_feedback_uv = $&vout_feedback_uv"
echo "vout_amplifier_uv = $&vout_amplifier_uv"
echo "vout_bench_uv = $&vout_bench_uv"

* density at 100 kHz from a one-point sweep, since meas does not read noise plots
noise v(samp,samn) vdif lin 1 100k 100k 1
setplot noise3
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"

* shares referred to the input by the bench's own gain at 100 kHz
let to_input = inoise_spectrum / onoise_spectrum
let feedback_sq = 0
foreach unit rinp1 rinp2 rinp3 rinp4 rfp1 rfp2 rfp3 rfp4 rinn1 rinn2 rinn3 rinn4 rfn1 rfn2 rfn3 rfn4
  let feedback_sq = feedback_sq + onoise_r.xdut.xfeedback.x{$unit}.x0.rbody^2
  let feedback_sq = feedback_sq + onoise_r.xdut.xfeedback.x{$unit}.x0.rhead^2
end
let bench_sq = onoise_rsp^2 + onoise_rsn^2 + onoise_rswp^2 + onoise_rswn^2 + onoise_rocm^2
let amplifier_sq = onoise_spectrum^2 - feedback_sq - bench_sq
let vn_feedback_nv = sqrt(feedback_sq) * to_input * 1e9
let vn_amplifier_nv = sqrt(amplifier_sq) * to_input * 1e9
let vn_bench_nv = sqrt(bench_sq) * to_input * 1e9
echo "vn_feedback_nv = $&vn_feedback_nv"
echo "vn_amplifier_nv = $&vn_amplifier_nv"
echo "vn_bench_nv = $&vn_bench_nv"
.endc
.end
