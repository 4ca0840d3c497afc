numerical floor of the distortion bench, with the driver replaced by its linear feedback network

* same source, time step, window and measurement as the distortion bench
.option reltol=1e-5 method=gear

* bridge source, 0.8 V peak differential about vdd/2
vcm src_cm 0 {vdd/2}
einp src_p src_cm dif 0 0.5
einn src_n src_cm dif 0 -0.5
vdif dif 0 sin(0 0.8 100k)
rsp src_p inp 100
rsn src_n inn 100

* Rin and Rf in series per side, linear resistors in place of res_high_po, no amplifier
rinp inp sn 20k
rfp sn outp 20k
rinn inn sp 20k
rfn sp outn 20k

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.tran 10n 80u 0 10n

.control
run
let vod = v(samp) - v(samn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vod
.endc
.end
