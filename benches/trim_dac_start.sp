trim DAC current with every pin high after power_on rises from power-down
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_dac.spice

vdd vdd 0 {vdd}
vpon_src pon_src 0 pwl(0 0 100n 0 101n {vdd})
rpon pon_src power_on 1k

xbias vdd 0 power_on nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias

* gate loads of the other blocks, as in the startup testbench
cnbias nbias 0 1p
cpbias pbias vdd 500f
cncas ncas 0 300f
cpcas pcas vdd 300f
cvref_hi vref_hi vdd 200f
cvref_lo vref_lo 0 200f
cvbn vbn 0 100f
cvpre vpre vdd 200f
cnaux naux 0 300f
cpaux paux vdd 300f

* M nodes held at their operating point from the rest testbench
* the level at 1.62 V and 125 C is the one at ff_hot, and serves ss_hot too
bm m_level 0 v = {vdd} > 1.89 ? 0.751 : {vdd} > 1.71 ? 0.655 : temper > 50 ? 0.591 : 0.388
vimp m_level m_p 0
vimn m_level m_n 0

* every pin high, at logic levels
vcode code_src 0 {vdd}
rcode code_src code 1k

xdac vdd 0 m_p m_n code code code code code code code code code code code power_on pbias vref_lo trim_dac

.control
op
let high = v(vdd)
set high = $&high
alter @vpon_src[pwl] = [ 0 $high 1 $high ]
op
let final = i(vimn) - i(vimp)
let gate = v(xdac.gate)
echo "start_final_gate_v = $&gate"
let gate_swing = v(vdd) - gate
set gate_swing = $&gate_swing
set final = $&final
alter @vpon_src[pwl] = [ 0 0 100n 0 101n $high 1 $high ]

* gear, because trapezoidal integration left every other point of the probe currents 0.4 uA off
* at tt; a step of at most 0.5 ns, because at 2 ns the stacked sources kept a numerical tail of
* a few percent for microseconds
save i(vimp) i(vimn) v(power_on) v(xdac.gate) v(xdac.casg)
option method = gear
tran 0.5n 6u 0 0.5n
let current = i(vimn) - i(vimp)
let final = $final
let tran_end = current[length(current) - 1]
let error = 100 * abs(current - final) / abs(final)
let after = time - 100n
* errors 1.2, 2 and 3 us after the power_on edge
meas tran at_1u2 find error at=1.3u
meas tran at_2u find error at=2.1u
meas tran at_3u find error at=3.1u
* last time outside each band, from the power_on edge
let outside = error gt 1
let t_last = vecmax(after * outside)
let start_1pct_us = t_last * 1e6
let outside = error gt 0.1
let t_last = vecmax(after * outside)
let start_0p1pct_us = t_last * 1e6
* large-signal charge of the gate line, from 10% to 99% of its swing
let gate_swing = $gate_swing
let gate_10 = $high - 0.1 * gate_swing
let gate_99 = $high - 0.99 * gate_swing
meas tran gate_start when v(xdac.gate)=$&gate_10 fall=1 from=100n
meas tran gate_end when v(xdac.gate)=$&gate_99 fall=1 from=100n
let gate_charge_us = (gate_end - gate_start) * 1e6
echo "gate_charge_us = $&gate_charge_us"
let final_ua = final * 1e6
echo "start_error_1u2_pct = $&at_1u2"
echo "start_error_2u_pct = $&at_2u"
echo "start_error_3u_pct = $&at_3u"
echo "start_1pct_us = $&start_1pct_us"
echo "start_0p1pct_us = $&start_0p1pct_us"
let end_pct = 100 * (tran_end - final) / final
echo "start_final_ua = $&final_ua"
echo "start_end_error_pct = $&end_pct"
.endc
.end
