operating point of the driver at rest, headroom of every stacked device
* typed out by scripts/make_op_bench.py
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
op
set filetype=ascii
write op.raw

let vds = abs(@m.xdut.xamp.xinput.xmtail.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let xinput_xmtail_margin_mv = (vds - vdsat) * 1000
let xinput_xmtail_vth_mv = abs(@m.xdut.xamp.xinput.xmtail.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xinput_xmtail_margin_mv = $&xinput_xmtail_margin_mv"
echo "op_xinput_xmtail_vth_mv = $&xinput_xmtail_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xminp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xminp.msky130_fd_pr__nfet_01v8[vdsat])
let xinput_xminp_margin_mv = (vds - vdsat) * 1000
let xinput_xminp_vth_mv = abs(@m.xdut.xamp.xinput.xminp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xinput_xminp_margin_mv = $&xinput_xminp_margin_mv"
echo "op_xinput_xminp_vth_mv = $&xinput_xminp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xminl1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xminl1.msky130_fd_pr__pfet_01v8[vdsat])
let xinput_xminl1_margin_mv = (vds - vdsat) * 1000
let xinput_xminl1_vth_mv = abs(@m.xdut.xamp.xinput.xminl1.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xinput_xminl1_margin_mv = $&xinput_xminl1_margin_mv"
echo "op_xinput_xminl1_vth_mv = $&xinput_xminl1_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmnp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmnp.msky130_fd_pr__pfet_01v8[vdsat])
let xinput_xmnp_margin_mv = (vds - vdsat) * 1000
let xinput_xmnp_vth_mv = abs(@m.xdut.xamp.xinput.xmnp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xinput_xmnp_margin_mv = $&xinput_xmnp_margin_mv"
echo "op_xinput_xmnp_vth_mv = $&xinput_xmnp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmcnp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmcnp.msky130_fd_pr__pfet_01v8[vdsat])
let xinput_xmcnp_margin_mv = (vds - vdsat) * 1000
let xinput_xmcnp_vth_mv = abs(@m.xdut.xamp.xinput.xmcnp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xinput_xmcnp_margin_mv = $&xinput_xmcnp_margin_mv"
echo "op_xinput_xmcnp_vth_mv = $&xinput_xmcnp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmcpp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmcpp.msky130_fd_pr__nfet_01v8[vdsat])
let xinput_xmcpp_margin_mv = (vds - vdsat) * 1000
let xinput_xmcpp_vth_mv = abs(@m.xdut.xamp.xinput.xmcpp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xinput_xmcpp_margin_mv = $&xinput_xmcpp_margin_mv"
echo "op_xinput_xmcpp_vth_mv = $&xinput_xmcpp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmpp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmpp.msky130_fd_pr__nfet_01v8[vdsat])
let xinput_xmpp_margin_mv = (vds - vdsat) * 1000
let xinput_xmpp_vth_mv = abs(@m.xdut.xamp.xinput.xmpp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xinput_xmpp_margin_mv = $&xinput_xmpp_margin_mv"
echo "op_xinput_xmpp_vth_mv = $&xinput_xmpp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmdp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmdp.msky130_fd_pr__nfet_01v8[vdsat])
let xinput_xmdp_margin_mv = (vds - vdsat) * 1000
let xinput_xmdp_vth_mv = abs(@m.xdut.xamp.xinput.xmdp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xinput_xmdp_margin_mv = $&xinput_xmdp_margin_mv"
echo "op_xinput_xmdp_vth_mv = $&xinput_xmdp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmncp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmncp.msky130_fd_pr__pfet_01v8[vdsat])
let xinput_xmncp_margin_mv = (vds - vdsat) * 1000
let xinput_xmncp_vth_mv = abs(@m.xdut.xamp.xinput.xmncp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xinput_xmncp_margin_mv = $&xinput_xmncp_margin_mv"
echo "op_xinput_xmncp_vth_mv = $&xinput_xmncp_vth_mv"
let vds = abs(@m.xdut.xamp.xinput.xmcmp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xinput.xmcmp.msky130_fd_pr__pfet_01v8[vdsat])
let xinput_xmcmp_margin_mv = (vds - vdsat) * 1000
let xinput_xmcmp_vth_mv = abs(@m.xdut.xamp.xinput.xmcmp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xinput_xmcmp_margin_mv = $&xinput_xmcmp_margin_mv"
echo "op_xinput_xmcmp_vth_mv = $&xinput_xmcmp_vth_mv"
let vds = abs(@m.xdut.xamp.xoutput.xmopp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xoutput.xmopp.msky130_fd_pr__pfet_01v8[vdsat])
let xoutput_xmopp_margin_mv = (vds - vdsat) * 1000
let xoutput_xmopp_vth_mv = abs(@m.xdut.xamp.xoutput.xmopp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xoutput_xmopp_margin_mv = $&xoutput_xmopp_margin_mv"
echo "op_xoutput_xmopp_vth_mv = $&xoutput_xmopp_vth_mv"
let vds = abs(@m.xdut.xamp.xoutput.xmonp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xoutput.xmonp.msky130_fd_pr__nfet_01v8[vdsat])
let xoutput_xmonp_margin_mv = (vds - vdsat) * 1000
let xoutput_xmonp_vth_mv = abs(@m.xdut.xamp.xoutput.xmonp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xoutput_xmonp_margin_mv = $&xoutput_xmonp_margin_mv"
echo "op_xoutput_xmonp_vth_mv = $&xoutput_xmonp_vth_mv"
let vds = abs(@m.xdut.xamp.xcmfb.xmtail.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xcmfb.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let xcmfb_xmtail_margin_mv = (vds - vdsat) * 1000
let xcmfb_xmtail_vth_mv = abs(@m.xdut.xamp.xcmfb.xmtail.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xcmfb_xmtail_margin_mv = $&xcmfb_xmtail_margin_mv"
echo "op_xcmfb_xmtail_vth_mv = $&xcmfb_xmtail_vth_mv"
let vds = abs(@m.xdut.xamp.xcmfb.xmcs.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xcmfb.xmcs.msky130_fd_pr__nfet_01v8[vdsat])
let xcmfb_xmcs_margin_mv = (vds - vdsat) * 1000
let xcmfb_xmcs_vth_mv = abs(@m.xdut.xamp.xcmfb.xmcs.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xcmfb_xmcs_margin_mv = $&xcmfb_xmcs_margin_mv"
echo "op_xcmfb_xmcs_vth_mv = $&xcmfb_xmcs_vth_mv"
let vds = abs(@m.xdut.xamp.xcmfb.xml1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xcmfb.xml1.msky130_fd_pr__pfet_01v8[vdsat])
let xcmfb_xml1_margin_mv = (vds - vdsat) * 1000
let xcmfb_xml1_vth_mv = abs(@m.xdut.xamp.xcmfb.xml1.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xcmfb_xml1_margin_mv = $&xcmfb_xml1_margin_mv"
echo "op_xcmfb_xml1_vth_mv = $&xcmfb_xml1_vth_mv"
let vds = abs(@m.xdut.xamp.xauxn.xmfol.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxn.xmfol.msky130_fd_pr__nfet_01v8[vdsat])
let xauxn_xmfol_margin_mv = (vds - vdsat) * 1000
let xauxn_xmfol_vth_mv = abs(@m.xdut.xamp.xauxn.xmfol.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xauxn_xmfol_margin_mv = $&xauxn_xmfol_margin_mv"
echo "op_xauxn_xmfol_vth_mv = $&xauxn_xmfol_vth_mv"
let vds = abs(@m.xdut.xamp.xauxn.xmfcas.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxn.xmfcas.msky130_fd_pr__pfet_01v8[vdsat])
let xauxn_xmfcas_margin_mv = (vds - vdsat) * 1000
let xauxn_xmfcas_vth_mv = abs(@m.xdut.xamp.xauxn.xmfcas.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xauxn_xmfcas_margin_mv = $&xauxn_xmfcas_margin_mv"
echo "op_xauxn_xmfcas_vth_mv = $&xauxn_xmfcas_vth_mv"
let vds = abs(@m.xdut.xamp.xauxn.xmshunt.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxn.xmshunt.msky130_fd_pr__nfet_01v8[vdsat])
let xauxn_xmshunt_margin_mv = (vds - vdsat) * 1000
let xauxn_xmshunt_vth_mv = abs(@m.xdut.xamp.xauxn.xmshunt.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xauxn_xmshunt_margin_mv = $&xauxn_xmshunt_margin_mv"
echo "op_xauxn_xmshunt_vth_mv = $&xauxn_xmshunt_vth_mv"
let vds = abs(@m.xdut.xamp.xauxn.xminp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxn.xminp.msky130_fd_pr__nfet_01v8[vdsat])
let xauxn_xminp_margin_mv = (vds - vdsat) * 1000
let xauxn_xminp_vth_mv = abs(@m.xdut.xamp.xauxn.xminp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xauxn_xminp_margin_mv = $&xauxn_xminp_margin_mv"
echo "op_xauxn_xminp_vth_mv = $&xauxn_xminp_vth_mv"
let vds = abs(@m.xdut.xamp.xauxn.xmncp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxn.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
let xauxn_xmncp_margin_mv = (vds - vdsat) * 1000
let xauxn_xmncp_vth_mv = abs(@m.xdut.xamp.xauxn.xmncp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xauxn_xmncp_margin_mv = $&xauxn_xmncp_margin_mv"
echo "op_xauxn_xmncp_vth_mv = $&xauxn_xmncp_vth_mv"
let vds = abs(@m.xdut.xamp.xauxn.xmnbp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxn.xmnbp.msky130_fd_pr__nfet_01v8[vdsat])
let xauxn_xmnbp_margin_mv = (vds - vdsat) * 1000
let xauxn_xmnbp_vth_mv = abs(@m.xdut.xamp.xauxn.xmnbp.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xauxn_xmnbp_margin_mv = $&xauxn_xmnbp_margin_mv"
echo "op_xauxn_xmnbp_vth_mv = $&xauxn_xmnbp_vth_mv"
let vds = abs(@m.xdut.xamp.xauxp.xmfol.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxp.xmfol.msky130_fd_pr__pfet_01v8[vdsat])
let xauxp_xmfol_margin_mv = (vds - vdsat) * 1000
let xauxp_xmfol_vth_mv = abs(@m.xdut.xamp.xauxp.xmfol.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xauxp_xmfol_margin_mv = $&xauxp_xmfol_margin_mv"
echo "op_xauxp_xmfol_vth_mv = $&xauxp_xmfol_vth_mv"
let vds = abs(@m.xdut.xamp.xauxp.xmfcas.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxp.xmfcas.msky130_fd_pr__nfet_01v8[vdsat])
let xauxp_xmfcas_margin_mv = (vds - vdsat) * 1000
let xauxp_xmfcas_vth_mv = abs(@m.xdut.xamp.xauxp.xmfcas.msky130_fd_pr__nfet_01v8[vth]) * 1000
echo "op_xauxp_xmfcas_margin_mv = $&xauxp_xmfcas_margin_mv"
echo "op_xauxp_xmfcas_vth_mv = $&xauxp_xmfcas_vth_mv"
let vds = abs(@m.xdut.xamp.xauxp.xmshunt.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxp.xmshunt.msky130_fd_pr__pfet_01v8[vdsat])
let xauxp_xmshunt_margin_mv = (vds - vdsat) * 1000
let xauxp_xmshunt_vth_mv = abs(@m.xdut.xamp.xauxp.xmshunt.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xauxp_xmshunt_margin_mv = $&xauxp_xmshunt_margin_mv"
echo "op_xauxp_xmshunt_vth_mv = $&xauxp_xmshunt_vth_mv"
let vds = abs(@m.xdut.xamp.xauxp.xminp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxp.xminp.msky130_fd_pr__pfet_01v8[vdsat])
let xauxp_xminp_margin_mv = (vds - vdsat) * 1000
let xauxp_xminp_vth_mv = abs(@m.xdut.xamp.xauxp.xminp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xauxp_xminp_margin_mv = $&xauxp_xminp_margin_mv"
echo "op_xauxp_xminp_vth_mv = $&xauxp_xminp_vth_mv"
let vds = abs(@m.xdut.xamp.xauxp.xmpcp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxp.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let xauxp_xmpcp_margin_mv = (vds - vdsat) * 1000
let xauxp_xmpcp_vth_mv = abs(@m.xdut.xamp.xauxp.xmpcp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xauxp_xmpcp_margin_mv = $&xauxp_xmpcp_margin_mv"
echo "op_xauxp_xmpcp_vth_mv = $&xauxp_xmpcp_vth_mv"
let vds = abs(@m.xdut.xamp.xauxp.xmpbp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xauxp.xmpbp.msky130_fd_pr__pfet_01v8[vdsat])
let xauxp_xmpbp_margin_mv = (vds - vdsat) * 1000
let xauxp_xmpbp_vth_mv = abs(@m.xdut.xamp.xauxp.xmpbp.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xauxp_xmpbp_margin_mv = $&xauxp_xmpbp_margin_mv"
echo "op_xauxp_xmpbp_vth_mv = $&xauxp_xmpbp_vth_mv"
let vds = abs(@m.xdut.xamp.xdac.xmcas_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xdac.xmcas_p.msky130_fd_pr__pfet_01v8[vdsat])
let xdac_xmcas_p_margin_mv = (vds - vdsat) * 1000
let xdac_xmcas_p_vth_mv = abs(@m.xdut.xamp.xdac.xmcas_p.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xdac_xmcas_p_margin_mv = $&xdac_xmcas_p_margin_mv"
echo "op_xdac_xmcas_p_vth_mv = $&xdac_xmcas_p_vth_mv"
let vds = abs(@m.xdut.xamp.xdac.xmu9.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xamp.xdac.xmu9.msky130_fd_pr__pfet_01v8[vdsat])
let xdac_xmu9_margin_mv = (vds - vdsat) * 1000
let xdac_xmu9_vth_mv = abs(@m.xdut.xamp.xdac.xmu9.msky130_fd_pr__pfet_01v8[vth]) * 1000
echo "op_xdac_xmu9_margin_mv = $&xdac_xmu9_margin_mv"
echo "op_xdac_xmu9_vth_mv = $&xdac_xmu9_vth_mv"
let xoutput_xmpdop_off_na = abs(@m.xdut.xamp.xoutput.xmpdop.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "op_xoutput_xmpdop_off_na = $&xoutput_xmpdop_off_na"
let xoutput_xmpdgp_off_na = abs(@m.xdut.xamp.xoutput.xmpdgp.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "op_xoutput_xmpdgp_off_na = $&xoutput_xmpdgp_off_na"
let xoutput_xmrsp_off_na = abs(@m.xdut.xamp.xoutput.xmrsp.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "op_xoutput_xmrsp_off_na = $&xoutput_xmrsp_off_na"
let xoutput_xmo1pn_off_na = abs(@m.xdut.xamp.xoutput.xmo1pn.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "op_xoutput_xmo1pn_off_na = $&xoutput_xmo1pn_off_na"
let xoutput_xmo1pp_off_na = abs(@m.xdut.xamp.xoutput.xmo1pp.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "op_xoutput_xmo1pp_off_na = $&xoutput_xmo1pp_off_na"
let xinput_xmshm_off_na = abs(@m.xdut.xamp.xinput.xmshm.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "op_xinput_xmshm_off_na = $&xinput_xmshm_off_na"
let xinput_xmshn_off_na = abs(@m.xdut.xamp.xinput.xmshn.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "op_xinput_xmshn_off_na = $&xinput_xmshn_off_na"
let xinput_xmshp_off_na = abs(@m.xdut.xamp.xinput.xmshp.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "op_xinput_xmshp_off_na = $&xinput_xmshp_off_na"
let xsense_xmin_pa_off_na = abs(@m.xdut.xamp.xsense.xmin_pa.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "op_xsense_xmin_pa_off_na = $&xsense_xmin_pa_off_na"
let node_o1p = v(xdut.xamp.o1p) * 1000
echo "op_o1p_mv = $&node_o1p"
let node_xp = v(xdut.xamp.xp) * 1000
echo "op_xp_mv = $&node_xp"
let node_yp = v(xdut.xamp.yp) * 1000
echo "op_yp_mv = $&node_yp"
let node_gcn_p = v(xdut.xamp.gcn_p) * 1000
echo "op_gcn_p_mv = $&node_gcn_p"
let node_gcp_p = v(xdut.xamp.gcp_p) * 1000
echo "op_gcp_p_mv = $&node_gcp_p"
let node_vref_hi = v(xdut.xamp.vref_hi) * 1000
echo "op_vref_hi_mv = $&node_vref_hi"
let node_vref_lo = v(xdut.xamp.vref_lo) * 1000
echo "op_vref_lo_mv = $&node_vref_lo"
let node_vpre = v(xdut.xamp.vpre) * 1000
echo "op_vpre_mv = $&node_vpre"
let node_m_p = v(xdut.xamp.m_p) * 1000
echo "op_m_p_mv = $&node_m_p"
let node_tail = v(xdut.xamp.xinput.tail) * 1000
echo "op_tail_mv = $&node_tail"
let node_auxn_p = v(xdut.xamp.xauxn.p) * 1000
echo "op_auxn_p_mv = $&node_auxn_p"
let node_auxn_shunt_gate = v(xdut.xamp.xauxn.gs) * 1000
echo "op_auxn_shunt_gate_mv = $&node_auxn_shunt_gate"
let node_auxp_p = v(xdut.xamp.xauxp.p) * 1000
echo "op_auxp_p_mv = $&node_auxp_p"
let node_auxp_shunt_gate = v(xdut.xamp.xauxp.gs) * 1000
echo "op_auxp_shunt_gate_mv = $&node_auxp_shunt_gate"
.endc
.end
