control top co-simulation with bridges, a 50 MHz clock and a scripted decision

.param vdd=1.8
.include $ROOT/benches/control.inc

vsupply vdd 0 {vdd}

* clock, reset, enable and trim through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 30n 0 30.5n {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 100n 0 100.5n {vdd})
renable enable_source enable 1k
vtrim trim_source 0 pwl(0 0 1700n 0 1700.5n {vdd})
rtrim trim_source trim 1k

* the logic samples the decisions near 3.57, 5.39, 7.21, 9.03, 10.85, 12.67, 14.49, 16.31,
* 19.41 and 22.51 us, which gives the bits 1010010110 from t9 down to t0
vdecision decision_source 0 pwl(0 {vdd} 4500n {vdd} 4501n 0 6300n 0 6301n {vdd} 8100n {vdd} 8101n 0
+ 11700n 0 11701n {vdd} 13600n {vdd} 13601n 0 15400n 0 15401n {vdd} 20900n {vdd} 20901n 0)
rdecision decision_source decision 1k

* pin and wire load estimates
cclock clk 0 10f
creset rst_n 0 10f
cenable enable 0 10f
ctrim trim 0 10f
cdecision decision 0 10f
cpower_on power_on 0 50f
cpreset preset 0 50f
cready ready 0 50f
ct0 t0 0 50f
ct1 t1 0 50f
ct2 t2 0 50f
ct3 t3 0 50f
ct4 t4 0 50f
ct5 t5 0 50f
ct6 t6 0 50f
ct7 t7 0 50f
ct8 t8 0 50f
ct9 t9 0 50f
ct_half t_half 0 50f
ctrim_on trim_on 0 50f
cchop chop 0 50f
cintegrate integrate 0 50f
clatch latch 0 50f
ctrim_done trim_done 0 50f

xcontrol vdd clk rst_n enable trim decision power_on preset ready
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch trim_done driver_control_cosim

.control
set num_threads=1
save v(vdd) v(clk) v(trim) v(power_on) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9)
+ v(t_half) v(trim_on) v(chop) v(integrate) v(latch) v(trim_done)
tran 0.1n 24200n

let half = v(vdd)[0]/2

* the bits t9 to t0 read as a binary number, which names a code and is not its level
let code = (v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5)+64*v(t6)+128*v(t7)+256*v(t8)+512*v(t9))/v(vdd)
let code_half = v(t_half)/v(vdd)

* codes before the request, at the first trial and at the end
meas tran code_before find code at=1650n
meas tran half_before find code_half at=1650n
meas tran code_first_trial find code at=2000n
meas tran half_first_trial find code_half at=2000n
meas tran code_final find code at=24100n
meas tran half_final find code_half at=24100n
meas tran trim_done_level find v(trim_done) at=24100n
meas tran vdd_level find v(vdd) at=24100n

* timing of the first decision
meas tran start_delay trig v(trim) val=$&half rise=1 targ v(trim_on) val=$&half rise=1
meas tran settle_reset trig v(trim_on) val=$&half rise=1 targ v(integrate) val=$&half rise=1
meas tran chop_period trig v(chop) val=$&half rise=1 targ v(chop) val=$&half rise=2
meas tran chop_start trig v(integrate) val=$&half rise=1 targ v(chop) val=$&half rise=1
meas tran integrate_width trig v(integrate) val=$&half rise=1 targ v(integrate) val=$&half fall=1
meas tran latch_start trig v(integrate) val=$&half rise=1 targ v(latch) val=$&half rise=1
meas tran latch_width trig v(latch) val=$&half rise=1 targ v(latch) val=$&half fall=1
meas tran decide_delay trig v(latch) val=$&half fall=1 targ v(t8) val=$&half rise=1

* end of the search
meas tran trim_time trig v(trim) val=$&half rise=1 targ v(trim_done) val=$&half rise=1
meas tran trim_on_skew trig v(trim_done) val=$&half rise=1 targ v(trim_on) val=$&half fall=1
meas tran ready_delay trig v(trim_done) val=$&half rise=1 targ v(ready) val=$&half rise=2

let start_delay_ns = start_delay*1e9
let settle_reset_ns = settle_reset*1e9
let chop_period_ns = chop_period*1e9
let chop_start_ns = chop_start*1e9
let integrate_width_ns = integrate_width*1e9
let latch_start_ns = latch_start*1e9
let latch_width_ns = latch_width*1e9
let decide_delay_ns = decide_delay*1e9
let trim_time_ns = trim_time*1e9
let trim_on_skew_ns = trim_on_skew*1e9
let ready_delay_ns = ready_delay*1e9
let trim_done_drop_mv = (vdd_level-trim_done_level)*1e3

echo "code_before = $&code_before"
echo "half_before = $&half_before"
echo "code_first_trial = $&code_first_trial"
echo "half_first_trial = $&half_first_trial"
echo "code_final = $&code_final"
echo "half_final = $&half_final"
echo "trim_done_drop_mv = $&trim_done_drop_mv"
echo "start_delay_ns = $&start_delay_ns"
echo "settle_reset_ns = $&settle_reset_ns"
echo "chop_period_ns = $&chop_period_ns"
echo "chop_start_ns = $&chop_start_ns"
echo "integrate_width_ns = $&integrate_width_ns"
echo "latch_start_ns = $&latch_start_ns"
echo "latch_width_ns = $&latch_width_ns"
echo "decide_delay_ns = $&decide_delay_ns"
echo "trim_time_ns = $&trim_time_ns"
echo "trim_on_skew_ns = $&trim_on_skew_ns"
echo "ready_delay_ns = $&ready_delay_ns"
quit
.endc

.end
