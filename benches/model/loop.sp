model parameters from the driver's loop, dc and ac
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets_amplifier.inc
.option reltol=1e-4

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* the driver opened at the amplifier's pins for differential injection
xamp vdd 0 ap an outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision cm_ctrl cm_ctrl gcn_n gcn_n gcp_n gcp_n amplifier
xfeedback 0 inp inn outp outn sp sn feedback
vinjp ap sp dc 0 ac 0.5
vinjn an sn dc 0 ac -0.5
iinjp 0 sp dc 0 ac 0
iinjn 0 sn dc 0 ac 0

* bridge source about vdd/2 through 100 Ohm
vcm src_cm 0 {vdd/2}
vsp src_p src_cm dc 0 ac 0
vsn src_n src_cm dc 0 ac 0
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
* offset with the inputs at vdd/2
op
let offset_out = v(samp) - v(samn)
echo "output_offset_v = $&offset_out"

* loop gain, Middlebrook injection of a voltage and then a current. the amplifier's input
* capacitance is not small against the summing node's impedance near the crossover, so the
* voltage ratio alone reads too much gain and phase there
ac dec 50 1m 2g
let voltage_ratio = -(v(sp) - v(sn)) / (v(ap) - v(an))
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 50 1m 2g
let current_ratio = -(0.5 + i(vinjp)) / i(vinjp)
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt loop_re loop_im

* closed-loop response from the driver's pins
alter iinjp ac = 0
alter iinjn ac = 0
alter vsp ac = 0.5
alter vsn ac = -0.5
ac dec 50 1k 2g
let closed = (v(samp) - v(samn)) / (v(inp) - v(inn))
let closed_re = real(closed)
let closed_im = imag(closed)
wrdata closed_ac.txt closed_re closed_im

* powered down, inputs at +0.8 V differential
alter vpon dc = 0
alter vsp dc = 0.4
alter vsn dc = -0.4
op
let down_input = v(inp) - v(inn)
let down_output = v(outp) - v(outn)
let down_common = (v(outp) + v(outn) - v(inp) - v(inn)) / 2
echo "powerdown_input_v = $&down_input"
echo "powerdown_output_v = $&down_output"
echo "powerdown_common_v = $&down_common"
.endc
.end
