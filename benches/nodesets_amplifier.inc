* typed out by scripts/make_nodesets.py from the rest bench after 10 us at ss_cold, tt and ff_cold
* the supply picks the set, and at 1.62 V the cold set serves the hot corner too
.nodeset v(xamp.gcn_p)={vdd < 1.71 ? 0.28719 : vdd < 1.89 ? 0.63358 : 0.70394}
.nodeset v(xamp.gcp_p)={vdd < 1.71 ? 1.00528 : vdd < 1.89 ? 0.95841 : 0.99408}
.nodeset v(xamp.m_n)={vdd < 1.71 ? 0.39303 : vdd < 1.89 ? 0.65969 : 0.75562}
.nodeset v(xamp.m_p)={vdd < 1.71 ? 0.39303 : vdd < 1.89 ? 0.65969 : 0.75562}
.nodeset v(xamp.naux)={vdd < 1.71 ? 0.67544 : vdd < 1.89 ? 0.62567 : 0.65720}
.nodeset v(xamp.nbias)={vdd < 1.71 ? 0.69922 : vdd < 1.89 ? 0.65176 : 0.67800}
.nodeset v(xamp.ncas)={vdd < 1.71 ? 0.88815 : vdd < 1.89 ? 0.87186 : 0.88600}
.nodeset v(xamp.o1n)={vdd < 1.71 ? 0.53991 : vdd < 1.89 ? 0.87161 : 0.95139}
.nodeset v(xamp.o1p)={vdd < 1.71 ? 0.53991 : vdd < 1.89 ? 0.87161 : 0.95139}
.nodeset v(xamp.paux)={vdd < 1.71 ? 0.44327 : vdd < 1.89 ? 0.72977 : 0.80750}
.nodeset v(xamp.pbias)={vdd < 1.71 ? 0.46611 : vdd < 1.89 ? 0.76695 : 0.84346}
.nodeset v(xamp.pcas)={vdd < 1.71 ? 0.28050 : vdd < 1.89 ? 0.53981 : 0.61159}
.nodeset v(xamp.vbn)={vdd < 1.71 ? 0.69943 : vdd < 1.89 ? 0.65390 : 0.68070}
.nodeset v(xamp.vpre)={vdd < 1.71 ? 0.55164 : vdd < 1.89 ? 0.87294 : 0.95282}
.nodeset v(xamp.vref_hi)={vdd < 1.71 ? 1.36266 : vdd < 1.89 ? 1.55819 : 1.73218}
.nodeset v(xamp.vref_lo)={vdd < 1.71 ? 0.24607 : vdd < 1.89 ? 0.25104 : 0.25731}
.nodeset v(xamp.xauxn.d1)={vdd < 1.71 ? 1.40456 : vdd < 1.89 ? 1.52837 : 1.71714}
.nodeset v(xamp.xauxn.fnn)={vdd < 1.71 ? 1.40576 : vdd < 1.89 ? 1.52892 : 1.71850}
.nodeset v(xamp.xauxn.fnp)={vdd < 1.71 ? 1.40576 : vdd < 1.89 ? 1.52892 : 1.71850}
.nodeset v(xamp.xauxn.gs)={vdd < 1.71 ? 0.68428 : vdd < 1.89 ? 0.63802 : 0.66854}
.nodeset v(xamp.xauxn.p)={vdd < 1.71 ? 0.60615 : vdd < 1.89 ? 0.81242 : 0.93404}
.nodeset v(xamp.xauxn.qn)={vdd < 1.71 ? 1.13117 : vdd < 1.89 ? 1.01243 : 1.11523}
.nodeset v(xamp.xauxn.qp)={vdd < 1.71 ? 1.13117 : vdd < 1.89 ? 1.01243 : 1.11523}
.nodeset v(xamp.xauxn.rcn)={vdd < 1.71 ? 0.28719 : vdd < 1.89 ? 0.63358 : 0.70394}
.nodeset v(xamp.xauxn.rcp)={vdd < 1.71 ? 0.28719 : vdd < 1.89 ? 0.63358 : 0.70394}
.nodeset v(xamp.xauxn.tn)={vdd < 1.71 ? 0.11603 : vdd < 1.89 ? 0.14128 : 0.13501}
.nodeset v(xamp.xauxn.tp)={vdd < 1.71 ? 0.11603 : vdd < 1.89 ? 0.14128 : 0.13501}
.nodeset v(xamp.xauxp.d1)={vdd < 1.71 ? 0.16239 : vdd < 1.89 ? 0.19588 : 0.17950}
.nodeset v(xamp.xauxp.fnn)={vdd < 1.71 ? 0.16533 : vdd < 1.89 ? 0.19581 : 0.17913}
.nodeset v(xamp.xauxp.fnp)={vdd < 1.71 ? 0.16533 : vdd < 1.89 ? 0.19581 : 0.17913}
.nodeset v(xamp.xauxp.gs)={vdd < 1.71 ? 0.49254 : vdd < 1.89 ? 0.81250 : 0.87726}
.nodeset v(xamp.xauxp.p)={vdd < 1.71 ? 1.40493 : vdd < 1.89 ? 1.28951 : 1.40158}
.nodeset v(xamp.xauxp.qn)={vdd < 1.71 ? 0.58710 : vdd < 1.89 ? 0.52778 : 0.57235}
.nodeset v(xamp.xauxp.qp)={vdd < 1.71 ? 0.58710 : vdd < 1.89 ? 0.52778 : 0.57235}
.nodeset v(xamp.xauxp.rcn)={vdd < 1.71 ? 1.00528 : vdd < 1.89 ? 0.95841 : 0.99408}
.nodeset v(xamp.xauxp.rcp)={vdd < 1.71 ? 1.00528 : vdd < 1.89 ? 0.95841 : 0.99408}
.nodeset v(xamp.xauxp.tn)={vdd < 1.71 ? 1.47772 : vdd < 1.89 ? 1.63320 : 1.80959}
.nodeset v(xamp.xauxp.tp)={vdd < 1.71 ? 1.47772 : vdd < 1.89 ? 1.63320 : 1.80959}
.nodeset v(xamp.xauxp.vc2)={vdd < 1.71 ? 1.43618 : vdd < 1.89 ? 1.31873 : 1.39889}
.nodeset v(xamp.xauxp.vm)={vdd < 1.71 ? 0.60375 : vdd < 1.89 ? 0.54614 : 0.58864}
.nodeset v(xamp.xbias.core_n1)={vdd < 1.71 ? 0.16017 : vdd < 1.89 ? 0.18592 : 0.17605}
.nodeset v(xamp.xbias.core_n2)={vdd < 1.71 ? 0.20391 : vdd < 1.89 ? 0.24133 : 0.22395}
.nodeset v(xamp.xbias.core_p1)={vdd < 1.71 ? 1.46563 : vdd < 1.89 ? 1.61221 : 1.78638}
.nodeset v(xamp.xbias.core_p2)={vdd < 1.71 ? 1.46446 : vdd < 1.89 ? 1.61283 : 1.78716}
.nodeset v(xamp.xbias.core_source)={vdd < 1.71 ? 0.04607 : vdd < 1.89 ? 0.05507 : 0.04678}
.nodeset v(xamp.xbias.en_buf)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xbias.en_n)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xbias.hi_diode)={vdd < 1.71 ? 0.47766 : vdd < 1.89 ? 0.77798 : 0.85712}
.nodeset v(xamp.xbias.hi_head)={vdd < 1.71 ? 1.60527 : vdd < 1.89 ? 1.78829 : 1.96967}
.nodeset v(xamp.xbias.hi_link)={vdd < 1.71 ? 0.48154 : vdd < 1.89 ? 0.78442 : 0.86061}
.nodeset v(xamp.xbias.lo_diode)={vdd < 1.71 ? 0.65381 : vdd < 1.89 ? 0.60282 : 0.63440}
.nodeset v(xamp.xbias.lo_foot)={vdd < 1.71 ? 0.00253 : vdd < 1.89 ? 0.00306 : 0.00226}
.nodeset v(xamp.xbias.lo_link)={vdd < 1.71 ? 0.68939 : vdd < 1.89 ? 0.70239 : 0.72154}
.nodeset v(xamp.xbias.lo_top)={vdd < 1.71 ? 0.73079 : vdd < 1.89 ? 0.70614 : 0.72341}
.nodeset v(xamp.xbias.ncas_diode)={vdd < 1.71 ? 0.72133 : vdd < 1.89 ? 0.67173 : 0.70001}
.nodeset v(xamp.xbias.pcas_diode)={vdd < 1.71 ? 0.48866 : vdd < 1.89 ? 0.79215 : 0.86089}
.nodeset v(xamp.xbias.start)={vdd < 1.71 ? 0.00073 : vdd < 1.89 ? 0.00126 : 0.00182}
.nodeset v(xamp.xbias.start_pull)={vdd < 1.71 ? 1.45842 : vdd < 1.89 ? 1.58009 : 1.73787}
.nodeset v(xamp.xcmfb.cmm)={vdd < 1.71 ? 0.49497 : vdd < 1.89 ? 0.79855 : 0.87042}
.nodeset v(xamp.xcmfb.dsense)={vdd < 1.71 ? 0.49870 : vdd < 1.89 ? 0.79888 : 0.87066}
.nodeset v(xamp.xcmfb.tail)={vdd < 1.71 ? 0.12652 : vdd < 1.89 ? 0.24866 : 0.29631}
.nodeset v(xamp.xcmfb.vcms)={vdd < 1.71 ? 0.80704 : vdd < 1.89 ? 0.89975 : 0.98982}
.nodeset v(xamp.xdac.bleed_n)={vdd < 1.71 ? 1.59662 : vdd < 1.89 ? 1.77151 : 1.95545}
.nodeset v(xamp.xdac.bleed_p)={vdd < 1.71 ? 1.59662 : vdd < 1.89 ? 1.77151 : 1.95545}
.nodeset v(xamp.xdac.casg)={vdd < 1.71 ? 0.14495 : vdd < 1.89 ? 0.31338 : 0.45389}
.nodeset v(xamp.xdac.d0)={vdd < 1.71 ? 1.34169 : vdd < 1.89 ? 1.41011 : 1.64614}
.nodeset v(xamp.xdac.d1)={vdd < 1.71 ? 1.34177 : vdd < 1.89 ? 1.41017 : 1.64619}
.nodeset v(xamp.xdac.d2)={vdd < 1.71 ? 1.34215 : vdd < 1.89 ? 1.40999 : 1.64674}
.nodeset v(xamp.xdac.d3)={vdd < 1.71 ? 1.34223 : vdd < 1.89 ? 1.41052 : 1.64646}
.nodeset v(xamp.xdac.d4)={vdd < 1.71 ? 1.34277 : vdd < 1.89 ? 1.41094 : 1.64677}
.nodeset v(xamp.xdac.d5)={vdd < 1.71 ? 1.34414 : vdd < 1.89 ? 1.41156 : 1.64791}
.nodeset v(xamp.xdac.d6)={vdd < 1.71 ? 1.34599 : vdd < 1.89 ? 1.41344 : 1.64867}
.nodeset v(xamp.xdac.d7)={vdd < 1.71 ? 1.34977 : vdd < 1.89 ? 1.41634 : 1.65092}
.nodeset v(xamp.xdac.d8)={vdd < 1.71 ? 1.35649 : vdd < 1.89 ? 1.42137 : 1.65515}
.nodeset v(xamp.xdac.d9)={vdd < 1.71 ? 1.36840 : vdd < 1.89 ? 1.43012 : 1.66291}
.nodeset v(xamp.xdac.dh)={vdd < 1.71 ? 1.34184 : vdd < 1.89 ? 1.40975 : 1.64657}
.nodeset v(xamp.xdac.div)={vdd < 1.71 ? 1.48125 : vdd < 1.89 ? 1.63229 : 1.84140}
.nodeset v(xamp.xdac.gate)={vdd < 1.71 ? 0.52373 : vdd < 1.89 ? 0.83080 : 0.89485}
.nodeset v(xamp.xdac.join_n)={vdd < 1.71 ? 1.34154 : vdd < 1.89 ? 1.40999 : 1.64605}
.nodeset v(xamp.xdac.join_p)={vdd < 1.71 ? 1.34177 : vdd < 1.89 ? 1.40969 : 1.64652}
.nodeset v(xamp.xdac.ota_mirror)={vdd < 1.71 ? 0.72701 : vdd < 1.89 ? 0.67662 : 0.70430}
.nodeset v(xamp.xdac.ota_out)={vdd < 1.71 ? 1.03713 : vdd < 1.89 ? 0.99124 : 1.02606}
.nodeset v(xamp.xdac.ota_tail)={vdd < 1.71 ? 1.43785 : vdd < 1.89 ? 1.38526 : 1.50404}
.nodeset v(xamp.xdac.pon_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xdac.rtop)={vdd < 1.71 ? 0.24369 : vdd < 1.89 ? 0.24823 : 0.25472}
.nodeset v(xamp.xdac.t0_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t1_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t2_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xdac.t3_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t4_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t5_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xdac.t6_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t7_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t8_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xdac.t9_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xdac.t_half_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xdac.u5a)={vdd < 1.71 ? 1.58289 : vdd < 1.89 ? 1.75465 : 1.94151}
.nodeset v(xamp.xdac.u5b)={vdd < 1.71 ? 1.60524 : vdd < 1.89 ? 1.78189 : 1.96464}
.nodeset v(xamp.xdac.u6)={vdd < 1.71 ? 1.59758 : vdd < 1.89 ? 1.77268 : 1.95658}
.nodeset v(xamp.xdac.u7)={vdd < 1.71 ? 1.59733 : vdd < 1.89 ? 1.77247 : 1.95633}
.nodeset v(xamp.xdac.udiva)={vdd < 1.71 ? 1.58468 : vdd < 1.89 ? 1.75692 : 1.94351}
.nodeset v(xamp.xdac.udivb)={vdd < 1.71 ? 1.60591 : vdd < 1.89 ? 1.78274 : 1.96539}
.nodeset v(xamp.xinput.cm1)={vdd < 1.71 ? 0.39303 : vdd < 1.89 ? 0.65969 : 0.75562}
.nodeset v(xamp.xinput.dn)={vdd < 1.71 ? 0.65981 : vdd < 1.89 ? 0.61443 : 0.64257}
.nodeset v(xamp.xinput.dp)={vdd < 1.71 ? 0.65981 : vdd < 1.89 ? 0.61443 : 0.64257}
.nodeset v(xamp.xinput.preset_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xinput.preset_on)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xinput.tail)={vdd < 1.71 ? 0.14628 : vdd < 1.89 ? 0.27286 : 0.31737}
.nodeset v(xamp.xn)={vdd < 1.71 ? 1.36903 : vdd < 1.89 ? 1.56301 : 1.73710}
.nodeset v(xamp.xoutput.bst_n)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xoutput.bst_p)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xoutput.ccn)={vdd < 1.71 ? 0.80703 : vdd < 1.89 ? 0.89977 : 0.98980}
.nodeset v(xamp.xoutput.ccp)={vdd < 1.71 ? 0.80706 : vdd < 1.89 ? 0.89974 : 0.98985}
.nodeset v(xamp.xoutput.gnn)={vdd < 1.71 ? 0.70222 : vdd < 1.89 ? 0.65390 : 0.68070}
.nodeset v(xamp.xoutput.gnp)={vdd < 1.71 ? 0.70222 : vdd < 1.89 ? 0.65390 : 0.68070}
.nodeset v(xamp.xoutput.power_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xoutput.power_ok)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xoutput.preset_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xoutput.preset_on)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xp)={vdd < 1.71 ? 1.36903 : vdd < 1.89 ? 1.56301 : 1.73710}
.nodeset v(xamp.xsense.a)={vdd < 1.71 ? 0.80851 : vdd < 1.89 ? 0.89988 : 0.98990}
.nodeset v(xamp.xsense.b)={vdd < 1.71 ? 0.80852 : vdd < 1.89 ? 0.89987 : 0.98992}
.nodeset v(xamp.xsense.c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.chop_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.chop_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.connect)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.connect_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.connect_s)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xamp.xsense.crossed)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.crossed_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.crossed_in)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.crossed_in_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.crossed_in_s)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xamp.xsense.crossed_late)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.crossed_mid)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.crossed_ns)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xamp.xsense.crossed_raw)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.crossed_s)={vdd < 1.71 ? 1.55166 : vdd < 1.89 ? 1.79999 : 1.98000}
.nodeset v(xamp.xsense.d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.direct)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.direct_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.direct_in)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.direct_in_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.direct_in_s)={vdd < 1.71 ? 1.07071 : vdd < 1.89 ? 1.37609 : 1.45442}
.nodeset v(xamp.xsense.direct_late)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.direct_mid)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.direct_ns)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.direct_raw)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.direct_s)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.gate_a)={vdd < 1.71 ? 0.00046 : vdd < 1.89 ? 0.05385 : 0.00165}
.nodeset v(xamp.xsense.gate_b)={vdd < 1.71 ? 0.00046 : vdd < 1.89 ? 0.05385 : 0.00165}
.nodeset v(xamp.xsense.held)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.held_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.held_s1)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.held_s2)={vdd < 1.71 ? 1.55166 : vdd < 1.89 ? 1.79999 : 1.98000}
.nodeset v(xamp.xsense.held_s3)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.hold_c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.hold_d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.integrate_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.integrate_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.latch_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.latch_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.late)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.late_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.load_c)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.load_d)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.nref)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.on)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.on_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.out_x)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.out_y)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.pair_c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.pair_d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.pload)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.ref_p)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.reset)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.reset_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.reset_s)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.sa_dx)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.sa_dy)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.sa_source)={vdd < 1.71 ? 0.00014 : vdd < 1.89 ? 0.00749 : 0.00047}
.nodeset v(xamp.xsense.sa_tail)={vdd < 1.71 ? 0.15671 : vdd < 1.89 ? 0.19894 : 0.16676}
.nodeset v(xamp.xsense.sense)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.sense_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.sense_s)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xamp.xsense.set_x)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.set_y)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.tail)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.vcas)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.vdd_diode)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.vdd_rep)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.vdd_vcas)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.vr)={vdd < 1.71 ? 0.35984 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xamp.xsense.x)={vdd < 1.71 ? 0.35984 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xamp.xsense.y)={vdd < 1.71 ? 0.35984 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xamp.xsense.zero)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.xsense.zero_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xamp.xsense.zero_s)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xamp.yn)={vdd < 1.71 ? 0.24350 : vdd < 1.89 ? 0.24798 : 0.25461}
.nodeset v(xamp.yp)={vdd < 1.71 ? 0.24350 : vdd < 1.89 ? 0.24798 : 0.25461}
