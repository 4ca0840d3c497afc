.subckt wake_sequencer_cosim vdd clk rst_n enable power_on preset ready

* input bridges
* in_low equals in_high (the vdd parameter over 2) to avoid an x between them,
* because 0 -> x -> 1 on clk is two posedges in Icarus
ainputs [clk rst_n enable] [clk_d rst_n_d enable_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer in Icarus
* ivlng maps inputs, then outputs, in the order of the module ports. a deck can
* hold one instance and run one tran, because libvvp runs only once per process
adut [clk_d rst_n_d enable_d] [power_on_d preset_d ready_d] sequencer_vvp
.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_sequencer.vvp"] delay=300p

* output bridges
* each b source scales the 0 to 1 V bridge output by v(vdd) to follow the
* supply node, because dac_bridge levels are constants
aoutputs [power_on_d preset_d ready_d] [power_on_level preset_level ready_level] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
bpower_on power_on 0 v=v(vdd)*v(power_on_level)
bpreset preset 0 v=v(vdd)*v(preset_level)
bready ready 0 v=v(vdd)*v(ready_level)

.ends wake_sequencer_cosim
