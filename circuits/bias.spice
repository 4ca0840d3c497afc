.subckt bias vdd vss en nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux

* enable inverters
* the inverters and the switches that hold off full vdd use l = 0.5, because minimum-length
* devices leak about 0.2 uA each at ff, 125 C in power-down
xmen_inv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_inv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmen_buf_p en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_buf_n en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core
* low-voltage cascodes from the ncas and pcas legs hold every core device near 0.16 V of VDS.
* without them the current moves 30 %/V with the supply and the supply-ramp start-up misses
* its 1 % band.
* N unit, 10 uA, its gate is nbias
xmcore_n1 core_n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcore_ncas1 nbias ncas core_n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four N units (K = 4), moderate inversion gives a dVGS near 55 mV
xmcore_n2 core_n2 nbias core_source vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* about 5.5 kOhm sets 10 uA at tt
xrcore core_source vss vss sky130_fd_pr__res_high_po w=1 l=15.75
xmcore_ncas2 pbias ncas core_n2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmcore_p1 core_p1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcore_pcas1 nbias pcas core_p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* P unit, 10 uA, its gate is pbias
xmcore_p2 core_p2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcore_pcas2 pbias pcas core_p2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* weak pull-up, about 0.3 uA, so the sense device wins once nbias is up. it is two l = 20
* devices in series because a single l = 25 device finds no model bin in the installed kit.
xmstart_pull_top start_pull en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second half of the pull-up
xmstart_pull_bottom start en_n start_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* N unit size, sinks far more than the pull-up whenever the core runs
xmstart_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pulls pbias down by tens of uA while start is high
xmstart_inject pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstart_off start en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core clamps
* hold the core in its zero state while en is low; they carry no current when on, so they are minimum size
xmoff_nbias nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_pbias pbias en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_core_n1 core_n1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_core_n2 core_n2 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_core_p1 core_p1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_core_p2 core_p2 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn leg
* four 0.7 P units, 28 uA, so that vbn recharges both batteries within the preset count
xmvbn_p vbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
* four 0.7 N units, same density as nbias
xmvbn_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xmoff_vbn vbn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ncas leg
* about 3 uA, a narrow PMOS runs denser than the P unit
xmncas_p ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 60 kOhm puts ncas about 0.2 V above nbias with the diode below
* the long resistors are drawn as serpentines of series units near 15.5 um, each resistor
* keeping its former value. they are 0.36 um wide because magic extracts a 0.35 um body as
* res_high_po_0p35, a model with a 14 % higher sheet value than the generic device's
xrncas1 ncas ncas_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=14.755
xrncas2 ncas_r_1 ncas_r_2 vss sky130_fd_pr__res_high_po w=0.36 l=14.755
xrncas3 ncas_r_2 ncas_r_3 vss sky130_fd_pr__res_high_po w=0.36 l=14.755
xrncas4 ncas_r_3 ncas_diode vss sky130_fd_pr__res_high_po w=0.36 l=14.755
* narrow diode, its offset from nbias is trimmed out by the resistor
xmncas_n ncas_diode ncas_diode vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmoff_ncas ncas en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pcas leg
* narrow diode, its offset from pbias is trimmed out by the resistor
xmpcas_p pcas_diode pcas_diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 110 kOhm at 2 uA puts pcas about 0.2 V below pbias with the diode above
xrpcas1 pcas_diode pcas_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=15.38
xrpcas2 pcas_r_1 pcas_r_2 vss sky130_fd_pr__res_high_po w=0.36 l=15.38
xrpcas3 pcas_r_2 pcas_r_3 vss sky130_fd_pr__res_high_po w=0.36 l=15.38
xrpcas4 pcas_r_3 pcas_r_4 vss sky130_fd_pr__res_high_po w=0.36 l=15.38
xrpcas5 pcas_r_4 pcas_r_5 vss sky130_fd_pr__res_high_po w=0.36 l=15.38
xrpcas6 pcas_r_5 pcas_r_6 vss sky130_fd_pr__res_high_po w=0.36 l=15.38
xrpcas7 pcas_r_6 pcas vss sky130_fd_pr__res_high_po w=0.36 l=15.38
* copy of the aux N unit, 2 uA, avoids a narrow mirror off nbias
xmpcas_n pcas naux vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff_pcas pcas en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* naux leg
* 2 uA, a narrow PMOS runs denser than the P unit, so w is trimmed below 4
xmnaux_p naux pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
* aux N unit diode
xmnaux_n naux naux vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff_naux naux en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* paux leg
* aux P unit diode
xmpaux_p paux paux vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of the aux N unit, so the 2 uA needs no narrow mirror
xmpaux_n paux naux vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff_paux paux en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vpre replica
* two output PMOS fingers at 7.5 uA each, 1/gm of a few kOhm
xmvpre_p vpre vpre vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 1.5 N units, 15 uA, fingers kept in the wide-device bin. the gate is vbn, like MON's and the
* preset booster's, so that vpre copies MOP at the current MON carries
xmvpre_n vpre vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xmoff_vpre vpre en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref_lo
* the tap is a fraction of an N diode VGS plus the drop of a PTAT-like current in the series
* resistor. the two temperature slopes cancel for the resistor values below, which were
* fitted at the four corners.
* wide-bin device, about 3.8 uA
xmlo_p lo_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* sets the PTAT share
xrlo_series1 lo_top lo_series_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=17.59
xrlo_series2 lo_series_r_1 lo_diode vss sky130_fd_pr__res_high_po w=0.36 l=17.59
* wide-bin diode, about 2.5 uA after the divider
xmlo_n lo_diode lo_diode vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* switch, small against the divider
xmlo_link lo_top en_buf lo_link vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* divider top
xrlo_top1 lo_link lo_top_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top2 lo_top_r_1 lo_top_r_2 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top3 lo_top_r_2 lo_top_r_3 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top4 lo_top_r_3 lo_top_r_4 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top5 lo_top_r_4 lo_top_r_5 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top6 lo_top_r_5 lo_top_r_6 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top7 lo_top_r_6 lo_top_r_7 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top8 lo_top_r_7 lo_top_r_8 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top9 lo_top_r_8 lo_top_r_9 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top10 lo_top_r_9 lo_top_r_10 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top11 lo_top_r_10 lo_top_r_11 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top12 lo_top_r_11 lo_top_r_12 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top13 lo_top_r_12 lo_top_r_13 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top14 lo_top_r_13 lo_top_r_14 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top15 lo_top_r_14 lo_top_r_15 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top16 lo_top_r_15 lo_top_r_16 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top17 lo_top_r_16 lo_top_r_17 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top18 lo_top_r_17 lo_top_r_18 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top19 lo_top_r_18 lo_top_r_19 vss sky130_fd_pr__res_high_po w=0.36 l=15.735
xrlo_top20 lo_top_r_19 vref_lo vss sky130_fd_pr__res_high_po w=0.36 l=15.735
* divider bottom
xrlo_bottom1 vref_lo lo_bottom_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom2 lo_bottom_r_1 lo_bottom_r_2 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom3 lo_bottom_r_2 lo_bottom_r_3 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom4 lo_bottom_r_3 lo_bottom_r_4 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom5 lo_bottom_r_4 lo_bottom_r_5 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom6 lo_bottom_r_5 lo_bottom_r_6 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom7 lo_bottom_r_6 lo_bottom_r_7 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom8 lo_bottom_r_7 lo_bottom_r_8 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom9 lo_bottom_r_8 lo_bottom_r_9 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom10 lo_bottom_r_9 lo_bottom_r_10 vss sky130_fd_pr__res_high_po w=0.36 l=15.72
xrlo_bottom11 lo_bottom_r_10 lo_foot vss sky130_fd_pr__res_high_po w=0.36 l=15.72
* switch, small against the divider, long for low leakage
xmlo_foot lo_foot en_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_lo_top lo_top en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_vref_lo vref_lo en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref_hi
* a fraction of a P diode VSG plus a current drawn out of the tap. the PMOS VSG falls much
* faster with temperature than the NMOS VGS, so the current share is larger than in vref_lo.
* long wide-bin device, about 4.8 uA
xmhi_n hi_diode nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* wide-bin diode, about 2.8 uA after the divider
xmhi_p hi_diode hi_diode vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* NMOS switch, the node sits too low for a PMOS at ss_cold
xmhi_link hi_diode en_buf hi_link vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* divider bottom
xrhi_bottom1 hi_link hi_bottom_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom2 hi_bottom_r_1 hi_bottom_r_2 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom3 hi_bottom_r_2 hi_bottom_r_3 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom4 hi_bottom_r_3 hi_bottom_r_4 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom5 hi_bottom_r_4 hi_bottom_r_5 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom6 hi_bottom_r_5 hi_bottom_r_6 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom7 hi_bottom_r_6 hi_bottom_r_7 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom8 hi_bottom_r_7 hi_bottom_r_8 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom9 hi_bottom_r_8 hi_bottom_r_9 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom10 hi_bottom_r_9 hi_bottom_r_10 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom11 hi_bottom_r_10 hi_bottom_r_11 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom12 hi_bottom_r_11 hi_bottom_r_12 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom13 hi_bottom_r_12 hi_bottom_r_13 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom14 hi_bottom_r_13 hi_bottom_r_14 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom15 hi_bottom_r_14 hi_bottom_r_15 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom16 hi_bottom_r_15 hi_bottom_r_16 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom17 hi_bottom_r_16 hi_bottom_r_17 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom18 hi_bottom_r_17 hi_bottom_r_18 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom19 hi_bottom_r_18 hi_bottom_r_19 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom20 hi_bottom_r_19 hi_bottom_r_20 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom21 hi_bottom_r_20 hi_bottom_r_21 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom22 hi_bottom_r_21 hi_bottom_r_22 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom23 hi_bottom_r_22 hi_bottom_r_23 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom24 hi_bottom_r_23 hi_bottom_r_24 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom25 hi_bottom_r_24 hi_bottom_r_25 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom26 hi_bottom_r_25 hi_bottom_r_26 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom27 hi_bottom_r_26 hi_bottom_r_27 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom28 hi_bottom_r_27 hi_bottom_r_28 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom29 hi_bottom_r_28 hi_bottom_r_29 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom30 hi_bottom_r_29 hi_bottom_r_30 vss sky130_fd_pr__res_high_po w=0.36 l=15.5
xrhi_bottom31 hi_bottom_r_30 vref_hi vss sky130_fd_pr__res_high_po w=0.36 l=15.5
* divider top
xrhi_top1 vref_hi hi_top_r_1 vss sky130_fd_pr__res_high_po w=0.36 l=15.525
xrhi_top2 hi_top_r_1 hi_top_r_2 vss sky130_fd_pr__res_high_po w=0.36 l=15.525
xrhi_top3 hi_top_r_2 hi_head vss sky130_fd_pr__res_high_po w=0.36 l=15.525
* switch, small against the divider, long for low leakage
xmhi_head hi_head en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long wide-bin device, about 3 uA out of the tap
xmhi_ptat vref_hi nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoff_hi_diode hi_diode en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_vref_hi vref_hi en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
