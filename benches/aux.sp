auxiliary amplifier loops

vdd vdd 0 {vdd}
vss vss 0 0
vddauxn vddn 0 {vdd}
vddauxp vddp 0 {vdd}

* fixture: bias block stand-in
vrefhi vdd vref_hi dc 0.25
vreflo vref_lo vss dc 0.25
inaux vdd naux dc 2u
xmnaux naux naux vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipaux paux vss dc 2u
xmpaux paux paux vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
inunit vdd nunit dc 10u
xmnunit nunit nunit vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vncas ncas nunit dc 0.2
ipunit punit vss dc 10u
xmpunit punit punit vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vpcas punit pcas dc 0.2

* fixture: stage-2 branches, stand-in for the input stage
* mn and mp gates come from 30 uA replica diodes. o1 is held at vdd - vsg(p unit) through
* 1 GH, so it floats above a few hertz, and carries the 10 pF Miller capacitor of the real circuit.
ibm m vss dc 30u
xmmdiode m m vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
ibmp vdd mpgate dc 30u
xmpdiode mpgate mpgate vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=32.9 ps=32.9
eo1 o1ref vss punit vss 1

xmnp xp m vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmcnp o1p gcnp_gate xp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32
xmcpp o1p gcpp_gate yp vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpp yp mpgate vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=32.9 ps=32.9
lo1p o1p o1ref 1g
cmillerp o1p vss 10p
cxp xp vss 10f
cyp yp vss 10f

xmnn xn m vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmcnn o1n gcn_n xn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32
xmcpn o1n gcp_n yn vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpn yn mpgate vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=32.9 ps=32.9
lo1n o1n o1ref 1g
cmillern o1n vss 10p
cxn xn vss 10f
cyn yn vss 10f

* devices under test
xauxn vddn vss xp xn vref_hi gcn_p gcn_n ncas pcas naux paux aux_n
xauxp vddp vss yp yn vref_lo gcp_p gcp_n ncas pcas naux paux aux_p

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
