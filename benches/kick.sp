excursions of the battery nodes beyond the rails while the driver wakes under its own sequencer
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

.tran 0.1n 1600n 0 0.2n

.control
save v(vdd) v(preset) v(power_on) v(xdut.xamp.o1p) v(xdut.xamp.o1n) v(xdut.xamp.vpre) v(xdut.xamp.vbn)
+ v(xdut.xamp.xoutput.gnp) v(xdut.xamp.xoutput.gnn)
run

let gate_low = vecmin(v(xdut.xamp.xoutput.gnp))
let gate_low_n = vecmin(v(xdut.xamp.xoutput.gnn))
let o1_high = vecmax(v(xdut.xamp.o1p) - v(vdd))
let o1_high_n = vecmax(v(xdut.xamp.o1n) - v(vdd))
let gate_under_mv = -1000 * min(gate_low, gate_low_n)
let o1_over_mv = 1000 * max(o1_high, o1_high_n)
echo "gate_under_mv = $&gate_under_mv"
echo "o1_over_mv = $&o1_over_mv"

set wr_singlescale
set wr_vecnames
wrdata kick.txt v(power_on) v(preset) v(xdut.xamp.o1p) v(xdut.xamp.vpre) v(xdut.xamp.vbn) v(xdut.xamp.xoutput.gnp)
.endc
.end
