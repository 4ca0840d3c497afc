trim DAC capacitance on the M nodes at the M-node voltage, mid-scale and every bit on one side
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

vlow low 0 0
vt9 t9 0 {vdd}
xdac vdd 0 m_p m_n low low low low low low low low low t9 pon pbias vref_lo trim_dac

.nodeset v(xdac.ng)={vdd < 1.71 ? 0.86561 : vdd < 1.89 ? 0.85166 : 0.85566}
.nodeset v(xdac.ota_mirror)={vdd < 1.71 ? 0.72708 : vdd < 1.89 ? 0.67670 : 0.70438}
.nodeset v(xdac.ota_out)={vdd < 1.71 ? 1.01220 : vdd < 1.89 ? 0.96088 : 0.99881}
.nodeset v(xdac.ota_tail)={vdd < 1.71 ? 1.43790 : vdd < 1.89 ? 1.38530 : 1.50410}
.nodeset v(xdac.rtop)={vdd < 1.71 ? 0.24389 : vdd < 1.89 ? 0.24853 : 0.25495}
.nodeset v(xdac.vp)={vdd < 1.71 ? 0.42244 : vdd < 1.89 ? 0.70854 : 0.78762}

.control
* mid-scale, m_p then m_n
op
op
let level = v(m_p)
echo "m_level_v = $&level"
ac lin 1 1meg 1meg
let now = imag(i(vmp)) / (2 * pi * 1e6) * 1e15
set load_mid_p = $&now
alter vmp ac = 0
alter vmn ac = -1
ac lin 1 1meg 1meg
let now = imag(i(vmn)) / (2 * pi * 1e6) * 1e15
set load_mid_n = $&now

* code 0, every bit on m_p
alter vt9 dc = 0
alter vmp ac = -1
alter vmn ac = 0
op
let sink = i(vmp) * 1e6
set sink = $&sink
ac lin 1 1meg 1meg
let now = imag(i(vmp)) / (2 * pi * 1e6) * 1e15
set load_side = $&now
alter vmp ac = 0
alter vmn ac = -1
ac lin 1 1meg 1meg
let now = imag(i(vmn)) / (2 * pi * 1e6) * 1e15
set load_empty = $&now

let load_mid = $load_mid_p
if $load_mid_n > load_mid
  let load_mid = $load_mid_n
end
echo "m_load_mid_ff = $&load_mid"
echo "m_load_side_ff = $load_side"
echo "m_load_empty_ff = $load_empty"
echo "side_sink_ua = $sink"
.endc
.end
