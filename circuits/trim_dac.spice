* typed out by scripts/make_trim_dac.py
.subckt trim_dac vdd vss m_p m_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 power_on pbias vref_lo

* power-down control
* long channels, because minimum-length inverters leak near 0.2 uA each at ff, 125 C
xmpon_n pon_b power_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpon_p pon_b power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cpon_b pon_b vss 3f

* reference current, vref_lo over a resistor of the bias core's kind, so that the unit
* follows 1/R as the pair's gm does and not kT/q
* pmos pair, weak inversion for a low VSG at the 0.25 V input at ss_cold
xmota_ref ota_mirror vref_lo ota_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmota_fb ota_out rtop ota_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 uA off the P unit; its offset only scales the LSB
xmota_tail ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmota_diode ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmota_load ota_out ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole of the regulation loop, ahead of the follower pole at rtop
xcota ota_out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmpass vp ota_out rtop vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 23 core segments, about 127 kOhm, 2 uA at 0.25 V
xrref1 rtop r1 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref9 r8 r9 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref10 r9 r10 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref11 r10 r11 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref12 r11 r12 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref13 r12 r13 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref14 r13 r14 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref15 r14 r15 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref16 r15 r16 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref17 r16 r17 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref18 r17 r18 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref19 r18 r19 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref20 r19 r20 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref21 r20 r21 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref22 r21 r22 vss sky130_fd_pr__res_high_po w=1 l=15.75
xrref23 r22 vss vss sky130_fd_pr__res_high_po w=1 l=15.75
* 4:1 mirror into the gate line; its error only scales the LSB
xmpd1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm ng vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cota_tail ota_tail vss 2f
cota_mirror ota_mirror vss 2f
cota_out ota_out vss 2f
crtop rtop vss 5f
cvp vp vss 3f

* power-down clamps, off in normal operation and on slow nodes, so l = 0.5
xmoff_ota ota_out pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_ng ng pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_vp vp power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode units, the same stacks as the sinks
* unit sink: four w = 1, l = 19 devices in series, 76 um2 for about 0.3% sigma at 0.25 V
* overdrive; l = 19 is the longest channel with a model bin
xmdiode1_0 ng ng mdiode1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode1_1 mdiode1_1 ng mdiode1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode1_2 mdiode1_2 ng mdiode1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode1_3 mdiode1_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode2_0 ng ng mdiode2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode2_1 mdiode2_1 ng mdiode2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode2_2 mdiode2_2 ng mdiode2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode2_3 mdiode2_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode3_0 ng ng mdiode3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode3_1 mdiode3_1 ng mdiode3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode3_2 mdiode3_2 ng mdiode3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode3_3 mdiode3_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode4_0 ng ng mdiode4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode4_1 mdiode4_1 ng mdiode4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode4_2 mdiode4_2 ng mdiode4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode4_3 mdiode4_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cng ng vss 20f

* t5, 1 unit
xmu5_1_0 b5 ng mu5_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu5_1_1 mu5_1_1 ng mu5_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu5_1_2 mu5_1_2 ng mu5_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu5_1_3 mu5_1_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cb5 b5 vss 2f

* t6, 2 units
xmu6_1_0 b6 ng mu6_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_1_1 mu6_1_1 ng mu6_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_1_2 mu6_1_2 ng mu6_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_1_3 mu6_1_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_2_0 b6 ng mu6_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_2_1 mu6_2_1 ng mu6_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_2_2 mu6_2_2 ng mu6_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu6_2_3 mu6_2_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cb6 b6 vss 3f

* t7, 4 units
xmu7_1_0 b7 ng mu7_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_1_1 mu7_1_1 ng mu7_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_1_2 mu7_1_2 ng mu7_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_1_3 mu7_1_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_2_0 b7 ng mu7_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_2_1 mu7_2_1 ng mu7_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_2_2 mu7_2_2 ng mu7_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_2_3 mu7_2_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_3_0 b7 ng mu7_3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_3_1 mu7_3_1 ng mu7_3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_3_2 mu7_3_2 ng mu7_3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_3_3 mu7_3_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_4_0 b7 ng mu7_4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_4_1 mu7_4_1 ng mu7_4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_4_2 mu7_4_2 ng mu7_4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu7_4_3 mu7_4_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cb7 b7 vss 4f

* t8, 8 units
xmu8_1_0 b8 ng mu8_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_1_1 mu8_1_1 ng mu8_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_1_2 mu8_1_2 ng mu8_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_1_3 mu8_1_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_2_0 b8 ng mu8_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_2_1 mu8_2_1 ng mu8_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_2_2 mu8_2_2 ng mu8_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_2_3 mu8_2_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_3_0 b8 ng mu8_3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_3_1 mu8_3_1 ng mu8_3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_3_2 mu8_3_2 ng mu8_3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_3_3 mu8_3_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_4_0 b8 ng mu8_4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_4_1 mu8_4_1 ng mu8_4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_4_2 mu8_4_2 ng mu8_4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_4_3 mu8_4_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_5_0 b8 ng mu8_5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_5_1 mu8_5_1 ng mu8_5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_5_2 mu8_5_2 ng mu8_5_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_5_3 mu8_5_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_6_0 b8 ng mu8_6_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_6_1 mu8_6_1 ng mu8_6_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_6_2 mu8_6_2 ng mu8_6_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_6_3 mu8_6_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_7_0 b8 ng mu8_7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_7_1 mu8_7_1 ng mu8_7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_7_2 mu8_7_2 ng mu8_7_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_7_3 mu8_7_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_8_0 b8 ng mu8_8_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_8_1 mu8_8_1 ng mu8_8_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_8_2 mu8_8_2 ng mu8_8_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu8_8_3 mu8_8_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cb8 b8 vss 6f

* t9, 16 units
xmu9_1_0 b9 ng mu9_1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_1_1 mu9_1_1 ng mu9_1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_1_2 mu9_1_2 ng mu9_1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_1_3 mu9_1_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_2_0 b9 ng mu9_2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_2_1 mu9_2_1 ng mu9_2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_2_2 mu9_2_2 ng mu9_2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_2_3 mu9_2_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_3_0 b9 ng mu9_3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_3_1 mu9_3_1 ng mu9_3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_3_2 mu9_3_2 ng mu9_3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_3_3 mu9_3_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_4_0 b9 ng mu9_4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_4_1 mu9_4_1 ng mu9_4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_4_2 mu9_4_2 ng mu9_4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_4_3 mu9_4_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_5_0 b9 ng mu9_5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_5_1 mu9_5_1 ng mu9_5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_5_2 mu9_5_2 ng mu9_5_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_5_3 mu9_5_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_6_0 b9 ng mu9_6_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_6_1 mu9_6_1 ng mu9_6_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_6_2 mu9_6_2 ng mu9_6_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_6_3 mu9_6_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_7_0 b9 ng mu9_7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_7_1 mu9_7_1 ng mu9_7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_7_2 mu9_7_2 ng mu9_7_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_7_3 mu9_7_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_8_0 b9 ng mu9_8_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_8_1 mu9_8_1 ng mu9_8_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_8_2 mu9_8_2 ng mu9_8_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_8_3 mu9_8_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_9_0 b9 ng mu9_9_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_9_1 mu9_9_1 ng mu9_9_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_9_2 mu9_9_2 ng mu9_9_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_9_3 mu9_9_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_10_0 b9 ng mu9_10_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_10_1 mu9_10_1 ng mu9_10_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_10_2 mu9_10_2 ng mu9_10_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_10_3 mu9_10_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_11_0 b9 ng mu9_11_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_11_1 mu9_11_1 ng mu9_11_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_11_2 mu9_11_2 ng mu9_11_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_11_3 mu9_11_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_12_0 b9 ng mu9_12_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_12_1 mu9_12_1 ng mu9_12_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_12_2 mu9_12_2 ng mu9_12_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_12_3 mu9_12_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_13_0 b9 ng mu9_13_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_13_1 mu9_13_1 ng mu9_13_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_13_2 mu9_13_2 ng mu9_13_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_13_3 mu9_13_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_14_0 b9 ng mu9_14_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_14_1 mu9_14_1 ng mu9_14_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_14_2 mu9_14_2 ng mu9_14_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_14_3 mu9_14_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_15_0 b9 ng mu9_15_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_15_1 mu9_15_1 ng mu9_15_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_15_2 mu9_15_2 ng mu9_15_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_15_3 mu9_15_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_16_0 b9 ng mu9_16_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_16_1 mu9_16_1 ng mu9_16_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_16_2 mu9_16_2 ng mu9_16_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu9_16_3 mu9_16_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cb9 b9 vss 10f

* the last unit, split by 32 equal fingers on the gate line into t0 to t4 and the fixed
* half LSB; the fingers sum to the unit exactly, so their mismatch moves t0 to t4 alone.
* w = 1, l = 4 puts them in weak inversion with about 5% sigma each
xmlsb_0 lsb ng mlsb_1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlsb_1 mlsb_1 ng mlsb_2 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlsb_2 mlsb_2 ng mlsb_3 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlsb_3 mlsb_3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clsb lsb vss 5f
xmf_b0_1 b0 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b1_1 b1 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b1_2 b1 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b2_1 b2 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b2_2 b2 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b2_3 b2 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b2_4 b2 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_1 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_2 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_3 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_4 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_5 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_6 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_7 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b3_8 b3 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_1 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_2 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_3 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_4 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_5 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_6 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_7 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_8 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_9 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_10 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_11 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_12 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_13 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_14 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_15 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b4_16 b4 ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_bfix_1 bfix ng lsb vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cb0 b0 vss 2f
cb1 b1 vss 2f
cb2 b2 vss 2f
cb3 b3 vss 2f
cb4 b4 vss 2f
cbfix bfix vss 2f

* steering: a high bit sinks from m_n, which lowers V(vip) - V(vin) in the loop
* every switch touches an M node and one of each pair is off, so l = 0.5 at minimum width
xmsn0 m_n t0 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp0 m_p t0_b b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn1 m_n t1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp1 m_p t1_b b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 m_n t2 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 m_p t2_b b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn3 m_n t3 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp3 m_p t3_b b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn4 m_n t4 b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp4 m_p t4_b b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn5 m_n t5 b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp5 m_p t5_b b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn6 m_n t6 b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp6 m_p t6_b b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn7 m_n t7 b7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp7 m_p t7_b b7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn8 m_n t8 b8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp8 m_p t8_b b8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn9 m_n t9 b9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp9 m_p t9_b b9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the fixed half LSB always sinks from m_p, so mid-scale is balanced; the pair matches the
* others so that both M nodes see the same switches
xmsfix_p m_p vdd bfix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsfix_n m_n vss bfix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit inverters, long channels for power-down leakage
xminv0_n t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv0_p t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv1_n t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv1_p t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv2_n t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv2_p t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv3_n t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv3_p t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv4_n t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv4_p t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv5_n t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv5_p t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv6_n t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv6_p t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv7_n t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv7_p t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv8_n t8_b t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv8_p t8_b t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv9_n t9_b t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv9_p t9_b t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ct0_b t0_b vss 2f
ct1_b t1_b vss 2f
ct2_b t2_b vss 2f
ct3_b t3_b vss 2f
ct4_b t4_b vss 2f
ct5_b t5_b vss 2f
ct6_b t6_b vss 2f
ct7_b t7_b vss 2f
ct8_b t8_b vss 2f
ct9_b t9_b vss 2f

.ends trim_dac
