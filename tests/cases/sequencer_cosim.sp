wake sequencer co-simulation with bridges and a 50 MHz clock

.param vdd=1.8
.include $ROOT/benches/sequencer.inc

vsupply vdd 0 {vdd}

* clock, reset and enable through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 30n 0 30.5n {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 100n 0 100.5n {vdd} 1800n {vdd} 1800.5n 0
+ 2100n 0 2100.5n {vdd} 2600n {vdd} 2600.5n 0 3000n 0 3000.5n {vdd})
renable enable_source enable 1k

* pin and wire load estimates
cclock clk 0 10f
creset rst_n 0 10f
cenable enable 0 10f
cpower_on power_on 0 50f
cpreset preset 0 50f
cready ready 0 50f

xsequencer vdd clk rst_n enable power_on preset ready wake_sequencer_cosim

.control
set num_threads=1
save v(vdd) v(clk) v(enable) v(power_on) v(preset) v(ready)
tran 0.1n 4500n

let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = 0.9*v(vdd)[0]
let outputs = v(power_on)+v(preset)+v(ready)

* first wake
meas tran idle_max max outputs from=0 to=100n
meas tran power_on_delay trig v(enable) val=$&half rise=1 targ v(power_on) val=$&half rise=1
meas tran preset_skew trig v(power_on) val=$&half rise=1 targ v(preset) val=$&half rise=1
meas tran preset_width trig v(preset) val=$&half rise=1 targ v(preset) val=$&half fall=1
meas tran ready_delay trig v(preset) val=$&half fall=1 targ v(ready) val=$&half rise=1
meas tran power_on_rise trig v(power_on) val=$&low rise=1 targ v(power_on) val=$&high rise=1
meas tran power_on_fall trig v(power_on) val=$&high fall=1 targ v(power_on) val=$&low fall=1
meas tran power_on_level find v(power_on) at=1700n
meas tran vdd_level find v(vdd) at=1700n

* enable falls while ready
meas tran off_delay trig v(enable) val=$&half fall=1 targ v(power_on) val=$&half fall=1
meas tran ready_off_delay trig v(enable) val=$&half fall=1 targ v(ready) val=$&half fall=1
meas tran off_max max outputs from=1900n to=2100n

* enable falls mid-count
meas tran abort_delay trig v(enable) val=$&half fall=2 targ v(power_on) val=$&half fall=2
meas tran abort_preset_delay trig v(enable) val=$&half fall=2 targ v(preset) val=$&half fall=2
meas tran abort_ready_max max v(ready) from=2100n to=3000n
meas tran abort_max max outputs from=2700n to=3000n

* wake again after the abort
meas tran rearm_preset_width trig v(preset) val=$&half rise=3 targ v(preset) val=$&half fall=3
meas tran rearm_ready_delay trig v(preset) val=$&half fall=3 targ v(ready) val=$&half rise=2

let power_on_delay_ns = power_on_delay*1e9
let preset_skew_ns = preset_skew*1e9
let preset_width_ns = preset_width*1e9
let ready_delay_ns = ready_delay*1e9
let power_on_rise_ns = power_on_rise*1e9
let power_on_fall_ns = power_on_fall*1e9
let power_on_drop_mv = (vdd_level-power_on_level)*1e3
let off_delay_ns = off_delay*1e9
let ready_off_delay_ns = ready_off_delay*1e9
let abort_delay_ns = abort_delay*1e9
let abort_preset_delay_ns = abort_preset_delay*1e9
let rearm_preset_width_ns = rearm_preset_width*1e9
let rearm_ready_delay_ns = rearm_ready_delay*1e9

echo "idle_max_v = $&idle_max"
echo "power_on_delay_ns = $&power_on_delay_ns"
echo "preset_skew_ns = $&preset_skew_ns"
echo "preset_width_ns = $&preset_width_ns"
echo "ready_delay_ns = $&ready_delay_ns"
echo "power_on_rise_ns = $&power_on_rise_ns"
echo "power_on_fall_ns = $&power_on_fall_ns"
echo "power_on_drop_mv = $&power_on_drop_mv"
echo "off_delay_ns = $&off_delay_ns"
echo "ready_off_delay_ns = $&ready_off_delay_ns"
echo "off_max_v = $&off_max"
echo "abort_delay_ns = $&abort_delay_ns"
echo "abort_preset_delay_ns = $&abort_preset_delay_ns"
echo "abort_ready_max_v = $&abort_ready_max"
echo "abort_max_v = $&abort_max"
echo "rearm_preset_width_ns = $&rearm_preset_width_ns"
echo "rearm_ready_delay_ns = $&rearm_ready_delay_ns"
quit
.endc

.end
