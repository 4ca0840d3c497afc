offset of the driver at the trim DAC's reset code, the weight of each bit, the range, and the drift of a part trimmed at 27 C
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/nodesets.inc

* the weights are differences of tens of uV at the output, and at the default reltol of 1e-3 one
* op of a sample at ss_cold converged 200 uV away from its neighbours
.option reltol=1e-5 vntol=1e-8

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

* reset code: t9, t5, t2 and t_half high
vt0 t0_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 {vdd}
vt3 t3_src 0 0
vt4 t4_src 0 0
vt5 t5_src 0 {vdd}
vt6 t6_src 0 0
vt7 t7_src 0 0
vt8 t8_src 0 0
vt9 t9_src 0 {vdd}
vt_half t_half_src 0 {vdd}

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
rtrim_t_half t_half_src trim_t_half 1k

* sense pins idle
vsense_low sense_low 0 0
rtrim_on sense_low trim_on 1k
rtrim_chop sense_low chop 1k
rtrim_integrate sense_low integrate 1k
rtrim_latch sense_low latch 1k
cdecision decision 0 5f
rdecision decision 0 10meg

* a second DAC with its own bias, powered down, on its own supply; its M pins sit at the supply
* as the input stage's do in power-down, and every pin is high
vdd_off vdd_off 0 {vdd}
vdac_off vdd_off dac_supply 0
vmp_off vdd_off mp_off 0
vmn_off vdd_off mn_off 0
xbias_off vdd_off 0 0 nbias_off pbias_off ncas_off pcas_off vref_hi_off vref_lo_off vbn_off vpre_off naux_off paux_off bias
xdac_off dac_supply 0 mp_off mn_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off 0 pbias_off vref_lo_off trim_dac
rt_off vdd_off t_off 1k

.control
* klu at 27 C, where it runs these ops in about a third of sparse's time; at ss_cold the first op
* under klu fell through gmin and source stepping to the transient op, where sparse converged
* directly, so the corners of -40 C and 125 C keep sparse
if $temp = 27
  option klu
end

* the driver's gain is -1, so its input offset is minus the output offset; a bit's weight is the
* offset with its pin low minus the offset with it high
op
let vhigh = v(vdd)
set vhigh = $&vhigh
let now = -(v(outp) - v(outn))
set reset = $&now

* each pin toggled from the reset code; at a corner of 27 C these are the weights of the trim too
foreach pin t0 t1 t3 t4 t6 t7 t8
  alter v$pin dc = $vhigh
  op
  let now = ($reset) + (v(outp) - v(outn))
  set weight_$pin = $&now
  set warm_$pin = $&now
  alter v$pin dc = 0
end
foreach pin t2 t5 t9 t_half
  alter v$pin dc = 0
  op
  let now = -(v(outp) - v(outn)) - ($reset)
  set weight_$pin = $&now
  set warm_$pin = $&now
  alter v$pin dc = $vhigh
end

* both ends of the range
foreach pin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half
  alter v$pin dc = 0
end
op
let now = -(v(outp) - v(outn)) - ($reset)
set range_low = $&now
foreach pin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half
  alter v$pin dc = $vhigh
end
op
let now = ($reset) + (v(outp) - v(outn))
set range_high = $&now

* back to the reset code
foreach pin t0 t1 t3 t4 t6 t7 t8
  alter v$pin dc = 0
end

* weights of the search bits for the resolution and margin, which the post script sorts out
echo "t0 $weight_t0" > weights.txt
echo "t1 $weight_t1" >> weights.txt
echo "t2 $weight_t2" >> weights.txt
echo "t3 $weight_t3" >> weights.txt
echo "t4 $weight_t4" >> weights.txt
echo "t5 $weight_t5" >> weights.txt
echo "t6 $weight_t6" >> weights.txt
echo "t7 $weight_t7" >> weights.txt
echo "t8 $weight_t8" >> weights.txt
echo "t9 $weight_t9" >> weights.txt

let value = ($reset) * 1e6
echo "trim_reset_uv = $&value"
let value = ($weight_t0) * 1e6
echo "trim_lsb_uv = $&value"
echo "trim_weight_t0_uv = $&value"
let value = ($weight_t1) * 1e6
echo "trim_weight_t1_uv = $&value"
let value = ($weight_t2) * 1e6
echo "trim_weight_t2_uv = $&value"
let value = ($weight_t3) * 1e6
echo "trim_weight_t3_uv = $&value"
let value = ($weight_t4) * 1e6
echo "trim_weight_t4_uv = $&value"
let value = ($weight_t5) * 1e6
echo "trim_weight_t5_uv = $&value"
let value = ($weight_t6) * 1e6
echo "trim_weight_t6_uv = $&value"
let value = ($weight_t7) * 1e6
echo "trim_weight_t7_uv = $&value"
let value = ($weight_t8) * 1e6
echo "trim_weight_t8_uv = $&value"
let value = ($weight_t9) * 1e6
echo "trim_weight_t9_uv = $&value"
let value = ($weight_t_half) * 1e6
echo "trim_weight_half_uv = $&value"
let low = ($range_low) * 1e3
let high = ($range_high) * 1e3
let range = low
if high < low
  let range = high
end
echo "trim_range_low_mv = $&low"
echo "trim_range_high_mv = $&high"
echo "trim_range_mv = $&range"

* trim at 27 C: the weights at 27 C, then the code of the ten search bits whose level, from
* those weights, is nearest zero, with t_half high as the search leaves it
if $temp <> 27
  option temp = 27
  op
  let now = -(v(outp) - v(outn))
  set reset = $&now
  foreach pin t0 t1 t3 t4 t6 t7 t8
    alter v$pin dc = $vhigh
    op
    let now = ($reset) + (v(outp) - v(outn))
    set warm_$pin = $&now
    alter v$pin dc = 0
  end
  foreach pin t2 t5 t9
    alter v$pin dc = 0
    op
    let now = -(v(outp) - v(outn)) - ($reset)
    set warm_$pin = $&now
    alter v$pin dc = $vhigh
  end
end
option temp = 27
let code = vector(1024)
let level = ($reset) + ($warm_t2) + ($warm_t5) + ($warm_t9)
let level = level - ($warm_t0) * (floor(code / 1) - 2 * floor(code / 2))
let level = level - ($warm_t1) * (floor(code / 2) - 2 * floor(code / 4))
let level = level - ($warm_t2) * (floor(code / 4) - 2 * floor(code / 8))
let level = level - ($warm_t3) * (floor(code / 8) - 2 * floor(code / 16))
let level = level - ($warm_t4) * (floor(code / 16) - 2 * floor(code / 32))
let level = level - ($warm_t5) * (floor(code / 32) - 2 * floor(code / 64))
let level = level - ($warm_t6) * (floor(code / 64) - 2 * floor(code / 128))
let level = level - ($warm_t7) * (floor(code / 128) - 2 * floor(code / 256))
let level = level - ($warm_t8) * (floor(code / 256) - 2 * floor(code / 512))
let level = level - ($warm_t9) * (floor(code / 512) - 2 * floor(code / 1024))
let nearest = vecmin(abs(level))
let best = vecmax(code * (abs(level) le nearest))
let divisor = 1
foreach pin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
  let bit = (floor(best / divisor) - 2 * floor(best / (2 * divisor))) * $vhigh
  set bit = $&bit
  alter v$pin dc = $bit
  let divisor = divisor * 2
end
echo "trim_code = $&best"
op
let now = -(v(outp) - v(outn))
set trimmed = $&now
let value = now * 1e6
echo "trim_residual_uv = $&value"

* at 1.8 V the op at -40 C ends in ngspice's transient fallback, because the nodesets of that
* supply are warm; a temperature sweep from 27 C read the same offset within 0.2 uV
option temp = -40
op
let drift = (-(v(outp) - v(outn)) - ($trimmed)) * 1e6
echo "trim_drift_cold_uv = $&drift"

* the powered-down DAC is read at 125 C at every corner, as the power-down row is
option temp = 125
op
let drift = (-(v(outp) - v(outn)) - ($trimmed)) * 1e6
echo "trim_drift_hot_uv = $&drift"
let trim_dac_off_ua = (i(vdac_off) + i(vmp_off) + i(vmn_off)) * 1e6
echo "trim_dac_off_ua = $&trim_dac_off_ua"
.endc
.end
