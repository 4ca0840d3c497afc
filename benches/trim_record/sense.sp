threshold of the sense cell at the pins, chop started low as the trim logic starts it, for the trim record
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param d = 62.5u

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
xbias vdd 0 pon nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias
cw_nbias nbias 0 20f
cw_pbias pbias 0 20f

* summing nodes through Rin || Rf, +d for the first decision and -d for the second
vsp sp_src 0 pwl(0 {vdd/2 + d/2} 2220n {vdd/2 + d/2} 2221n {vdd/2 - d/2})
vsn sn_src 0 pwl(0 {vdd/2 - d/2} 2220n {vdd/2 - d/2} 2221n {vdd/2 + d/2})
rsp sp_src sp 10k
rsn sn_src sn 10k

* the logic's timing at 50 MHz: trim_on at 100 ns; each decision settles 640 ns, resets 160 ns,
* integrates 1280 ns (4 chop periods) and latches 40 ns
vtrim_on trim_on_src 0 pwl(0 0 100n 0 100.5n {vdd})
vintegrate integrate_src 0 pulse(0 {vdd} 900n 0.5n 0.5n 1279.5n 2120n 2)
vlatch latch_src 0 pulse(0 {vdd} 2180n 0.5n 0.5n 39.5n 2120n 2)
vchop_first chop_next 0 pulse(0 {vdd} 1060n 0.5n 0.5n 159.5n 320n 4)
vchop_second chop_src chop_next pulse(0 {vdd} 3180n 0.5n 0.5n 159.5n 320n 4)
rtrim_on trim_on_src trim_on 1k
rintegrate integrate_src integrate 1k
rlatch latch_src latch 1k
rchop chop_src chop 1k

xsense vdd 0 sp sn chop integrate latch trim_on decision nbias pbias trim_sense
cdecision decision 0 5f

.control
save v(xsense.x) v(xsense.y)
tran 0.5n 4400n
meas tran x_plus find v(xsense.x) at=2179.5n
meas tran y_plus find v(xsense.y) at=2179.5n
meas tran x_minus find v(xsense.x) at=4299.5n
meas tran y_minus find v(xsense.y) at=4299.5n

* zero crossing of the integrator between -d and +d, at the pins
let vxy_plus = x_plus - y_plus
let vxy_minus = x_minus - y_minus
let threshold = -62.5e-6 * (vxy_plus + vxy_minus) / (vxy_plus - vxy_minus)
echo "threshold_v = $&threshold"
.endc
.end
