untrimmed offset and trim weight of the driver, one mismatch sample, for the trim record
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/nodesets.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

* code pins from logic levels through 1 kOhm, mid-scale first; the sense is off
vt0 c0 0 0
vt1 c1 0 0
vt2 c2 0 0
vt3 c3 0 0
vt4 c4 0 0
vt5 c5 0 0
vt6 c6 0 0
vt7 c7 0 0
vt8 c8 0 0
vt9 c9 0 {vdd}
rt0 c0 t0 1k
rt1 c1 t1 1k
rt2 c2 t2 1k
rt3 c3 t3 1k
rt4 c4 t4 1k
rt5 c5 t5 1k
rt6 c6 t6 1k
rt7 c7 t7 1k
rt8 c8 t8 1k
rt9 c9 t9 1k
vsense_low sense_low 0 0
rtrim_on sense_low trim_on 1k
rchop sense_low chop 1k
rintegrate sense_low integrate 1k
rlatch sense_low latch 1k
cdecision decision 0 5f
rdecision decision 0 10meg

xdut vdd 0 inp inn outp outn vocm pon pre t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
* the driver's gain is -1, so its input-referred offset is minus the output offset
op
let level = v(vdd)
set level = "$&level"
let offset_mid = -(v(outp) - v(outn))
echo "offset_mid_v = $&offset_mid"

* binary code 0: every pin low
alter vt9 dc = 0
op
let offset_low = -(v(outp) - v(outn))
echo "offset_low_v = $&offset_low"

* binary code 511: t1 to t9 high, the half-LSB unit low
alter vt1 dc = $level
alter vt2 dc = $level
alter vt3 dc = $level
alter vt4 dc = $level
alter vt5 dc = $level
alter vt6 dc = $level
alter vt7 dc = $level
alter vt8 dc = $level
alter vt9 dc = $level
op
let offset_high = -(v(outp) - v(outn))
echo "offset_high_v = $&offset_high"
.endc
.end
