.include bias.spice
.include input_stage.spice
.include aux_n.spice
.include aux_p.spice
.include output_stage.spice
.include cmfb.spice
.include trim_sense.spice
.include trim_dac.spice

* every pair of ports after preset is one net in the driver. The loop and aux testbenches
* open a pair to inject, so they share this wiring with the product. The aux outputs are opened
* on side n because the operating-point testbench probes gcn_p and gcp_p inside the amplifier.
.subckt amplifier vdd vss vip vin vop von vocm power_on preset
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch decision
+ cm_out cm_ctrl gcn_n gcn_n_gate gcp_n gcp_n_gate

xbias vdd vss power_on nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux bias

xinput vdd vss vip vin o1p o1n xp xn yp yn gcn_p gcn_n_gate gcp_p gcp_n_gate cm_ctrl nbias pbias
+ preset m_p m_n input_stage

xauxn vdd vss xp xn vref_hi gcn_p gcn_n ncas pcas naux paux aux_n
xauxp vdd vss yp yn vref_lo gcp_p gcp_n ncas pcas naux paux aux_p

xoutput vdd vss o1p o1n vop von vbn vpre vocm preset power_on output_stage

xcmfb vdd vss vop von vocm cm_out nbias pbias cmfb

xsense vdd vss vip vin chop integrate latch trim_on decision nbias pbias trim_sense

xdac vdd vss m_p m_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half power_on pbias vref_lo trim_dac

* wire estimates between blocks
cw1 nbias vss 20f
cw2 pbias vss 20f
cw3 ncas vss 10f
cw4 pcas vss 10f
cw5 vref_hi vss 10f
cw6 vref_lo vss 10f
cw7 vbn vss 10f
cw8 vpre vss 10f
cw9 naux vss 10f
cw10 paux vss 10f
cw11 gcn_p vss 5f
cw12 gcn_n vss 5f
cw13 gcp_p vss 5f
cw14 gcp_n vss 5f
cw15 cm_ctrl vss 10f
* the sense cell sits beside the input pair; its stubs on vip and vin are part of the 20 fF
* that the summing nodes may gain
cw_sense_vip vip vss 2f
cw_sense_vin vin vss 2f
cw_sense_chop chop vss 5f
cw_sense_integrate integrate vss 5f
cw_sense_latch latch vss 5f
cw_sense_trim_on trim_on vss 5f
cw_sense_decision decision vss 5f
cw16 m_p vss 3f
cw17 m_n vss 3f
* the trim DAC sits beside the input stage; its cascode drains reach the M nodes in a few um
cw_dac_m_p m_p vss 3f
cw_dac_m_n m_n vss 3f
cw_dac_t0 t0 vss 5f
cw_dac_t1 t1 vss 5f
cw_dac_t2 t2 vss 5f
cw_dac_t3 t3 vss 5f
cw_dac_t4 t4 vss 5f
cw_dac_t5 t5 vss 5f
cw_dac_t6 t6 vss 5f
cw_dac_t7 t7 vss 5f
cw_dac_t8 t8 vss 5f
cw_dac_t9 t9 vss 5f
cw_dac_t_half t_half vss 5f

.ends amplifier
