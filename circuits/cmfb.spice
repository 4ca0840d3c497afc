.subckt cmfb vdd vss vop von vocm cm_ctrl nbias pbias

* output common-mode sense, 60 kOhm per side against the 40 kOhm feedback load
* drawn as four series units of l = 13.75 each, interdigitated
xrsp1 vop rsp1 vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsp2 rsp1 rsp2 vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsp3 rsp2 rsp3 vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsp4 rsp3 vcms vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsn1 von rsn1 vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsn2 rsn1 rsn2 vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsn3 rsn2 rsn3 vss sky130_fd_pr__res_high_po_0p35 l=13.75
xrsn4 rsn3 vcms vss sky130_fd_pr__res_high_po_0p35 l=13.75

* sense bypass keeps the sense flat past the loop crossover, top plates on vcms
xcsp vcms vop sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsn vcms von sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* tail, 6 N units
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121 ps=121

* pair, same density as the main input pair
xmcs dsense vcms tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=161 ps=161
xmcr cm_ctrl vocm tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=161 ps=161

* loads; cm_ctrl sits one VSG below vdd so the copies in stage 2 carry about 15 uA. at 86 wide
* rather than 80 the balanced cm_ctrl is centred on its run value over supply and temperature,
* so the preset, which balances the pair, leaves cm_ctrl within a few mV of it
xml1 dsense cmm vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.5 nf=8 ad=24.94 as=24.94 pd=173 ps=173
xml2 cm_ctrl cmm vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.5 nf=8 ad=24.94 as=24.94 pd=173 ps=173

* resistive local common-mode feedback, R_CM about 4 kOhm
* each drawn as two parallel pairs of units in series, the same value
xrcm1a dsense rcm_a vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm1b dsense rcm_a vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm1c rcm_a cmm vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm1d rcm_a cmm vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2a cm_ctrl rcm_b vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2b cm_ctrl rcm_b vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2c rcm_b cmm vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2d rcm_b cmm vss sky130_fd_pr__res_high_po_0p69 l=7.6

.ends cmfb
