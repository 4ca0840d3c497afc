.subckt trim_sense vdd vss sp sn chop integrate latch trim_on decision nbias pbias

* input buffers
* every logic device is l = 0.5 and narrow, because at ff, 125 C a minimum-length device leaks
* about 0.2 uA with vdd across it, twice the whole budget of the cell outside trim
xmon_n1 on_b trim_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmon_p1 on_b trim_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon_n2 on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmon_p2 on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchop_n1 chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmchop_p1 chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchop_n2 chop_buf chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmchop_p2 chop_buf chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmint_n1 integrate_b integrate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmint_p1 integrate_b integrate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmint_n2 integrate_buf integrate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmint_p2 integrate_buf integrate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the latch clock is twice as wide: latch_b and latch_buf each carry about 70 fF of wiring in the
* drawn cell, and the decision must settle 20 ns after latch at ss_cold
xmlatch_n1 latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlatch_p1 latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the latch's clocked tail and four precharge gates
xmlatch_n2 latch_buf latch_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatch_p2 latch_buf latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense phase, trim_on and integrate
xmsense_na sense_b on sense_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsense_nb sense_s integrate_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsense_pa sense_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsense_pb sense_b integrate_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsense_n sense sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsense_p sense sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late copy of the sense phase
* long devices give a few ns, so the auto-zero switches open before the choppers close and
* the choppers open before the auto-zero switches close
xmlate_n1 late_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlate_p1 late_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlate_n2 late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlate_p2 late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* connect: sense and its late copy, so it rises late and falls early
xmconnect_na connect_b sense connect_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmconnect_nb connect_s late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmconnect_pa connect_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmconnect_pb connect_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmconnect_n connect connect_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmconnect_p connect connect_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero: neither sense nor its late copy, so it rises late and falls early
xmzero_na zero sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzero_nb zero late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzero_pa zero_s sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzero_pb zero late zero_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzero_n zero_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzero_p zero_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator reset: zero while latch is low, so a latch that rises with the fall of integrate
* reads the held integrator before it is cleared
xmreset_na reset_b zero reset_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmreset_nb reset_s latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmreset_pa reset_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreset_pb reset_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreset_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmreset_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlapping chop phases
* break before make: an overlap would short the integrating capacitors through the output chopper
xmdraw_na direct_raw chop_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdraw_nb direct_raw crossed_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdraw_pa direct_s chop_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdraw_pb direct_raw crossed_late direct_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdmid_n direct_mid direct_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdmid_p direct_mid direct_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdlate_n direct_late direct_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdlate_p direct_late direct_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxraw_na crossed_raw chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxraw_nb crossed_raw direct_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxraw_pa crossed_s chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxraw_pb crossed_raw direct_late crossed_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxmid_n crossed_mid crossed_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxmid_p crossed_mid crossed_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxlate_n crossed_late crossed_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxlate_p crossed_late crossed_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopper drives, each phase gated by connect and blank_b
xmdir_na direct_b connect direct_ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdir_nb direct_ns direct_late direct_nt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdir_pa direct_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdir_pb direct_b direct_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives six switch gates
xmdir_n direct direct_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdir_p direct direct_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcro_na crossed_b connect crossed_ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcro_nb crossed_ns crossed_late crossed_nt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcro_pa crossed_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcro_pb crossed_b crossed_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the direct drive
xmcro_n crossed crossed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcro_p crossed crossed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input chopper drives, open outside trim
xmdin_na direct_in_b direct_late direct_in_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdin_nb direct_in_s on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdin_pa direct_in_b direct_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdin_pb direct_in_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdin_n direct_in direct_in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdin_p direct_in direct_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxin_na crossed_in_b crossed_late crossed_in_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxin_nb crossed_in_s on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxin_pa crossed_in_b crossed_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxin_pb crossed_in_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxin_n crossed_in crossed_in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxin_p crossed_in crossed_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input chopper
* nfet alone: near vdd/2 the pfet's threshold with body effect is above its VSG at every corner.
* l = 0.5 for the leakage rule on sp and sn. an open switch adds about 0.5 fF per um to its
* nodes and a closed one 4.5 fF per um, so outside trim all four are open, and the widths are
* the most that 20 fF on each summing node allows, because their resistance sets much of the
* cell's noise
xmin_pa sp direct_in a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmin_nb sn direct_in b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmin_pb sp crossed_in b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmin_na sn crossed_in a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* keepers hold a at sp and b at sn outside trim, so every open switch on sp and sn holds 0 V or
* the driver's offset. minimum width, because a closed switch loads its node with its channel
xmkeep_a sp on_b a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkeep_b sn on_b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* isolation keeps the pair's gates off a and b outside trim
xmiso_a a on gate_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmiso_b b on gate_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* bias
* P unit copy, 10 uA from pbias
xmref_p ref_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* switch, no current outside trim
xmref_on nref on_b ref_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N unit diode
xmref_n nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* N unit, 10 uA into the load diode
xmload_sink pload nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load diode, degenerated like the loads
xmload_diode pload pload vdd_diode vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 12 kOhm, the loads' drop at 10 uA
xrload_diode vdd vdd_diode vss sky130_fd_pr__res_high_po_0p35 l=11
xmoff_nref nref on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_pload pload on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier
* tail, three N units
xmtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* pair, deep in weak inversion at 13 uA for gm near 300 uS, and 20 um2 each to hold its flicker
* noise at the chop frequency below its thermal noise
xmpair_a pair_d gate_a tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmpair_b pair_c gate_b tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* cascodes; without them the pair's 0.1 MOhm would leak the integrator away within one chop
* period. narrow with a shared drain, because every fF on c and d is charge that the output
* chopper moves between the integrating capacitors at each edge
xmcas_c c vcas pair_c vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcas_d d vcas pair_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* cascode bias rides on the tail: a dense diode at 2 uA sits 0.13 V to 0.17 V above the cascodes'
* VGS, which is then the pair's VDS at every corner and common mode
xmvcas_p vcas pload vdd_vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 kOhm, the loads' drop at 2 uA
xrvcas vdd vdd_vcas vss sky130_fd_pr__res_high_po_0p35 l=55
xmvcas_n vcas vcas tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_vcas vcas on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* loads, 17 uA; 7 kOhm of degeneration (0.12 V) nearly doubles their output resistance and
* cuts their noise, with a shared drain on c and d
xmload_c c pload load_c vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.16 ps=36.32
xmload_d d pload load_d vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.16 ps=36.32
xrload_c vdd load_c vss sky130_fd_pr__res_high_po_0p35 l=6.4
xrload_d vdd load_d vss sky130_fd_pr__res_high_po_0p35 l=6.4

* auto-zero
* it runs while integrate is low, with the input chopper in the state that the integration starts
* in, so it stores the input as well as the offsets. that current is constant on c and d, and
* the output chopper turns it into a square wave that cancels over the whole chop periods
* sinks take the 3 uA that the loads carry above the pair; long for a low gm (about 20 uS), so
* the charge that the switch leaves on the hold node moves the current little. their VGS, near
* 0.87 V at every corner, sets the level of c and d
xmaz_c c hold_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaz_d d hold_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* transmission gates, minimum width at l = 0.5 for the leakage rule on the hold nodes
xmazs_cn c zero hold_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmazs_cp c zero_b hold_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmazs_dn d zero hold_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmazs_dp d zero_b hold_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold capacitors, about 400 fF, so the switch's charge moves the stored current by little
xchold_c hold_c vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xchold_d hold_d vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* l = 1 for the leakage rule on the hold nodes
xmoff_hold_c hold_c on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoff_hold_d hold_d on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset level, a copy of the auto-zero sinks at their own current
* 3 uA, the loads' excess over the pair
xmrep_p vr pload vdd_rep vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=7.58 ps=7.58
* 40 kOhm, the loads' drop at 3 uA
xrrep vdd vdd_rep vss sky130_fd_pr__res_high_po_0p35 l=37
xmrep_n vr vr vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output chopper, the same phases as the input chopper
* transmission gates: near 0.87 V at 1.62 V neither device alone conducts well at every corner.
* 2 um, because at ss_cold a narrower gate drops several mV between c and the integrator, and
* the conductance on c then takes part of the signal current
xmout_cxn c direct x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_cxp c direct_b x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_dyn d direct y vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_dyp d direct_b y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_cyn c crossed y vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_cyp c crossed_b y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_dxn d crossed x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_dxp d crossed_b x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitors, about 400 fF
xcint_x x vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcint_y y vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* integrator reset to the copy level, and x to y
* 4 um nfets: the transmission gates conduct poorly near 0.87 V at ss_cold
xmrst_xn x reset vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrst_xp x reset_b vr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrst_yn y reset vr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrst_yp y reset_b vr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrst_n x reset y vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrst_p x reset_b y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* clocked tail, three N units from nref. the drawn latch carries about 60 fF of wiring on its
* outputs and pair drains, which one unit discharged too late for a decision 20 ns after latch at
* ss_cold. the pair stays near moderate inversion, so its threshold mismatch still sets most of
* the latch's offset
xmsa_clock sa_tail latch_buf sa_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa_tail sa_source nref vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* input pair, 16 um2 each for a threshold near 1.5 mV, a few uV behind the integrator's gain
xmsa_x sa_dx x sa_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmsa_y sa_dy y sa_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmsa_nx out_x out_y sa_dx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa_ny out_y out_x sa_dy vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa_px out_x out_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa_py out_y out_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa_pre_x out_x latch_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa_pre_y out_y latch_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa_pre_dx sa_dx latch_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa_pre_dy sa_dy latch_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal inverters load both latch outputs alike, whatever state the set-reset latch holds
xmset_xn set_x out_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmset_xp set_x out_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmset_yn set_y out_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmset_yp set_y out_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch holds the result while the latch precharges; trim_on low clears it, so
* decision is a low level outside trim
xmsr_qna held set_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr_qnb held held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr_qnc held on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr_qpa held_s1 set_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr_qpb held_s2 held_b held_s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr_qpc held on_b held_s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr_bna held_b set_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr_bnb held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 um, because held_b rises through both and its wiring of about 20 fF set the falling decision
* late at ss_cold
xmsr_bpa held_s3 set_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsr_bpb held_b held held_s3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
xmdec_n decision held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdec_p decision held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blanking
* mismatched input chopper switches leave a differential charge on the pair's gates at every chop
* edge, which drains for tens of ns at ss_cold. blank opens the output chopper and shorts c to d
* meanwhile, so the pair's answer to it never reaches the integrator. listed last, so the mismatch
* draws of the devices above stay as they were

* one delay for each edge, so both blanks end on a falling ramp and are equally long
xmslow_na1 delay_a chop_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmslow_pa1 delay_a chop_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* with 400 fF, blank lasts about 37 ns at ss_cold and 25 ns at tt, longest where the gates
* settle slowest
xrslow_a delay_a ramp_a vss sky130_fd_pr__res_high_po_0p35 l=52
xcslow_a ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xmslow_na2 ramp_a_b ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmslow_pa2 ramp_a_b ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslow_na3 slow_a ramp_a_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmslow_pa3 slow_a ramp_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslow_nb1 delay_b chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmslow_pb1 delay_b chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrslow_b delay_b ramp_b vss sky130_fd_pr__res_high_po_0p35 l=52
xcslow_b ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xmslow_nb2 ramp_b_b ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmslow_pb2 ramp_b_b ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslow_nb3 slow_b ramp_b_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmslow_pb3 slow_b ramp_b_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blank_b: not (chop and slow_a, or chop_b and slow_b)
* the pin itself starts the blanking on a rising edge, so the output chopper opens before the
* input chopper moves
xmblank_na1 blank_b chop blank_s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblank_na2 blank_s1 slow_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblank_nb1 blank_b chop_b blank_s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblank_nb2 blank_s2 slow_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblank_pa1 blank_s3 chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblank_pa2 blank_s3 slow_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblank_pb1 blank_b chop_b blank_s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblank_pb2 blank_b slow_b blank_s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblank_n blank blank_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblank_p blank blank_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopper drives, third inputs
xmdir_nc direct_nt blank_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdir_pc direct_b blank_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcro_nc crossed_nt blank_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcro_pc crossed_b blank_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* c to d while blank is high
* low threshold, because near 0.86 V a standard nfet is nearly off at ss_cold, and whatever c and
* d still differ by when it opens goes to the integrator. minimum width, which equalizes c and d
* in about a ns and adds the least to them
xmshort c blank d vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends trim_sense
