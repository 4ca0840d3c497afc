.subckt driver_control_cosim vdd clk rst_n enable trim decision power_on preset ready
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch trim_done

* input bridges
* in_low equals in_high (the vdd parameter over 2) to avoid an x between them,
* because 0 -> x -> 1 on clk is two posedges in Icarus
ainputs [clk rst_n enable trim decision] [clk_d rst_n_d enable_d trim_d decision_d] control_adc
.model control_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* control top in Icarus
* ivlng maps inputs, then outputs, in the order of the module ports, and a vector
* port from its most significant bit, so trim_code comes as t9 down to t0. a deck
* can hold one instance and run one tran, because libvvp runs only once per process
adut [clk_d rst_n_d enable_d trim_d decision_d]
+ [power_on_d preset_d ready_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ t_half_d chop_d integrate_d latch_d trim_on_d trim_done_d] control_vvp
.model control_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/driver_control.vvp"] delay=300p

* output bridges
* each b source scales the 0 to 1 V bridge output by v(vdd) to follow the
* supply node, because dac_bridge levels are constants
aoutputs [power_on_d preset_d ready_d t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d
+ t_half_d trim_on_d chop_d integrate_d latch_d trim_done_d]
+ [power_on_level preset_level ready_level t0_level t1_level t2_level t3_level t4_level
+ t5_level t6_level t7_level t8_level t9_level t_half_level trim_on_level chop_level
+ integrate_level latch_level trim_done_level] control_dac
.model control_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
bpower_on power_on 0 v=v(vdd)*v(power_on_level)
bpreset preset 0 v=v(vdd)*v(preset_level)
bready ready 0 v=v(vdd)*v(ready_level)
bt0 t0 0 v=v(vdd)*v(t0_level)
bt1 t1 0 v=v(vdd)*v(t1_level)
bt2 t2 0 v=v(vdd)*v(t2_level)
bt3 t3 0 v=v(vdd)*v(t3_level)
bt4 t4 0 v=v(vdd)*v(t4_level)
bt5 t5 0 v=v(vdd)*v(t5_level)
bt6 t6 0 v=v(vdd)*v(t6_level)
bt7 t7 0 v=v(vdd)*v(t7_level)
bt8 t8 0 v=v(vdd)*v(t8_level)
bt9 t9 0 v=v(vdd)*v(t9_level)
bt_half t_half 0 v=v(vdd)*v(t_half_level)
btrim_on trim_on 0 v=v(vdd)*v(trim_on_level)
bchop chop 0 v=v(vdd)*v(chop_level)
bintegrate integrate 0 v=v(vdd)*v(integrate_level)
blatch latch 0 v=v(vdd)*v(latch_level)
btrim_done trim_done 0 v=v(vdd)*v(trim_done_level)

.ends driver_control_cosim
