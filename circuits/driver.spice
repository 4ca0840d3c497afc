.subckt driver vdd vss inp inn outp outn vocm power_on preset
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch decision

xamp vdd vss sp sn outp outn vocm power_on preset
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch decision cm_ctrl cm_ctrl gcn_n gcn_n gcp_n gcp_n amplifier

xfeedback vss inp inn outp outn sp sn feedback

.ends driver

* the loop testbench opens sp and sn at the amplifier's pins
.subckt feedback vss inp inn outp outn sp sn

* inverting loop: inp through Rin to the summing node of outp, Rf back from outp
xrinp1 inp rip1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp2 rip1 rip2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp3 rip2 rip3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinp4 rip3 sn vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp1 sn rfp1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfp4 rfp3 outp vss sky130_fd_pr__res_high_po_0p69 l=9.5

xrinn1 inn rin1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn2 rin1 rin2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn3 rin2 rin3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrinn4 rin3 sp vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn1 sp rfn1 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrfn4 rfn3 outn vss sky130_fd_pr__res_high_po_0p69 l=9.5

* lead capacitors, Rf Cf = Rin Cin with Cin the summing node's own capacitance. the drawn sense
* cell and its wires add about 12 fF to each summing node, and ss_cold settling is the sharpest
* judge of the match (123 ns at 15 um, 104 ns at 15.3 um, 109 ns at 15.6 um)
xcfp sn outp sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcfn sp outn sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3

* wire estimates
cw1 sp vss 10f
cw2 sn vss 10f

.ends feedback
