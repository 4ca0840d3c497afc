trim DAC capacitance on the M nodes at the M-node voltage, at the reset code and with every bit on one side
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_dac.spice

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
xbias vdd 0 pon nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias
cpbias pbias vdd 500f
cvref_lo vref_lo 0 200f

* M nodes held at their operating point from the rest testbench, a 1 V probe on each
* the level at 1.62 V and 125 C is the one at ff_hot, and serves ss_hot too
bm m_level 0 v = {vdd} > 1.89 ? 0.751 : {vdd} > 1.71 ? 0.655 : temper > 50 ? 0.591 : 0.388
vmp m_level m_p dc 0 ac -1
vmn m_level m_n dc 0 ac 0

* reset code: the pins on pins_high (t9, t5, t2, t_half) high, those on pins_low low
vpins_high pins_high 0 {vdd}
vpins_low pins_low 0 0
xdac vdd 0 m_p m_n pins_low pins_low pins_high pins_low pins_low pins_high pins_low pins_low pins_low pins_high pins_high pon pbias vref_lo trim_dac

* the reference loop from an op at ss_cold, tt and ff_cold; without them every op at ss_cold ends in
* ngspice's transient fallback, which left the two sides' currents 0.7% apart
.nodeset v(xdac.gate)={vdd < 1.71 ? 0.52790 : vdd < 1.89 ? 0.83598 : 0.89912}
.nodeset v(xdac.casg)={vdd < 1.71 ? 0.14492 : vdd < 1.89 ? 0.31333 : 0.45385}
.nodeset v(xdac.ota_out)={vdd < 1.71 ? 1.03315 : vdd < 1.89 ? 0.98657 : 1.02189}
.nodeset v(xdac.ota_mirror)={vdd < 1.71 ? 0.72702 : vdd < 1.89 ? 0.67663 : 0.70431}
.nodeset v(xdac.ota_tail)={vdd < 1.71 ? 1.43787 : vdd < 1.89 ? 1.38527 : 1.50405}
.nodeset v(xdac.rtop)={vdd < 1.71 ? 0.24374 : vdd < 1.89 ? 0.24828 : 0.25476}

.control
* reset code, m_p then m_n
op
let level = v(m_p)
echo "m_level_v = $&level"
let high = v(vdd)
set high = $&high
ac lin 1 1meg 1meg
let now = imag(i(vmp)) / (2 * pi * 1e6) * 1e15
set load_mid_p = $&now
alter vmp ac = 0
alter vmn ac = -1
ac lin 1 1meg 1meg
let now = imag(i(vmn)) / (2 * pi * 1e6) * 1e15
set load_mid_n = $&now

* every pin low, every bit on m_n
alter vpins_high dc = 0
op
let current = -i(vmn) * 1e6
set current_n = $&current
ac lin 1 1meg 1meg
let now = imag(i(vmn)) / (2 * pi * 1e6) * 1e15
set load_side_n = $&now
alter vmn ac = 0
alter vmp ac = -1
ac lin 1 1meg 1meg
let now = imag(i(vmp)) / (2 * pi * 1e6) * 1e15
set load_empty_p = $&now

* every pin high, every bit on m_p
alter vpins_high dc = $high
alter vpins_low dc = $high
op
let current = -i(vmp) * 1e6
set current_p = $&current
ac lin 1 1meg 1meg
let now = imag(i(vmp)) / (2 * pi * 1e6) * 1e15
set load_side_p = $&now
alter vmp ac = 0
alter vmn ac = -1
ac lin 1 1meg 1meg
let now = imag(i(vmn)) / (2 * pi * 1e6) * 1e15
set load_empty_n = $&now

let load_mid = $load_mid_p
if $load_mid_n > load_mid
  let load_mid = $load_mid_n
end
let load_side = $load_side_p
if $load_side_n > load_side
  let load_side = $load_side_n
end
let load_empty = $load_empty_p
if $load_empty_n > load_empty
  let load_empty = $load_empty_n
end
echo "m_load_mid_ff = $&load_mid"
echo "m_load_side_ff = $&load_side"
echo "m_load_empty_ff = $&load_empty"
echo "side_current_p_ua = $current_p"
echo "side_current_n_ua = $current_n"
.endc
.end
