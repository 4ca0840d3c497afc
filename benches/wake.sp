wake-up of the driver from power-down under its own sequencer, full-scale input held
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/sequencer.inc
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}

* 50 MHz clock with 0.5 ns edges, reset released at 20 ns, enable at 103 ns off the clock grid
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 103n 0 104n {vdd})
ren en_src enable 50

xseq vdd clk rst_n enable power_on preset ready wake_sequencer_cosim

* sequencer pins load
cpon power_on 0 5f
cpre preset 0 5f
crdy ready 0 5f

* bridge source holds +0.8 V differential about vdd/2
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vdif dif 0 0.8
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm power_on preset trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* ready rises near 1.5 us. The hold after it is five time constants of Rlarge against
* Cbat and the MON gate (1.3 us at ss_hot), so the run ends at the true final value.
.tran 0.2n 8500n 0 0.5n

.control
save v(vdd) v(enable) v(preset) v(ready) v(samp) v(samn) v(outp) v(outn) v(vocm)
+ v(xdut.xamp.o1p) v(xdut.xamp.o1n) v(xdut.xamp.vpre) v(xdut.xamp.vbn)
+ v(xdut.xamp.xoutput.gnp) v(xdut.xamp.xoutput.gnn) v(xdut.cm_ctrl) v(power_on)
run

* preset state 1 ns before release
let half = v(vdd)[0] / 2
meas tran t_release when v(preset)=half fall=1
let t_before = t_release - 1n
meas tran o1p_before find v(xdut.xamp.o1p) at=t_before
meas tran o1n_before find v(xdut.xamp.o1n) at=t_before
meas tran vpre_before find v(xdut.xamp.vpre) at=t_before
meas tran gnp_before find v(xdut.xamp.xoutput.gnp) at=t_before
meas tran gnn_before find v(xdut.xamp.xoutput.gnn) at=t_before
meas tran vbn_before find v(xdut.xamp.vbn) at=t_before
meas tran outp_before find v(outp) at=t_before
meas tran outn_before find v(outn) at=t_before
meas tran vocm_before find v(vocm) at=t_before
meas tran cmfb_before find v(xdut.cm_ctrl) at=t_before

* settled run values at the end of the hold
meas tran vpre_settled avg v(xdut.xamp.vpre) from=8400n to=8500n
meas tran vbn_settled avg v(xdut.xamp.vbn) from=8400n to=8500n
meas tran cmfb_settled avg v(xdut.cm_ctrl) from=8400n to=8500n

let release_ns = t_release * 1e9
let o1p_vpre_mv = (o1p_before - vpre_before) * 1000
let o1n_vpre_mv = (o1n_before - vpre_before) * 1000
let gnp_vbn_mv = (gnp_before - vbn_before) * 1000
let gnn_vbn_mv = (gnn_before - vbn_before) * 1000
let outp_vocm_mv = (outp_before - vocm_before) * 1000
let outn_vocm_mv = (outn_before - vocm_before) * 1000
let vpre_settle_mv = (vpre_before - vpre_settled) * 1000
let vbn_settle_mv = (vbn_before - vbn_settled) * 1000
let cmfb_settle_mv = (cmfb_before - cmfb_settled) * 1000
echo "release_ns = $&release_ns"
echo "o1p_vpre_mv = $&o1p_vpre_mv"
echo "o1n_vpre_mv = $&o1n_vpre_mv"
echo "gnp_vbn_mv = $&gnp_vbn_mv"
echo "gnn_vbn_mv = $&gnn_vbn_mv"
echo "outp_vocm_mv = $&outp_vocm_mv"
echo "outn_vocm_mv = $&outn_vocm_mv"
echo "vpre_settle_mv = $&vpre_settle_mv"
echo "vbn_settle_mv = $&vbn_settle_mv"
echo "cmfb_settle_mv = $&cmfb_settle_mv"

* worst of each group
let held = vector(4)
let held[0] = abs(o1p_vpre_mv)
let held[1] = abs(o1n_vpre_mv)
let held[2] = abs(gnp_vbn_mv)
let held[3] = abs(gnn_vbn_mv)
let outputs = vector(2)
let outputs[0] = abs(outp_vocm_mv)
let outputs[1] = abs(outn_vocm_mv)
let references = vector(3)
let references[0] = abs(vpre_settle_mv)
let references[1] = abs(vbn_settle_mv)
let references[2] = abs(cmfb_settle_mv)
let preset_hold_mv = vecmax(held)
let preset_output_mv = vecmax(outputs)
let preset_reference_mv = vecmax(references)
echo "preset_hold_mv = $&preset_hold_mv"
echo "preset_output_mv = $&preset_output_mv"
echo "preset_reference_mv = $&preset_reference_mv"

let vod = v(samp) - v(samn)
let en = v(enable)
let rdy = v(ready)
let pon = v(power_on)
let pre = v(preset)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en vod rdy pon pre
.endc
.end
