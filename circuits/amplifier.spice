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

* wire estimates between leaves, from their placement (make placement, a met3 trunk at 0.1 fF/um
* over the half perimeter of each net)
cw_cm_ctrl cm_ctrl vss 28f
cw_gcn_n gcn_n vss 22f
cw_gcn_p gcn_p vss 20f
cw_gcp_n gcp_n vss 9f
cw_gcp_p gcp_p vss 12f
cw_m_n m_n vss 15f
cw_m_p m_p vss 13f
cw_naux naux vss 34f
cw_nbias nbias vss 92f
cw_ncas ncas vss 34f
cw_o1n o1n vss 23f
cw_o1p o1p vss 23f
cw_paux paux vss 33f
cw_pbias pbias vss 81f
cw_pcas pcas vss 35f
cw_power_on power_on vss 67f
cw_preset preset vss 35f
cw_vbn vbn vss 49f
cw_vin vin vss 7f
cw_vip vip vss 7f
cw_vocm vocm vss 2f
cw_von von vss 16f
cw_vop vop vss 8f
cw_vpre vpre vss 37f
cw_vref_hi vref_hi vss 14f
cw_vref_lo vref_lo vss 59f
cw_xn xn vss 21f
cw_xp xp vss 22f
cw_yn yn vss 15f
cw_yp yp vss 15f
* the sense and trim pins leave the macro to the control top
cw_chop chop vss 5f
cw_integrate integrate vss 5f
cw_latch latch vss 5f
cw_trim_on trim_on vss 5f
cw_decision decision vss 5f
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_t5 t5 vss 5f
cw_t6 t6 vss 5f
cw_t7 t7 vss 5f
cw_t8 t8 vss 5f
cw_t9 t9 vss 5f
cw_t_half t_half vss 5f

.ends amplifier
