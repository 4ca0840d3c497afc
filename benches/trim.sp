offset trim of the driver under its control top: wake-up, the search, a settled read of the output,
* then power-down and a second wake with the kept code, read from ready on
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/control.inc
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}

* 50 MHz clock, reset released at 20 ns, enable at 103 ns off the clock grid, trim requested
* during the preset, so that the search starts when ready rises. the clock feeds only the logic's
* input bridge, whose threshold is vdd/2, so a sine rising through it at 5.25 ns and every 20 ns
* after serves as well as a pulse, and sets no breakpoint at each edge. the bridge sees a crossing
* at the next time step, at most the 2 ns step ceiling late
vclk clk_src 0 sin({vdd/2} {vdd/2} 50meg 0 0 -94.5)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
* enable falls 0.1 us after the first read and rises 2 us later, long enough for the DAC's and the
* bias core's lines to reach their off levels
ven en_src 0 pwl(0 0 103n 0 104n {vdd} 24000n {vdd} 24001n 0 26003n 0 26004n {vdd})
ren en_src enable 50
vtrim trim_src 0 pwl(0 0 503n 0 504n {vdd})
rtrim trim_src trim 50

xcontrol vdd clk rst_n enable trim decision power_on preset ready
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch trim_done driver_control_cosim

* control pins load
cpon power_on 0 5f
cpre preset 0 5f
crdy ready 0 5f
cdone trim_done 0 5f

* the bridge holds both inputs at vdd/2, so the output carries the offset alone
vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm power_on preset
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* the search ends near 22.3 us; the output is read from 23.4 to 23.9 us, and again over the first
* microsecond after ready rises on the second wake, near 27.3 us. a 2 ns step reads the same
* offsets as 1 ns to 0.001 uV at tt
.tran 0.2n 28600n 0 2n

.control
save v(vdd) v(trim) v(ready) v(trim_done) v(samp) v(samn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(t7) v(t8) v(t9) v(t_half) v(trim_on)
run

let half = v(vdd)[0] / 2
meas tran t_request when v(trim)=half rise=1
meas tran t_done when v(trim_done)=half rise=1
let trim_ns = (t_done - t_request) * 1e9
echo "trim_ns = $&trim_ns"

* the driver's gain is -1, so its input-referred offset is minus the output
let vod = v(samp) - v(samn)
meas tran trimmed avg vod from=23400n to=23900n
let trimmed_signed_uv = -trimmed * 1e6
let trimmed_uv = abs(trimmed) * 1e6
echo "trimmed_signed_uv = $&trimmed_signed_uv"
echo "trimmed_uv = $&trimmed_uv"

* the final code as its level in units of t0 at the nominal weights, zero at the reset code
let level = (v(t0) + 1.5 * v(t1) + 2.5 * v(t2) + 4.5 * v(t3) + 8 * v(t4) + 15 * v(t5) + 27 * v(t6) + 49 * v(t7)
+ + 89 * v(t8) + 162 * v(t9) + 0.5 * v(t_half)) / v(vdd) - 180
let last = length(time) - 1
let trim_level_lsb = level[last]
let b0 = v(t0)[last] gt half
let b1 = v(t1)[last] gt half
let b2 = v(t2)[last] gt half
let b3 = v(t3)[last] gt half
let b4 = v(t4)[last] gt half
let b5 = v(t5)[last] gt half
let b6 = v(t6)[last] gt half
let b7 = v(t7)[last] gt half
let b8 = v(t8)[last] gt half
let b9 = v(t9)[last] gt half
let bh = v(t_half)[last] gt half
echo "trim_level_lsb = $&trim_level_lsb"
echo "final code, t9 to t0 and t_half: $&b9$&b8$&b7$&b6$&b5$&b4$&b3$&b2$&b1$&b0 $&bh"
meas tran ready_end find v(ready) at=23800n
let ready_high = ready_end / v(vdd)[0]
echo "ready_high = $&ready_high"

* second wake: the kept code must hold the offset from the moment ready rises
meas tran t_ready when v(ready)=half rise=2
let wake_ready_ns = (t_ready - 26003n) * 1e9
echo "wake_ready_ns = $&wake_ready_ns"
let read_end = t_ready + 1u
meas tran woken avg vod from=$&t_ready to=$&read_end
let woken_signed_uv = -woken * 1e6
let woken_uv = abs(woken) * 1e6
echo "woken_signed_uv = $&woken_signed_uv"
echo "woken_uv = $&woken_uv"
let avod = abs(vod)
meas tran woken_peak max avod from=$&t_ready to=$&read_end
let woken_peak_uv = woken_peak * 1e6
echo "woken_peak_uv = $&woken_peak_uv"
.endc
.end
