auxiliary amplifier loops
.include $ROOT/circuits/amplifier.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddauxn vddn 0 {vdd}
vddauxp vddp 0 {vdd}

* the driver, wired as in amplifier.spice and driver.spice, with the aux amplifiers on their own
* supplies and the side-p aux outputs broken for injection
xbias vdd vss vdd nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias
xinput vdd vss ap an o1p o1n xp xn yp yn gcnp_gate gcn_n gcpp_gate gcp_n cm_ctrl nbias pbias vss input_stage
xauxn vddn vss xp xn vref_hi gcn_p gcn_n ncas pcas naux paux aux_n
xauxp vddp vss yp yn vref_lo gcp_p gcp_n ncas pcas naux paux aux_p
xoutput vdd vss o1p o1n outp outn vbn vpre vocm vss vdd output_stage
xcmfb vdd vss outp outn vocm cm_ctrl nbias pbias cmfb
cw1 nbias vss 20f
cw2 pbias vss 20f
cw3 ncas vss 10f
cw4 pcas vss 10f
cw5 vref_hi vss 10f
cw6 vref_lo vss 10f
cw7 vbn vss 10f
cw8 vpre vss 10f
cw9 naux vss 10f
cw10 paux vss 10f
cw11 gcn_p vss 5f
cw12 gcn_n vss 5f
cw13 gcp_p vss 5f
cw14 gcp_n vss 5f
cw15 cm_ctrl vss 10f

xrinp1 inp rip1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp2 rip1 rip2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp3 rip2 rip3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp4 rip3 an vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp1 an rfp1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp4 rfp3 outp vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn1 inn rin1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn2 rin1 rin2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn3 rin2 rin3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn4 rin3 ap vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn1 ap rfn1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn4 rfn3 outn vss sky130_fd_pr__res_high_po_0p69 l=9.5
xcfp an outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn ap outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cw16 ap vss 10f
cw17 an vss 10f

vcm src_cm vss {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100
vocm ocm_src vss {vdd/2}
rocm ocm_src vocm 1k
rswp outp samp 100
csp samp vss 10p
rswn outn samn 100
csn samn vss 10p

* injection on side p
* each aux output gets a series voltage source and a shunt current source (Middlebrook). The follower
* loops get current sources at the shunt gate and at p, and the loop gain of the pair of nodes is
* -z(gs,p) z(p,gs) / (z(gs,gs) z(p,p)).
vinjn gcnp_gate gcn_p dc 0 ac 0
iinjn vss gcn_p dc 0 ac 0
vinjp gcpp_gate gcp_p dc 0 ac 0
iinjp vss gcp_p dc 0 ac 0
ifvfng vss xauxn.gs dc 0 ac 0
ifvfnp vss xauxn.p dc 0 ac 0
ifvfpg vss xauxp.gs dc 0 ac 0
ifvfpp vss xauxp.p dc 0 ac 0

.control
op

* regulation error, worse side
let errp = 1000*(v(xp)-v(vref_hi))
let errn = 1000*(v(xn)-v(vref_hi))
let xerr = errp
if abs(errn) > abs(errp)
  let xerr = errn
end
let errp = 1000*(v(yp)-v(vref_lo))
let errn = 1000*(v(yn)-v(vref_lo))
let yerr = errp
if abs(errn) > abs(errp)
  let yerr = errn
end
echo "aux_n_x_err_mv = $&xerr"
echo "aux_p_y_err_mv = $&yerr"

* follower headroom
* devices are renumbered under signoff, so vdsat cannot be probed. 0.1 V is used, the largest
* vdsat that the models give for these four devices at the four corners (0.05 to 0.1 V).
let vdsat = 0.1
let nfol = 1000*(v(xauxn.d1)-v(xauxn.p)-vdsat)
let nfcas = 1000*(v(xauxn.d1)-v(xauxn.gs)-vdsat)
let pfol = 1000*(v(xauxp.p)-v(xauxp.d1)-vdsat)
let pfcas = 1000*(v(xauxp.gs)-v(xauxp.d1)-vdsat)
echo "aux_n_fvf_margin_mv = $&nfol"
echo "aux_n_fvfc_margin_mv = $&nfcas"
echo "aux_p_fvf_margin_mv = $&pfol"
echo "aux_p_fvfc_margin_mv = $&pfcas"
let idd = -1e6*i(vddauxn)
echo "aux_n_idd_ua = $&idd"
let idd = -1e6*i(vddauxp)
echo "aux_p_idd_ua = $&idd"
let out = v(gcn_p)
echo "aux_n_out_v = $&out"
let out = v(gcp_p)
echo "aux_p_out_v = $&out"

* auxn loop
alter vinjn acmag=1
ac dec 20 1 10g
let tv = -v(gcn_p)/v(gcnp_gate)
let gain = db(-v(gcn_p)/v(xp))
let gaindc = gain[0]
echo "aux_n_gain_db = $&gaindc"
alter vinjn acmag=0
alter iinjn acmag=1
ac dec 20 1 10g
let ti = -(1+i(vinjn))/i(vinjn)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let phase = 180/pi*ph(t)
meas ac aux_n_ugf_hz when vdb(t)=0 fall=last
meas ac aux_n_phase_deg find phase at=aux_n_ugf_hz
let pm = 180+aux_n_phase_deg
if aux_n_phase_deg > 0
  let pm = aux_n_phase_deg-180
end
let doublet = 1e9*ln(2000)/(2*pi*aux_n_ugf_hz)
echo "aux_n_pm_deg = $&pm"
echo "aux_n_doublet_ns = $&doublet"
alter iinjn acmag=0

* auxp loop
alter vinjp acmag=1
ac dec 20 1 10g
let tv = -v(gcp_p)/v(gcpp_gate)
let gain = db(-v(gcp_p)/v(yp))
let gaindc = gain[0]
echo "aux_p_gain_db = $&gaindc"
alter vinjp acmag=0
alter iinjp acmag=1
ac dec 20 1 10g
let ti = -(1+i(vinjp))/i(vinjp)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let phase = 180/pi*ph(t)
meas ac aux_p_ugf_hz when vdb(t)=0 fall=last
meas ac aux_p_phase_deg find phase at=aux_p_ugf_hz
let pm = 180+aux_p_phase_deg
if aux_p_phase_deg > 0
  let pm = aux_p_phase_deg-180
end
let doublet = 1e9*ln(2000)/(2*pi*aux_p_ugf_hz)
echo "aux_p_pm_deg = $&pm"
echo "aux_p_doublet_ns = $&doublet"
alter iinjp acmag=0

* auxn follower loop
alter ifvfng acmag=1
ac dec 20 1 10g
let zgg = v(xauxn.gs)
let zpg = v(xauxn.p)
alter ifvfng acmag=0
alter ifvfnp acmag=1
ac dec 20 1 10g
let t = -(v(xauxn.gs)*ac5.zpg)/(ac5.zgg*v(xauxn.p))
let phase = 180/pi*ph(t)
meas ac aux_n_fvf_ugf_hz when vdb(t)=0 fall=last
meas ac aux_n_fvf_phase_deg find phase at=aux_n_fvf_ugf_hz
let pm = 180+aux_n_fvf_phase_deg
if aux_n_fvf_phase_deg > 0
  let pm = aux_n_fvf_phase_deg-180
end
echo "aux_n_fvf_pm_deg = $&pm"
alter ifvfnp acmag=0

* auxp follower loop
alter ifvfpg acmag=1
ac dec 20 1 10g
let zgg = v(xauxp.gs)
let zpg = v(xauxp.p)
alter ifvfpg acmag=0
alter ifvfpp acmag=1
ac dec 20 1 10g
let t = -(v(xauxp.gs)*ac7.zpg)/(ac7.zgg*v(xauxp.p))
let phase = 180/pi*ph(t)
meas ac aux_p_fvf_ugf_hz when vdb(t)=0 fall=last
meas ac aux_p_fvf_phase_deg find phase at=aux_p_fvf_ugf_hz
let pm = 180+aux_p_fvf_phase_deg
if aux_p_fvf_phase_deg > 0
  let pm = aux_p_fvf_phase_deg-180
end
echo "aux_p_fvf_pm_deg = $&pm"
.endc

.end
