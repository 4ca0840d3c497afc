untrimmed offset and weight of each trim pin at the driver's input, one mismatch sample, for the trim record
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/nodesets.inc

* the weights are differences of tens of uV at the output, and at the default reltol of 1e-3 one
* op of a sample at ss_cold converged 200 uV away from its neighbours
.option reltol=1e-5 vntol=1e-8

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

* trim pins from logic levels through 1 kOhm, at the reset code first; the sense is off
vt0 c_t0 0 0
vt1 c_t1 0 0
vt2 c_t2 0 {vdd}
vt3 c_t3 0 0
vt4 c_t4 0 0
vt5 c_t5 0 {vdd}
vt6 c_t6 0 0
vt7 c_t7 0 0
vt8 c_t8 0 0
vt9 c_t9 0 {vdd}
vt_half c_t_half 0 {vdd}
rt0 c_t0 t0 1k
rt1 c_t1 t1 1k
rt2 c_t2 t2 1k
rt3 c_t3 t3 1k
rt4 c_t4 t4 1k
rt5 c_t5 t5 1k
rt6 c_t6 t6 1k
rt7 c_t7 t7 1k
rt8 c_t8 t8 1k
rt9 c_t9 t9 1k
rt_half c_t_half t_half 1k
vsense_low sense_low 0 0
rtrim_on sense_low trim_on 1k
rchop sense_low chop 1k
rintegrate sense_low integrate 1k
rlatch sense_low latch 1k
cdecision decision 0 5f
rdecision decision 0 10meg

xdut vdd 0 inp inn outp outn vocm pon pre t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
* klu at 27 C, where it runs these ops in about 60% of sparse's time; the corners of -40 C and
* 125 C keep sparse, which found the first op of the trim_dac bench at ss_cold without the
* transient fallback that klu needed
if $temp = 27
  option klu
end

* the driver's gain is -1, so its input-referred offset is minus the output offset
op
let level = v(vdd)
set level = "$&level"
let offset_reset = -(v(outp) - v(outn))
set offset_reset = "$&offset_reset"
echo "offset_reset_v = $offset_reset"

* each pin toggled from the reset code, the others held there
alter vt0 dc = $level
op
let offset_t0_high = -(v(outp) - v(outn))
echo "offset_t0_low_v = $offset_reset"
echo "offset_t0_high_v = $&offset_t0_high"
alter vt0 dc = 0

alter vt1 dc = $level
op
let offset_t1_high = -(v(outp) - v(outn))
echo "offset_t1_low_v = $offset_reset"
echo "offset_t1_high_v = $&offset_t1_high"
alter vt1 dc = 0

alter vt2 dc = 0
op
let offset_t2_low = -(v(outp) - v(outn))
echo "offset_t2_low_v = $&offset_t2_low"
echo "offset_t2_high_v = $offset_reset"
alter vt2 dc = $level

alter vt3 dc = $level
op
let offset_t3_high = -(v(outp) - v(outn))
echo "offset_t3_low_v = $offset_reset"
echo "offset_t3_high_v = $&offset_t3_high"
alter vt3 dc = 0

alter vt4 dc = $level
op
let offset_t4_high = -(v(outp) - v(outn))
echo "offset_t4_low_v = $offset_reset"
echo "offset_t4_high_v = $&offset_t4_high"
alter vt4 dc = 0

alter vt5 dc = 0
op
let offset_t5_low = -(v(outp) - v(outn))
echo "offset_t5_low_v = $&offset_t5_low"
echo "offset_t5_high_v = $offset_reset"
alter vt5 dc = $level

alter vt6 dc = $level
op
let offset_t6_high = -(v(outp) - v(outn))
echo "offset_t6_low_v = $offset_reset"
echo "offset_t6_high_v = $&offset_t6_high"
alter vt6 dc = 0

alter vt7 dc = $level
op
let offset_t7_high = -(v(outp) - v(outn))
echo "offset_t7_low_v = $offset_reset"
echo "offset_t7_high_v = $&offset_t7_high"
alter vt7 dc = 0

alter vt8 dc = $level
op
let offset_t8_high = -(v(outp) - v(outn))
echo "offset_t8_low_v = $offset_reset"
echo "offset_t8_high_v = $&offset_t8_high"
alter vt8 dc = 0

alter vt9 dc = 0
op
let offset_t9_low = -(v(outp) - v(outn))
echo "offset_t9_low_v = $&offset_t9_low"
echo "offset_t9_high_v = $offset_reset"
alter vt9 dc = $level

alter vt_half dc = 0
op
let offset_t_half_low = -(v(outp) - v(outn))
echo "offset_t_half_low_v = $&offset_t_half_low"
echo "offset_t_half_high_v = $offset_reset"
alter vt_half dc = $level
.endc
.end
