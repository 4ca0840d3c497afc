.subckt input_stage vdd vss vip vin o1p o1n xp xn yp yn gcn_p gcn_n gcp_p gcp_n cm_ctrl nbias pbias preset
+ m_p m_n

* tail, 6 N units for 2 Ib = 60 uA; wide so that vdsat stays near 70 mV at ss_cold
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121 ps=121

* input pair, W/L 320 in weak inversion for gm/Id near 25 and a low VGS at 0.81 V input common mode;
* 80 um2 each, because the pair holds the largest share of the offset
xminp m_n vip tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
xminm m_p vin tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321

* loads, gates on the local common-mode node; L of 1 lowers their gm/Id and so their share of the offset
xminl1 m_n cm1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=81 ps=81
xminl2 m_p cm1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=81 ps=81

* resistive local common-mode feedback, R_CMIN about 4 kOhm for a first-stage gain near 3
* each is two parallel pairs of units in series, the same resistance as one unit, so that the
* layout can interdigitate the two about a common centre
xrcm1a m_n rcm_a vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm1b m_n rcm_a vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm1c rcm_a cm1 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm1d rcm_a cm1 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2a m_p rcm_b vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2b m_p rcm_b vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2c rcm_b cm1 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xrcm2d rcm_b cm1 vss sky130_fd_pr__res_high_po_0p69 l=7.6

* stage 2 drivers, copies of the loads at 30 uA; their gate area sets the M node pole, so it is kept at 40 um2
xmnp xp m_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=81 ps=81
xmnn xn m_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=81 ps=81

* regulated cascodes, gates from AuxN; wide and short for a low VSG, so the gate stays above the AuxN floor at ss_cold
xmcnp o1p gcn_p xp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=23.2 as=23.2 pd=161 ps=161
xmcnn o1n gcn_n xn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=23.2 as=23.2 pd=161 ps=161

* regulated cascodes, gates from AuxP
xmcpp o1p gcp_p yp vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=41 ps=41
xmcpn o1n gcp_n yn vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=41 ps=41

* class-AB sinks, 6 N units at L of 1 for matching
xmpp yp dp vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=121 ps=121
xmpn yn dn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=121 ps=121

* sink diodes, matched to the sinks
xmdp dp dp vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=121 ps=121
xmdn dn dn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=121 ps=121

* half copies of the drivers on the opposite M node, 15 uA into each diode
xmncp dp m_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
xmncn dn m_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

* common-mode current into the diodes, 15 uA nominal from cm_ctrl
xmcmp dp cm_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=81 ps=81
xmcmn dn cm_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=81 ps=81

* preset buffer
xmi1n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2n preset_on preset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p preset_on preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input short during preset; the nfet carries it at mid-rail, about 1 kOhm against 10 kOhm of source.
* l = 0.5 on this switch and the M-node short, because both sit on high-impedance nodes when off
xmshn vip preset_on vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21 ps=21
xmshp vip preset_b vin vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21 ps=21

* M nodes shorted during preset; at ss_cold the input gate above stops conducting at mid-rail, while
* the M nodes sit one VSG below vdd, low enough for an nfet
xmshm m_p preset_on m_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21 ps=21

.ends input_stage
