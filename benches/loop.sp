loop gain and phase margins of the driver, differential and common mode
.option reltol=1e-4

.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets_amplifier.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* the driver's two instances, opened at the amplifier's pins and at the cmfb output
xamp vdd 0 ap an outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision cm_out cm_in gcn_n gcn_n gcp_n gcp_n amplifier
xfeedback 0 inp inn outp outn sp sn feedback

* differential injection between each summing node and its amplifier pin, a voltage and then a current
vinjp ap sp dc 0 ac 0.5
vinjn an sn dc 0 ac -0.5
iinjp 0 sp dc 0 ac 0
iinjn 0 sn dc 0 ac 0

* common-mode injection between the cmfb output and the stage-2 gates
vinjc cm_in cm_out dc 0 ac 0
iinjc 0 cm_out dc 0 ac 0

* bridge source at vdd/2 through 100 Ohm, ac drive for the gain reading
vcm src_cm 0 {vdd/2}
vsp src_p src_cm dc 0 ac 0
vsn src_n src_cm dc 0 ac 0
rsp src_p inp 100
rsn src_n inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

* sampling switch and capacitor per side
rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
op
let vo1 = v(xamp.o1p)
echo "o1p_v = $&vo1"

* differential loop, from Middlebrook's voltage and current ratios. the amplifier's input
* capacitance is not small against the summing node's impedance near the crossover, so the
* voltage ratio alone reads too much gain and phase there
ac dec 40 1m 2g
let tdiff_v = -(v(sp) - v(sn)) / (v(ap) - v(an))
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 40 1m 2g
let tdiff_i = -(0.5 + i(vinjp)) / i(vinjp)
let tdiff = (ac1.tdiff_v * tdiff_i - 1) / (ac1.tdiff_v + tdiff_i + 2)
let tdiff_db = db(tdiff)
let tdiff_ph = cph(tdiff) * 180 / pi
meas ac f_diff when tdiff_db=0 fall=1
meas ac ph_diff find tdiff_ph at=f_diff
let pm_diff_deg = 180 + ph_diff
let f_diff_mhz = f_diff / 1e6
echo "f_diff_mhz = $&f_diff_mhz"
echo "pm_diff_deg = $&pm_diff_deg"
set wr_singlescale
set wr_vecnames
wrdata loop.txt tdiff_db tdiff_ph

* common-mode loop
alter iinjp ac = 0
alter iinjn ac = 0
alter vinjc ac = 1
ac dec 40 1m 2g
let tcm_v = -v(cm_out) / v(cm_in)
alter vinjc ac = 0
alter iinjc ac = 1
ac dec 40 1m 2g
let tcm_i = -(1 + i(vinjc)) / i(vinjc)
let tcm = (ac3.tcm_v * tcm_i - 1) / (ac3.tcm_v + tcm_i + 2)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let pm_cm_deg = 180 + ph_cm
let f_cm_mhz = f_cm / 1e6
echo "f_cm_mhz = $&f_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
alter iinjc ac = 0
alter vinjc ac = 1
ac lin 1 1m 1m
let cm_loop_db = db(-v(cm_out) / v(cm_in))
echo "cm_loop_db = $&cm_loop_db"

* open-loop gain at 1 mHz, loop closed
alter vinjc ac = 0
alter vsp ac = 0.5
alter vsn ac = -0.5
ac lin 1 1m 1m
let aol = (v(outp) - v(outn)) / (v(sp) - v(sn))
let aol_db = db(aol)
echo "aol_db = $&aol_db"
.endc
.end
