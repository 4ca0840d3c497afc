wake-up of the driver from power-down under its own sequencer, full-scale input held
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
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

xdut vdd 0 inp inn outp outn vocm power_on preset driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 0.2n 2600n 0 0.5n

.control
run

* operating point at the release edge
let half = v(vdd)[0] / 2
meas tran t_release when v(preset)=half fall=1
meas tran o1_at_release find v(xdut.xamp.o1p) at=t_release
meas tran vpre_at_release find v(xdut.xamp.vpre) at=t_release
meas tran gate_at_release find v(xdut.xamp.xoutput.gnp) at=t_release
meas tran vbn_at_release find v(xdut.xamp.vbn) at=t_release
let o1_vpre_mv = (o1_at_release - vpre_at_release) * 1000
let mon_gate_vbn_mv = (gate_at_release - vbn_at_release) * 1000
let release_ns = t_release * 1e9
echo "release_ns = $&release_ns"
echo "o1_vpre_mv = $&o1_vpre_mv"
echo "mon_gate_vbn_mv = $&mon_gate_vbn_mv"

let vod = v(samp) - v(samn)
let en = v(enable)
let rdy = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en vod rdy
.endc
.end
