offset of the driver over every trim code, its carries, and the drift of a part trimmed at 27 C
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/nodesets.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* the code is a voltage that the control block steps; each pin takes its bit at logic levels
vcode code 0 256
vt0 t0_src 0 0
bt1 t1_src 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt2 t2_src 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt3 t3_src 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt4 t4_src 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt5 t5_src 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt6 t6_src 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bt7 t7_src 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bt8 t8_src 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bt9 t9_src 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))

* logic levels through the output resistance of a standard cell
rtrim_t0 t0_src trim_t0 1k
rtrim_t1 t1_src trim_t1 1k
rtrim_t2 t2_src trim_t2 1k
rtrim_t3 t3_src trim_t3 1k
rtrim_t4 t4_src trim_t4 1k
rtrim_t5 t5_src trim_t5 1k
rtrim_t6 t6_src trim_t6 1k
rtrim_t7 t7_src trim_t7 1k
rtrim_t8 t8_src trim_t8 1k
rtrim_t9 t9_src trim_t9 1k

* sense pins idle
vsense_low sense_low 0 0
rtrim_on sense_low trim_on 1k
rtrim_chop sense_low chop 1k
rtrim_integrate sense_low integrate 1k
rtrim_latch sense_low latch 1k
cdecision decision 0 5f
rdecision decision 0 10meg

* a second DAC with its own bias, powered down, on its own supply; its M pins sit at the supply
* as the input stage's do in power-down, and its code is full scale
vdd_off vdd_off 0 {vdd}
vdac_off vdd_off dac_supply 0
vmp_off vdd_off mp_off 0
vmn_off vdd_off mn_off 0
xbias_off vdd_off 0 0 nbias_off pbias_off ncas_off pcas_off vref_hi_off vref_lo_off vbn_off vpre_off naux_off paux_off bias
xdac_off dac_supply 0 mp_off mn_off t0_off t0_off t0_off t0_off t0_off t0_off t0_off t0_off t0_off t0_off 0 pbias_off vref_lo_off trim_dac
rt0_off vdd_off t0_off 1k

.control
* offset at each code that the figures need, t0 low; the driver's gain is -1, so its input offset
* is minus the output offset
* an op that ends in ngspice's transient fallback leaves the DAC's slow gate line short of its
* value, so every change of temperature is followed by a second op from the first one's point
op
op
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 257 511 )
foreach code $codes
  alter vcode dc = $code
  op
  let now = -(v(outp) - v(outn))
  set vos_$code = $&now
end
let vhigh = v(vdd)
set vhigh = $&vhigh

* t0 at mid-scale
alter vcode dc = 256
alter vt0 dc = $vhigh
op
let now = -(v(outp) - v(outn))
set vos_t0 = $&now
alter vt0 dc = 0

let codes = vector(19)
let vos = vector(19)
let codes[0] = 0
let vos[0] = $vos_0
let codes[1] = 1
let vos[1] = $vos_1
let codes[2] = 2
let vos[2] = $vos_2
let codes[3] = 3
let vos[3] = $vos_3
let codes[4] = 4
let vos[4] = $vos_4
let codes[5] = 7
let vos[5] = $vos_7
let codes[6] = 8
let vos[6] = $vos_8
let codes[7] = 15
let vos[7] = $vos_15
let codes[8] = 16
let vos[8] = $vos_16
let codes[9] = 31
let vos[9] = $vos_31
let codes[10] = 32
let vos[10] = $vos_32
let codes[11] = 63
let vos[11] = $vos_63
let codes[12] = 64
let vos[12] = $vos_64
let codes[13] = 127
let vos[13] = $vos_127
let codes[14] = 128
let vos[14] = $vos_128
let codes[15] = 255
let vos[15] = $vos_255
let codes[16] = 256
let vos[16] = $vos_256
let codes[17] = 257
let vos[17] = $vos_257
let codes[18] = 511
let vos[18] = $vos_511
let weight = (vos[0] - vos[18]) / 511
let above = vos[0] - vos[16]
let below = vos[16] - vos[18]
let range = above
if below < above
  let range = below
end

* largest mean step per code between neighbouring codes of the list, the major carries among them
let steps = (vos[0,17] - vos[1,18]) / (codes[1,18] - codes[0,17])
let lsb = vecmax(steps)
let carry = (($vos_1) - ($vos_2)) / weight
set carry_2 = $&carry
let carry = (($vos_3) - ($vos_4)) / weight
set carry_4 = $&carry
let carry = (($vos_7) - ($vos_8)) / weight
set carry_8 = $&carry
let carry = (($vos_15) - ($vos_16)) / weight
set carry_16 = $&carry
let carry = (($vos_31) - ($vos_32)) / weight
set carry_32 = $&carry
let carry = (($vos_63) - ($vos_64)) / weight
set carry_64 = $&carry
let carry = (($vos_127) - ($vos_128)) / weight
set carry_128 = $&carry
let carry = (($vos_255) - ($vos_256)) / weight
set carry_256 = $&carry
let carries = vector(8)
let carries[0] = $carry_2
let carries[1] = $carry_4
let carries[2] = $carry_8
let carries[3] = $carry_16
let carries[4] = $carry_32
let carries[5] = $carry_64
let carries[6] = $carry_128
let carries[7] = $carry_256
let binary_carry = vecmin(carries)
let t0_step = (($vos_256) - ($vos_t0)) / weight
let carry_step = binary_carry
if t0_step < carry_step
  let carry_step = t0_step
end

let trim_range_mv = range * 1e3
let trim_lsb_uv = lsb * 1e6
let dac_weight_uv = weight * 1e6
let trim_mid_uv = vos[16] * 1e6
echo "trim_range_mv = $&trim_range_mv"
echo "trim_lsb_uv = $&trim_lsb_uv"
echo "dac_weight_uv = $&dac_weight_uv"
echo "trim_carry_step_lsb = $&carry_step"
echo "trim_binary_carry_lsb = $&binary_carry"
echo "trim_t0_step_lsb = $&t0_step"
echo "trim_mid_uv = $&trim_mid_uv"

* trim at 27 C: the code nearest zero from the weight at 27 C, then the best of it and its neighbours
option temp = 27
op
foreach code 0 256 511
  alter vcode dc = $code
  op
  let now = -(v(outp) - v(outn))
  set warm_$code = $&now
end
let guess = floor(256 + ($warm_256) / ((($warm_0) - ($warm_511)) / 511) + 0.5)
if guess < 1
  let guess = 1
end
if guess > 510
  let guess = 510
end
let below = guess - 1
let above = guess + 1
set guess = $&guess
set below = $&below
set above = $&above
set best_code = $guess
set best = 1
foreach code $below $guess $above
  alter vcode dc = $code
  op
  let now = -(v(outp) - v(outn))
  if abs(now) < abs(($best))
    set best = $&now
    set best_code = $code
  end
end
alter vcode dc = $best_code
echo "trim_code = $best_code"
let trim_residual_uv = ($best) * 1e6
echo "trim_residual_uv = $&trim_residual_uv"

option temp = -40
op
op
let drift = (-(v(outp) - v(outn)) - ($best)) * 1e6
echo "trim_drift_cold_uv = $&drift"

* the powered-down DAC is read at 125 C at every corner, as the power-down row is
option temp = 125
op
op
let drift = (-(v(outp) - v(outn)) - ($best)) * 1e6
echo "trim_drift_hot_uv = $&drift"
let trim_dac_off_ua = (i(vdac_off) + i(vmp_off) + i(vmn_off)) * 1e6
echo "trim_dac_off_ua = $&trim_dac_off_ua"
.endc
.end
