.subckt trim_dac vdd vss m_p m_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half power_on pbias vref_lo

* power-down control
* long channels, because minimum-length inverters leak near 0.2 uA each at ff, 125 C
xmpon_n pon_b power_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpon_p pon_b power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference current, vref_lo over a resistor of the bias core's kind, so that the bit currents
* follow 1/R as the input pair's gm does and not kT/q
* pmos pair in weak inversion for a low VSG at the 0.25 V input at ss_cold
xmota_ref ota_mirror vref_lo ota_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmota_fb ota_out rtop ota_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 uA off the P unit; its offset only scales the LSB
xmota_tail ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmota_diode ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmota_load ota_out ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole of the regulation loop, ahead of the follower pole at rtop
xcota ota_out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmpass gate ota_out rtop vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 14 core segments, about 77 kOhm, 3.2 uA at 0.25 V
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
xrref14 r13 vss vss sky130_fd_pr__res_high_po w=1 l=15.75

* gate line
* the reference diode carries about the current of the whole array, so the line charges from vdd
* in a fraction of a microsecond. every device on it is l = 1 with fingers of 2 to 3 um, because
* narrower fingers draw more current per width and would spoil the ratios across corners
xmdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=40.4 l=1 nf=14 ad=11.7 as=11.7 pd=82.9 ps=82.9

* cascode gate, a strong-inversion diode on a copy of the reference amplifier's mirror current,
* so that the joined switches sit about 0.3 V below vdd
xmcas_diode casg casg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcas_sink casg ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps, off in normal operation and on slow nodes, so l = 0.5
xmoff_ota ota_out pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_gate gate power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff_casg casg power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff_jp join_p power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_jn join_n power_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit sources, about 8.6 nA per LSB; t9 to t5 have at least 8 um2 each for about 5% sigma at
* -40 C, so t5 to t7 are stacks of two or three devices
xmu9 d9 gate vdd vdd sky130_fd_pr__pfet_01v8 w=19.4 l=1 nf=7 ad=5.63 as=5.63 pd=39.8 ps=39.8
xmu8 d8 gate vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=1 nf=4 ad=3.02 as=3.02 pd=21.8 ps=21.8
xmu7a d7 gate u7 vdd sky130_fd_pr__pfet_01v8 w=10.9 l=1 nf=4 ad=3.16 as=3.16 pd=22.8 ps=22.8
xmu7b u7 gate vdd vdd sky130_fd_pr__pfet_01v8 w=10.9 l=1 nf=4 ad=3.16 as=3.16 pd=22.8 ps=22.8
xmu6a d6 gate u6 vdd sky130_fd_pr__pfet_01v8 w=6.26 l=1 nf=2 ad=1.82 as=1.82 pd=13.1 ps=13.1
xmu6b u6 gate vdd vdd sky130_fd_pr__pfet_01v8 w=6.26 l=1 nf=2 ad=1.82 as=1.82 pd=13.1 ps=13.1
xmu5a d5 gate u5a vdd sky130_fd_pr__pfet_01v8 w=3.8 l=1 nf=2 ad=1.1 as=1.1 pd=8.18 ps=8.18
xmu5b u5a gate u5b vdd sky130_fd_pr__pfet_01v8 w=3.8 l=1 nf=2 ad=1.1 as=1.1 pd=8.18 ps=8.18
xmu5c u5b gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=1 nf=2 ad=1.1 as=1.1 pd=8.18 ps=8.18

* divider for t4 down to the half element: 18 LSB from one source, split by identical fingers in
* the counts 16, 9, 5, 3, 2 and 1, so that the smallest bits get area without a long gate line
xmudiva div gate udiva vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=2 ad=1.51 as=1.51 pd=10.98 ps=10.98
xmudivb udiva gate udivb vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=2 ad=1.51 as=1.51 pd=10.98 ps=10.98
xmudivc udivb gate vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=2 ad=1.51 as=1.51 pd=10.98 ps=10.98
xmf4 d4 gate div vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=16 ad=6.96 as=6.96 pd=48.6 ps=48.6
xmf3 d3 gate div vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1 nf=9 ad=3.92 as=3.92 pd=27.6 ps=27.6
xmf2 d2 gate div vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmf1 d1 gate div vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=3 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmf0 d0 gate div vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfh dh gate div vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bleed of 8 LSB into each side, so that neither cascode runs dry at the ends of the range
xmbleed_pa join_p gate bleed_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbleed_pb bleed_p gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbleed_na join_n gate bleed_n vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbleed_nb bleed_n gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering, a high pin sends its bit into m_p
xmsp9 join_p t9_b d9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn9 join_n t9 d9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp8 join_p t8_b d8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn8 join_n t8 d8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp7 join_p t7_b d7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn7 join_n t7 d7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp6 join_p t6_b d6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn6 join_n t6 d6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp5 join_p t5_b d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn5 join_n t5 d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp4 join_p t4_b d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn4 join_n t4 d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp3 join_p t3_b d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn3 join_n t3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 join_p t2_b d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 join_n t2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp1 join_p t1_b d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn1 join_n t1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp0 join_p t0_b d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn0 join_n t0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsph join_p t_half_b dh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsnh join_n t_half dh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one cascode a side, so that each M node sees a single small drain
xmcas_p m_p casg join_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcas_n m_n casg join_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pin inverters, long channels for power-down leakage
xminv9_n t9_b t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv9_p t9_b t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv8_n t8_b t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv8_p t8_b t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv7_n t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv7_p t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv6_n t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv6_p t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv5_n t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv5_p t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv4_n t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv4_p t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv3_n t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv3_p t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv2_n t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv2_p t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv1_n t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv1_p t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv0_n t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv0_p t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminvh_n t_half_b t_half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvh_p t_half_b t_half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trim_dac
