auxiliary amplifier loops
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice

vdd vdd 0 {vdd}

* the driver's two instances with the side-n aux outputs opened for injection
xamp vdd 0 sp sn outp outn vocm vdd 0 cm_ctrl cm_ctrl gcn_n gcn_n_gate gcp_n gcp_n_gate amplifier
xfeedback 0 inp inn outp outn sp sn feedback

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100
vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k
rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* injection on side n
* each aux output gets a series voltage source and a shunt current source (Middlebrook). The follower
* loops get current sources at the shunt gate and at p, and the loop gain of the pair of nodes is
* -z(gs,p) z(p,gs) / (z(gs,gs) z(p,p)).
vinjn gcn_n_gate gcn_n dc 0 ac 0
iinjn 0 gcn_n dc 0 ac 0
vinjp gcp_n_gate gcp_n dc 0 ac 0
iinjp 0 gcp_n dc 0 ac 0
ifvfng 0 xamp.xauxn.gs dc 0 ac 0
ifvfnp 0 xamp.xauxn.p dc 0 ac 0
ifvfpg 0 xamp.xauxp.gs dc 0 ac 0
ifvfpp 0 xamp.xauxp.p dc 0 ac 0

.control
op

* regulation error, worse side
let errp = 1000*(v(xamp.xp)-v(xamp.vref_hi))
let errn = 1000*(v(xamp.xn)-v(xamp.vref_hi))
let xerr = errp
if abs(errn) > abs(errp)
  let xerr = errn
end
let errp = 1000*(v(xamp.yp)-v(xamp.vref_lo))
let errn = 1000*(v(xamp.yn)-v(xamp.vref_lo))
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
let nfol = 1000*(v(xamp.xauxn.d1)-v(xamp.xauxn.p)-vdsat)
let nfcas = 1000*(v(xamp.xauxn.d1)-v(xamp.xauxn.gs)-vdsat)
let pfol = 1000*(v(xamp.xauxp.p)-v(xamp.xauxp.d1)-vdsat)
let pfcas = 1000*(v(xamp.xauxp.gs)-v(xamp.xauxp.d1)-vdsat)
echo "aux_n_fvf_margin_mv = $&nfol"
echo "aux_n_fvfc_margin_mv = $&nfcas"
echo "aux_p_fvf_margin_mv = $&pfol"
echo "aux_p_fvfc_margin_mv = $&pfcas"
let out = v(xamp.gcn_p)
echo "aux_n_out_v = $&out"
let out = v(xamp.gcp_p)
echo "aux_p_out_v = $&out"

* auxn loop
alter vinjn acmag=1
ac dec 20 1 10g
let tv = -v(gcn_n)/v(gcn_n_gate)
let gain = db(-v(gcn_n)/v(xamp.xn))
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
let tv = -v(gcp_n)/v(gcp_n_gate)
let gain = db(-v(gcp_n)/v(xamp.yn))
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
let zgg = v(xamp.xauxn.gs)
let zpg = v(xamp.xauxn.p)
alter ifvfng acmag=0
alter ifvfnp acmag=1
ac dec 20 1 10g
let t = -(v(xamp.xauxn.gs)*ac5.zpg)/(ac5.zgg*v(xamp.xauxn.p))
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
let zgg = v(xamp.xauxp.gs)
let zpg = v(xamp.xauxp.p)
alter ifvfpg acmag=0
alter ifvfpp acmag=1
ac dec 20 1 10g
let t = -(v(xamp.xauxp.gs)*ac7.zpg)/(ac7.zgg*v(xamp.xauxp.p))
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
