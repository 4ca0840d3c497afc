* auxiliary amplifier of the pmos cascodes mcn (nmos inputs, senses x)

.subckt aux_n vdd vss xp xn vref_hi gcn_p gcn_n ncas pcas naux paux

* flipped voltage follower
* replica of one input half at 3 uA, so its vgs cancels the input vgs and x settles on vref_hi
xmfol d1 vref_hi p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 6 uA, three paux units, vsd near 0.25 V
xmfsrc d1 paux vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* the folded cascode is the level shift: p tracks vdd while the shunt gate stays one vgs above vss
* low density on pcas puts d1 about 0.25 V below vdd, short l keeps the d1 pole high
xmfcas gs pcas d1 vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.35 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58
* 3 uA, 1.5 naux units
xmfsink gs naux vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sinks 9 uA from p at about the n-unit vgs
xmshunt p gs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* dominant pole of the follower loop: below about 10 MHz the aux loops move p and would
* otherwise eat its phase, so p is an ac ground for differential signals only
xcgs gs vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* half for side p
* 3 uA in weak inversion for gm
xminp fnp xp p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 6 uA, input plus output branch
xmsrcp fnp paux vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as xmfcas so that fnp matches d1
xmc1p qp pcas fnp vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.35 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58
* gate on vss and body on source: a pcas-derived gate runs out of supply at 1.62 V
xmc2p gcn_p vss qp qp sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* low-voltage cascode, dense enough on ncas to leave tp near 0.12 V
xmncp gcn_p ncas tp vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 3 uA
xmnbp tp naux vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sets the aux crossover, rc keeps the high-frequency floor of the loop gain low
xrcp gcn_p rcp vss sky130_fd_pr__res_high_po_0p35 l=2.5
xccp rcp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* half for side n, sizes as side p
xminn fnn xn p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrcn fnn paux vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmc1n qn pcas fnn vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.35 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58
xmc2n gcn_n vss qn qn sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmncn gcn_n ncas tn vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmnbn tn naux vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrcn gcn_n rcn vss sky130_fd_pr__res_high_po_0p35 l=2.5
xccn rcn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends
