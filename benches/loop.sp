loop gain and phase margins of the driver, differential and common mode
.option reltol=1e-4

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

* the amplifier and its loop, wired as in amplifier.spice and driver.spice with two injection points
xbias vdd 0 pon nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias
xinput vdd 0 ap an o1p o1n xp xn yp yn gcn_p gcn_n gcp_p gcp_n cm_in nbias pbias pre input_stage
xauxn vdd 0 xp xn vref_hi gcn_p gcn_n ncas pcas naux paux aux_n
xauxp vdd 0 yp yn vref_lo gcp_p gcp_n ncas pcas naux paux aux_p
xoutput vdd 0 o1p o1n outp outn vbn vpre vocm pre pon output_stage
xcmfb vdd 0 outp outn vocm cm_out nbias pbias cmfb
cw1 nbias 0 20f
cw2 pbias 0 20f
cw3 ncas 0 10f
cw4 pcas 0 10f
cw5 vref_hi 0 10f
cw6 vref_lo 0 10f
cw7 vbn 0 10f
cw8 vpre 0 10f
cw9 naux 0 10f
cw10 paux 0 10f
cw11 gcn_p 0 5f
cw12 gcn_n 0 5f
cw13 gcp_p 0 5f
cw14 gcp_n 0 5f
cw15 cm_in 0 10f

* input and feedback resistors, lead capacitors
xrinp1 inp rip1 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp2 rip1 rip2 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp3 rip2 rip3 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp4 rip3 sn 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp1 sn rfp1 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp2 rfp1 rfp2 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp3 rfp2 rfp3 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp4 rfp3 outp 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn1 inn rin1 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn2 rin1 rin2 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn3 rin2 rin3 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn4 rin3 sp 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn1 sp rfn1 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn2 rfn1 rfn2 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn3 rfn2 rfn3 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn4 rfn3 outn 0 sky130_fd_pr__res_high_po_0p69 l=9.5
xcfp sn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn sp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cw16 sp 0 10f
cw17 sn 0 10f

* differential injection between each summing node and its amplifier pin
vinjp ap sp dc 0 ac 0.5
vinjn an sn dc 0 ac -0.5

* common-mode injection between the cmfb output and the stage-2 gates
vinjc cm_in cm_out dc 0 ac 0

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
let vo1 = v(o1p)
echo "o1p_v = $&vo1"

* differential loop
ac dec 40 1k 2g
let tdiff = -(v(sp) - v(sn)) / (v(ap) - v(an))
let tdiff_db = db(tdiff)
let tdiff_ph = cph(tdiff) * 180 / pi
meas ac f_diff when tdiff_db=0 fall=1
meas ac ph_diff find tdiff_ph at=f_diff
let pm_diff_deg = 180 + ph_diff
let f_diff_mhz = f_diff / 1e6
echo "f_diff_mhz = $&f_diff_mhz"
echo "pm_diff_deg = $&pm_diff_deg"

* common-mode loop
alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 40 1k 2g
let tcm = -v(cm_out) / v(cm_in)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let pm_cm_deg = 180 + ph_cm
let f_cm_mhz = f_cm / 1e6
echo "f_cm_mhz = $&f_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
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
