auxiliary amplifier loops
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets_amplifier.inc

vdd vdd 0 {vdd}

* the driver's two instances with the side-n aux outputs opened for injection
xamp vdd 0 sp sn outp outn vocm vdd 0 trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision cm_ctrl cm_ctrl gcn_n gcn_n_gate gcp_n gcp_n_gate amplifier
xfeedback 0 inp inn outp outn sp sn feedback

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100
vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k
rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

* injection on side n
* each aux output gets a series voltage source and a shunt current source (Middlebrook). The follower
* loops get current sources at the shunt gate and at p, and the loop gain of the pair of nodes is
* -z(gs,p) z(p,gs) / (z(gs,gs) z(p,p)).
vinjn gcn_n_gate gcn_n dc 0 ac 0
iinjn 0 gcn_n dc 0 ac 0
vinjp gcp_n_gate gcp_n dc 0 ac 0
iinjp 0 gcp_n dc 0 ac 0
ifvfng 0 xamp.xauxn.gs dc 0 ac 0
ifvfnp 0 xamp.xauxn.p dc 0 ac 0
ifvfpg 0 xamp.xauxp.gs dc 0 ac 0
ifvfpp 0 xamp.xauxp.p dc 0 ac 0

* doublet steps, switched on one case at a time
istepxp 0 xamp.xp dc 0 pulse(0 0 10n 1n 1n 1 2)
istepxn xamp.xn 0 dc 0 pulse(0 0 10n 1n 1n 1 2)
istepyp xamp.yp 0 dc 0 pulse(0 0 10n 1n 1n 1 2)
istepyn 0 xamp.yn dc 0 pulse(0 0 10n 1n 1n 1 2)

.control
* only the probed nodes are saved, because the crossing loops below crawl in a plot of every node
save v(xamp.xp) v(xamp.xn) v(xamp.yp) v(xamp.yn) v(xamp.vref_hi) v(xamp.vref_lo) v(xamp.gcn_p) v(xamp.gcp_p)
+ v(xamp.xauxn.d1) v(xamp.xauxn.p) v(xamp.xauxn.gs) v(xamp.xauxp.d1) v(xamp.xauxp.p) v(xamp.xauxp.gs)
+ v(gcn_n) v(gcn_n_gate) v(gcp_n) v(gcp_n_gate) i(vinjn) i(vinjp)
op

* regulation error, worse side
let errp = 1000*(v(xamp.xp)-v(xamp.vref_hi))
let errn = 1000*(v(xamp.xn)-v(xamp.vref_hi))
let xerr = errp
if abs(errn) > abs(errp)
  let xerr = errn
end
let errp = 1000*(v(xamp.yp)-v(xamp.vref_lo))
let errn = 1000*(v(xamp.yn)-v(xamp.vref_lo))
let yerr = errp
if abs(errn) > abs(errp)
  let yerr = errn
end
echo "aux_n_x_err_mv = $&xerr"
echo "aux_p_y_err_mv = $&yerr"

* follower headroom
* devices are renumbered under signoff, so vdsat cannot be probed. 0.1 V is used, the largest
* vdsat that the models give for these four devices at the four corners (0.05 to 0.1 V).
let vdsat = 0.1
let nfol = 1000*(v(xamp.xauxn.d1)-v(xamp.xauxn.p)-vdsat)
let nfcas = 1000*(v(xamp.xauxn.d1)-v(xamp.xauxn.gs)-vdsat)
let pfol = 1000*(v(xamp.xauxp.p)-v(xamp.xauxp.d1)-vdsat)
let pfcas = 1000*(v(xamp.xauxp.gs)-v(xamp.xauxp.d1)-vdsat)
echo "aux_n_fvf_margin_mv = $&nfol"
echo "aux_n_fvfc_margin_mv = $&nfcas"
echo "aux_p_fvf_margin_mv = $&pfol"
echo "aux_p_fvfc_margin_mv = $&pfcas"
let out = v(xamp.gcn_p)
echo "aux_n_out_v = $&out"
let out = v(xamp.gcp_p)
echo "aux_p_out_v = $&out"

* auxn loop
alter vinjn acmag=1
ac dec 40 1 10g
let tv = -v(gcn_n)/v(gcn_n_gate)
let gain = db(-v(gcn_n)/v(xamp.xn))
let gaindc = gain[0]
echo "aux_n_gain_db = $&gaindc"
alter vinjn acmag=0
alter iinjn acmag=1
ac dec 40 1 10g
let ti = -(1+i(vinjn))/i(vinjn)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
alter iinjn acmag=0

* auxp loop
alter vinjp acmag=1
ac dec 40 1 10g
let tv = -v(gcp_n)/v(gcp_n_gate)
let gain = db(-v(gcp_n)/v(xamp.yn))
let gaindc = gain[0]
echo "aux_p_gain_db = $&gaindc"
alter vinjp acmag=0
alter iinjp acmag=1
ac dec 40 1 10g
let ti = -(1+i(vinjp))/i(vinjp)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
alter iinjp acmag=0

* auxn follower loop
alter ifvfng acmag=1
ac dec 40 1 10g
let zgg = v(xamp.xauxn.gs)
let zpg = v(xamp.xauxn.p)
alter ifvfng acmag=0
alter ifvfnp acmag=1
ac dec 40 1 10g
let t = -(v(xamp.xauxn.gs)*ac5.zpg)/(ac5.zgg*v(xamp.xauxn.p))
alter ifvfnp acmag=0

* auxp follower loop
alter ifvfpg acmag=1
ac dec 40 1 10g
let zgg = v(xamp.xauxp.gs)
let zpg = v(xamp.xauxp.p)
alter ifvfpg acmag=0
alter ifvfpp acmag=1
ac dec 40 1 10g
let t = -(v(xamp.xauxp.gs)*ac7.zpg)/(ac7.zgg*v(xamp.xauxp.p))
alter ifvfpp acmag=0

* margins over every crossing
* the phase margin is the worst over every 0 dB crossing, and the gain margin the worst over every
* crossing of an odd multiple of 180 degrees. A loop without a crossing prints no margin, so that
* its row fails. The doublet formula keeps the last falling crossing.
let t_aux_n = ac2.t
let t_aux_p = ac4.t
let t_aux_n_fvf = ac6.t
let t_aux_p_fvf = ac8.t
let freq = real(frequency)
foreach name aux_n aux_p aux_n_fvf aux_p_fvf
  let gain = db(t_$name)
  let phase = 180/pi*cph(t_$name)
  let pm = 360
  let pm_hz = 0
  let gm = 1000
  let gm_hz = 0
  let ugf = 0
  let crossings = 0
  let phase_crossings = 0
  let k = 1
  while k < length(gain)
    let g0 = gain[k-1]
    let g1 = gain[k]
    let p0 = phase[k-1]
    let p1 = phase[k]
    if g0*g1 < 0
      let frac = g0/(g0-g1)
      let fc = freq[k-1]*(freq[k]/freq[k-1])^frac
      let pc = p0+frac*(p1-p0)+180
      let margin = pc-360*floor((pc+180)/360)
      let crossings = crossings+1
      if margin < pm
        let pm = margin
        let pm_hz = fc
      end
      if g1 < 0
        let ugf = fc
      end
    end
    let q0 = floor((p0+180)/360)
    let q1 = floor((p1+180)/360)
    if q0 <> q1
      let pc = 360*q1-180
      if q0 > q1
        let pc = 360*q0-180
      end
      let frac = (pc-p0)/(p1-p0)
      let gc = g0+frac*(g1-g0)
      let phase_crossings = phase_crossings+1
      if -gc < gm
        let gm = -gc
        let gm_hz = freq[k-1]*(freq[k]/freq[k-1])^frac
      end
    end
    let k = k+1
  end
  echo "{$name}_crossings = $&crossings"
  if crossings > 0
    echo "{$name}_ugf_hz = $&ugf"
    echo "{$name}_pm_deg = $&pm"
    echo "{$name}_pm_hz = $&pm_hz"
  end
  if phase_crossings > 0
    echo "{$name}_gm_db = $&gm"
    echo "{$name}_gm_hz = $&gm_hz"
  end
  let ugf_{$name} = ugf
end

* doublet, one-pole formula
let doublet = 1e9*ln(2000)/(2*pi*ugf_aux_n)
echo "aux_n_doublet_formula_ns = $&doublet"
let doublet = 1e9*ln(2000)/(2*pi*ugf_aux_p)
echo "aux_p_doublet_formula_ns = $&doublet"

* doublet from the transient
* a 1 uA step, about 3% of the stage-2 branch current, at 10 ns: differential into x, then into y,
* then into xp alone and yp alone. Each node must come back within 1/2000 of its peak excursion, and
* its final value is the mean of the last 20 ns of the run.
set figures = ( aux_n_doublet aux_p_doublet aux_n_doublet_single aux_p_doublet_single )
alter @istepxp[pulse] = [ 0 1u 10n 1n 1n 1 2 ]
alter @istepxn[pulse] = [ 0 1u 10n 1n 1n 1 2 ]
tran 0.1n 510n 0 0.2n
let wave = v(xamp.xp)-v(xamp.xn)
set runs = ( $curplot )
alter @istepxp[pulse] = [ 0 0 10n 1n 1n 1 2 ]
alter @istepxn[pulse] = [ 0 0 10n 1n 1n 1 2 ]
alter @istepyp[pulse] = [ 0 1u 10n 1n 1n 1 2 ]
alter @istepyn[pulse] = [ 0 1u 10n 1n 1n 1 2 ]
tran 0.1n 510n 0 0.2n
let wave = v(xamp.yp)-v(xamp.yn)
set runs = ( $runs $curplot )
alter @istepyp[pulse] = [ 0 0 10n 1n 1n 1 2 ]
alter @istepyn[pulse] = [ 0 0 10n 1n 1n 1 2 ]
alter @istepxp[pulse] = [ 0 1u 10n 1n 1n 1 2 ]
tran 0.1n 510n 0 0.2n
let wave = v(xamp.xp)
set runs = ( $runs $curplot )
alter @istepxp[pulse] = [ 0 0 10n 1n 1n 1 2 ]
alter @istepyp[pulse] = [ 0 1u 10n 1n 1n 1 2 ]
tran 0.1n 510n 0 0.2n
let wave = v(xamp.yp)
set runs = ( $runs $curplot )

* a failed meas keeps its old value, so each result is cleared first
foreach k 1 2 3 4
  setplot $runs[$k]
  unlet final peak last
  meas tran final avg wave from=485n to=505n
  let deviation = abs(wave-final)
  meas tran peak max deviation from=10n to=505n
  let relative = 2000*deviation/peak
  meas tran last when relative=1 cross=last from=10n to=505n
  let settle = 1e9*(last-10n)
  let peak_uv = 1e6*peak
  echo "$figures[$k]_peak_uv = $&peak_uv"
  echo "$figures[$k]_ns = $&settle"
end
.endc

.end
