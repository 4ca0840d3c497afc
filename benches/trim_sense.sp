trim_sense alone: off-state leakage and current, two decisions in each chop order, noise
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_sense.spice

* d = 62.5 uV at the pins is 2 LSB at the driver's input; start = 1 starts the chop high
.param d = 62.5u
.csparam step = {d}
.param start = 0
.param power = 1
.param noise_state = 0

vdd vdd 0 {vdd}
vsupply vdd vdd_sense 0

vpon pon 0 {power * vdd}
xbias vdd 0 pon nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias
cw_nbias nbias 0 20f
cw_pbias pbias 0 20f

* summing nodes through Rin || Rf, +d for the first decision and -d for the second
vsp sp_base 0 pwl(0 {vdd/2 + d/2} 2220n {vdd/2 + d/2} 2221n {vdd/2 - d/2}) dc {vdd/2 + d/2}
vsn sn_base 0 pwl(0 {vdd/2 - d/2} 2220n {vdd/2 - d/2} 2221n {vdd/2 + d/2}) dc {vdd/2 - d/2}
esp sp_src sp_base dif 0 0.5
esn sn_src sn_base dif 0 -0.5
vdif dif 0 dc 0 ac 1
rsp sp_src sp_r 10k
rsn sn_src sn_r 10k
vleak_p sp_r sp 0
vleak_n sn_r sn 0

* logic timing at 50 MHz: trim_on at 100 ns; each decision settles 640 ns, resets 160 ns,
* integrates 1280 ns (4 chop periods) and latches 40 ns; the second starts at 2220 ns
vtrim_on trim_on_src 0 dc {noise_state * vdd} pwl(0 0 100n 0 100.5n {vdd})
vintegrate integrate_src 0 pulse(0 {vdd} 900n 0.5n 0.5n 1279.5n 2120n 2)
vlatch latch_src 0 pulse(0 {vdd} 2180n 0.5n 0.5n 39.5n 2120n 2)
vchop_base chop_mid 0 {start * vdd}
vchop_first chop_next chop_mid pulse(0 {(1 - 2 * start) * vdd} 1060n 0.5n 0.5n 159.5n 320n 4)
vchop_second chop_src chop_next pulse(0 {(1 - 2 * start) * vdd} 3180n 0.5n 0.5n 159.5n 320n 4)
rtrim_on trim_on_src trim_on 1k
rintegrate integrate_src integrate 1k
rlatch latch_src latch 1k
rchop chop_src chop 1k

xdut vdd_sense 0 sp sn chop integrate latch trim_on decision nbias pbias trim_sense
cdecision decision 0 5f

.control
save v(decision) v(xdut.x) v(xdut.y) i(vsupply) i(vleak_p) i(vleak_n)

* trim_on low, powered and powered down; results are kept in shell variables, because each
* analysis opens a plot of its own
op
let leak_difference = abs(i(vleak_p) - i(vleak_n))
let idle_ua = i(vsupply) * 1e6
set leak_difference = "$&leak_difference"
set idle_ua = "$&idle_ua"
alterparam power = 0
reset
op
let powerdown_ua = i(vsupply) * 1e6
set powerdown_ua = "$&powerdown_ua"
alterparam power = 1
reset

* chop sequence started low (0), then started high (1)
foreach order 0 1
  if $order = 1
    alterparam start = 1
    reset
  end
  tran 0.5n 4400n
  meas tran x_plus find v(xdut.x) at=2179.5n
  meas tran y_plus find v(xdut.y) at=2179.5n
  meas tran x_minus find v(xdut.x) at=4299.5n
  meas tran y_minus find v(xdut.y) at=4299.5n
  meas tran early_plus find v(decision) at=2200n
  meas tran late_plus find v(decision) at=4299n
  meas tran early_minus find v(decision) at=4320n
  meas tran late_minus find v(decision) at=4399n
  meas tran isense avg i(vsupply) from=900n to=2180n

  * +d must read 1 and -d must read 0, from 20 ns after latch to the next latch
  let half = vdd / 2
  let wrong = 0
  if early_plus < half
    let wrong = wrong + 1
  else
    if late_plus < half
      let wrong = wrong + 1
    end
  end
  if early_minus > half
    let wrong = wrong + 1
  else
    if late_minus > half
      let wrong = wrong + 1
    end
  end

  * zero crossing of the integrator between -d and +d
  let vxy_plus = x_plus - y_plus
  let vxy_minus = x_minus - y_minus
  let threshold = -step * (vxy_plus + vxy_minus) / (vxy_plus - vxy_minus)
  let gain = (vxy_plus - vxy_minus) / (2 * step)
  set wrong_{$order} = "$&wrong"
  set threshold_{$order} = "$&threshold"
  set gain_{$order} = "$&gain"
  set isense_{$order} = "$&isense"
end

* preamplifier noise in the reset state with chop low, where the input chopper is direct and
* the auto-zero sinks are diodes; referring to the input divides out their load.
* the output chopper brings the preamplifier's noise at the odd harmonics n of the chop
* frequency down to the integrator with weights 8 / (pi n)^2, which sum to one. flicker noise
* is read where the demodulator takes it, at those harmonics, and what lies below the chop
* frequency is moved up by the input chopper. n = 1 to 9 hold 96% of the weight, and the rest
* is taken at the ninth harmonic's density
alterparam noise_state = 1
alterparam start = 0
reset
set density_sq = 0
set weight_sum = 0
foreach harmonic 1 3 5 7 9
  let frequency = 50e6 / 16 * $harmonic
  noise v(xdut.c, xdut.d) vdif lin 1 $&frequency $&frequency 1
  let refer = inoise_spectrum / onoise_spectrum
  let bench_sq = (onoise_rsp^2 + onoise_rsn^2) * refer^2
  let preamp_sq = inoise_spectrum^2 - bench_sq
  let weight = 8 / (pi * $harmonic)^2
  let density_sq = $density_sq + weight * preamp_sq
  let weight_sum = $weight_sum + weight
  set density_sq = "$&density_sq"
  set weight_sum = "$&weight_sum"
  set preamp_sq_{$harmonic} = "$&preamp_sq"
end

let attach_offset_uv = $leak_difference * 20e3 * 1e6
let sense_idle_ua = $idle_ua
let sense_powerdown_ua = $powerdown_ua
let sense_off_ua = max($idle_ua, $powerdown_ua)
let sense_on_ua = ($isense_0 + $isense_1) / 2 * 1e6
let decisions_wrong = $wrong_0 + $wrong_1

* thresholds and noise are doubled to the driver's input
let threshold_low_uv = 2e6 * $threshold_0
let threshold_high_uv = 2e6 * $threshold_1
let threshold_mean_uv = (threshold_low_uv + threshold_high_uv) / 2
let threshold_uv = max(abs(threshold_low_uv), abs(threshold_high_uv))
let integrator_gain = min($gain_0, $gain_1)

let density_sq = $density_sq + (1 - $weight_sum) * $preamp_sq_9
let preamp_noise_nv = sqrt($preamp_sq_1) * 1e9
let preamp_effective_nv = sqrt(density_sq) * 1e9
* integrate and dump over 1.28 us, noise bandwidth 1 / (2 T)
let decision_noise_uv = 2 * sqrt(density_sq / (2 * 1.28e-6)) * 1e6

echo "attach_offset_uv = $&attach_offset_uv"
echo "sense_idle_ua = $&sense_idle_ua"
echo "sense_powerdown_ua = $&sense_powerdown_ua"
echo "sense_off_ua = $&sense_off_ua"
echo "sense_on_ua = $&sense_on_ua"
echo "integrator_gain = $&integrator_gain"
echo "threshold_low_uv = $&threshold_low_uv"
echo "threshold_high_uv = $&threshold_high_uv"
echo "threshold_mean_uv = $&threshold_mean_uv"
echo "threshold_uv = $&threshold_uv"
echo "decisions_wrong = $&decisions_wrong"
echo "preamp_noise_nv = $&preamp_noise_nv"
echo "preamp_effective_nv = $&preamp_effective_nv"
echo "decision_noise_uv = $&decision_noise_uv"
.endc
.end
