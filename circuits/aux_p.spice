* auxiliary amplifier of the nmos cascodes mcp (pmos inputs, senses y)

.subckt aux_p vdd vss yp yn vref_lo gcp_p gcp_n ncas pcas naux paux

* flipped voltage follower
* replica of one input half; inputs and follower share one well tied to p, so no body effect
xmfol d1 vref_lo p p sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 6 uA, three naux units
xmfsink d1 naux vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the folded cascode is the level shift: p sits near vdd at ss while the shunt gate floats free
xmfcas gs ncas d1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 3 uA
xmfsrc gs paux vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide, so 9 uA needs only about 0.2 V of vsd at ss and 1.62 V
xmshunt p gs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32
* dominant pole of the follower loop, larger than in aux_n. It keeps the follower's peaking
* below the AuxP crossover at ff_cold. A larger one is too slow at power-up, where the shunt
* gate starts near vdd and is pulled down by a net 3 uA, and is still moving at the end of
* preset at ss_hot.
xcgs gs vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* half for side p
* 3 uA in weak inversion for gm
xminp fnp yp p p sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 6 uA, input plus output branch
xmsinkp fnp naux vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* same as xmfcas so that fnp matches d1
xmc1p qp ncas fnp vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* small to keep the qp pole high, gate from the vc2 replica below
xmc2p gcp_p vc2 qp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-voltage cascode, wide on pcas to leave tp near 0.12 V below vdd
xmpcp gcp_p pcas tp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 3 uA
xmpbp tp paux vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* sets the aux crossover, rc keeps the high-frequency floor of the loop gain low
xrcp gcp_p rcp vss sky130_fd_pr__res_high_po_0p35 l=2.5
xccp rcp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* half for side n, sizes as side p
xminn fnn yn p p sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsinkn fnn naux vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc1n qn ncas fnn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmc2n gcp_n vc2 qn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcn gcp_n pcas tn vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpbn tn paux vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrcn gcp_n rcn vss sky130_fd_pr__res_high_po_0p35 l=2.5
xccn rcn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* second cascode bias
* 2 uA, one paux unit
xmvsrc vc2 paux vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of xmc2p
xmvtop vc2 vc2 vm vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion, sets qp near 0.55 V
xmvbot vm vm vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends
