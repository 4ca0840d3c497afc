.subckt output_stage vdd vss o1p o1n vop von vbn vpre vocm preset power_on

* control buffers
xmb1n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2n preset_on preset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2p preset_on preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3n power_b power_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3p power_b power_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4n power_ok power_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4p power_ok power_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pmos, 16 fingers at 7.5 uA for 120 uA; L=0.25 for a low VSG so that o1 keeps headroom
xmopp vop o1p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=321 ps=321
xmopn von o1n vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=321 ps=321

* output nmos, 12 N units at 120 uA
xmonp vop gnp vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=241 ps=241
xmonn von gnn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=241 ps=241

* battery, about 5 times the gate capacitance of MON so that o1 steps reach its gate
xcbp o1p gnp sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcbn o1n gnn sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* large bias resistor, about 800 kOhm. the MON gate recovers through it with a time constant near 4 us,
* and the output's slow tail after a step shrinks with that frequency, to about 0.1 mV at tt
* drawn as twelve series units of l = 61 each, in a serpentine
xrlp1 gnp rlp1 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp2 rlp1 rlp2 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp3 rlp2 rlp3 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp4 rlp3 rlp4 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp5 rlp4 rlp5 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp6 rlp5 rlp6 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp7 rlp6 rlp7 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp8 rlp7 rlp8 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp9 rlp8 rlp9 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp10 rlp9 rlp10 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp11 rlp10 rlp11 vss sky130_fd_pr__res_high_po_0p35 l=61
xrlp12 rlp11 vbn vss sky130_fd_pr__res_high_po_0p35 l=61
xrln1 gnn rln1 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln2 rln1 rln2 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln3 rln2 rln3 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln4 rln3 rln4 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln5 rln4 rln5 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln6 rln5 rln6 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln7 rln6 rln7 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln8 rln7 rln8 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln9 rln8 rln9 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln10 rln9 rln10 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln11 rln10 rln11 vss sky130_fd_pr__res_high_po_0p35 l=61
xrln12 rln11 vbn vss sky130_fd_pr__res_high_po_0p35 l=61

* miller compensation, Cc about 4 pF for a 25 MHz loop crossover
xccp o1p ccp sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xccn o1n ccn sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* Rc about 1.5 kOhm, several times 1/gm of the output pair, which puts the zero in the left half
* plane near the crossover, where it returns the phase that the M nodes and summing nodes take.
* a larger Rc holds more drop while slewing and overshoots after it
xrcp ccp vop vss sky130_fd_pr__res_high_po_2p85 l=12
xrcn ccn von vss sky130_fd_pr__res_high_po_2p85 l=12

* preset: battery resistor shorted
* every preset switch on o1 and the MON gates is l = 0.5 to keep its off leakage at 125 C small
xmrsp gnp preset_on vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsn gnn preset_on vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset: o1 held at the MOP gate replica
* transmission gates, because at 1.62 V neither device alone conducts at mid-rail with its body effect.
* three times the width of the l = 0.15 gates, because at l = 0.5 their higher thresholds left o1
* 6.8 mV off vpre at release at ff_hot
xmo1pn o1p preset_on vpre vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=204 ps=204
xmo1pp o1p preset_b vpre vdd sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=48 ad=55.68 as=55.68 pd=396 ps=396
xmo1nn o1n preset_on vpre vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=204 ps=204
xmo1np o1n preset_b vpre vdd sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=48 ad=55.68 as=55.68 pd=396 ps=396

* preset: vpre booster, eight copies of the replica leg at its density
* the drains are switched, so the booster draws no current outside preset and its gates stay put
xmbstp bst_p vpre vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=165 ps=185
xmbstn bst_n vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=16 ad=17.4 as=19.6 pd=125 ps=140
xmbspn bst_p preset_on vpre vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68 ps=68
xmbspp bst_p preset_b vpre vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=132 ps=132
xmbsnn bst_n preset_on vpre vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68 ps=68
xmbsnp bst_n preset_b vpre vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=132 ps=132

* preset: outputs held at vocm
* near vocm at 1.62 V and -40 C only the nfet conducts, in weak inversion, and it carries the output
* pair's imbalance and the feedback current, so it is wide
xmvpn vop preset_on vocm vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=55.68 as=55.68 pd=400 ps=400
xmvpp vop preset_b vocm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33 ps=33
xmvnn von preset_on vocm vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=55.68 as=55.68 pd=400 ps=400
xmvnp von preset_b vocm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33 ps=33

* power-down: o1 to vdd turns MOP off, MON gate to vss
* l = 1 because these sit at VGS = 0 in normal operation, where a short device leaks across o1 and
* the MON gate at ff, 125 C and the gain boost multiplies the loss
xmpdop o1p power_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdon o1n power_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdgp gnp power_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdgn gnn power_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: booster drains at vdd, so that preset closing on them does not pull vpre and o1 down
xmpdbp bst_p power_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdbn bst_n power_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends output_stage
