* typed out by scripts/make_nodesets.py from the rest bench after 10 us at ss_cold, tt and ff_cold
* the supply picks the set, and at 1.62 V the cold set serves the hot corner too
.nodeset v(xdut.cm_ctrl)={vdd < 1.71 ? 0.48768 : vdd < 1.89 ? 0.79451 : 0.86666}
.nodeset v(xdut.gcn_n)={vdd < 1.71 ? 0.28349 : vdd < 1.89 ? 0.62983 : 0.70034}
.nodeset v(xdut.gcp_n)={vdd < 1.71 ? 1.00818 : vdd < 1.89 ? 0.96141 : 0.99711}
.nodeset v(xdut.sn)={vdd < 1.71 ? 0.80708 : vdd < 1.89 ? 0.89846 : 0.98858}
.nodeset v(xdut.sp)={vdd < 1.71 ? 0.80708 : vdd < 1.89 ? 0.89846 : 0.98858}
.nodeset v(xdut.xamp.gcn_p)={vdd < 1.71 ? 0.28349 : vdd < 1.89 ? 0.62983 : 0.70034}
.nodeset v(xdut.xamp.gcp_p)={vdd < 1.71 ? 1.00818 : vdd < 1.89 ? 0.96141 : 0.99711}
.nodeset v(xdut.xamp.m_n)={vdd < 1.71 ? 0.38839 : vdd < 1.89 ? 0.65459 : 0.75061}
.nodeset v(xdut.xamp.m_p)={vdd < 1.71 ? 0.38839 : vdd < 1.89 ? 0.65459 : 0.75061}
.nodeset v(xdut.xamp.naux)={vdd < 1.71 ? 0.67544 : vdd < 1.89 ? 0.62567 : 0.65720}
.nodeset v(xdut.xamp.nbias)={vdd < 1.71 ? 0.69922 : vdd < 1.89 ? 0.65176 : 0.67800}
.nodeset v(xdut.xamp.ncas)={vdd < 1.71 ? 0.88815 : vdd < 1.89 ? 0.87186 : 0.88600}
.nodeset v(xdut.xamp.o1n)={vdd < 1.71 ? 0.54758 : vdd < 1.89 ? 0.87174 : 0.95152}
.nodeset v(xdut.xamp.o1p)={vdd < 1.71 ? 0.54758 : vdd < 1.89 ? 0.87174 : 0.95152}
.nodeset v(xdut.xamp.paux)={vdd < 1.71 ? 0.44327 : vdd < 1.89 ? 0.72977 : 0.80750}
.nodeset v(xdut.xamp.pbias)={vdd < 1.71 ? 0.46611 : vdd < 1.89 ? 0.76695 : 0.84346}
.nodeset v(xdut.xamp.pcas)={vdd < 1.71 ? 0.28050 : vdd < 1.89 ? 0.53981 : 0.61159}
.nodeset v(xdut.xamp.vbn)={vdd < 1.71 ? 0.69940 : vdd < 1.89 ? 0.65390 : 0.68070}
.nodeset v(xdut.xamp.vpre)={vdd < 1.71 ? 0.55167 : vdd < 1.89 ? 0.87294 : 0.95282}
.nodeset v(xdut.xamp.vref_hi)={vdd < 1.71 ? 1.36266 : vdd < 1.89 ? 1.55819 : 1.73218}
.nodeset v(xdut.xamp.vref_lo)={vdd < 1.71 ? 0.24607 : vdd < 1.89 ? 0.25104 : 0.25731}
.nodeset v(xdut.xamp.xauxn.d1)={vdd < 1.71 ? 1.40456 : vdd < 1.89 ? 1.52837 : 1.71714}
.nodeset v(xdut.xamp.xauxn.fnn)={vdd < 1.71 ? 1.40576 : vdd < 1.89 ? 1.52892 : 1.71850}
.nodeset v(xdut.xamp.xauxn.fnp)={vdd < 1.71 ? 1.40576 : vdd < 1.89 ? 1.52892 : 1.71850}
.nodeset v(xdut.xamp.xauxn.gs)={vdd < 1.71 ? 0.68428 : vdd < 1.89 ? 0.63802 : 0.66854}
.nodeset v(xdut.xamp.xauxn.p)={vdd < 1.71 ? 0.60615 : vdd < 1.89 ? 0.81242 : 0.93404}
.nodeset v(xdut.xamp.xauxn.qn)={vdd < 1.71 ? 1.13113 : vdd < 1.89 ? 1.01236 : 1.11517}
.nodeset v(xdut.xamp.xauxn.qp)={vdd < 1.71 ? 1.13113 : vdd < 1.89 ? 1.01236 : 1.11517}
.nodeset v(xdut.xamp.xauxn.rcn)={vdd < 1.71 ? 0.28349 : vdd < 1.89 ? 0.62983 : 0.70034}
.nodeset v(xdut.xamp.xauxn.rcp)={vdd < 1.71 ? 0.28349 : vdd < 1.89 ? 0.62983 : 0.70034}
.nodeset v(xdut.xamp.xauxn.tn)={vdd < 1.71 ? 0.11593 : vdd < 1.89 ? 0.14125 : 0.13499}
.nodeset v(xdut.xamp.xauxn.tp)={vdd < 1.71 ? 0.11593 : vdd < 1.89 ? 0.14125 : 0.13499}
.nodeset v(xdut.xamp.xauxp.d1)={vdd < 1.71 ? 0.16239 : vdd < 1.89 ? 0.19588 : 0.17950}
.nodeset v(xdut.xamp.xauxp.fnn)={vdd < 1.71 ? 0.16533 : vdd < 1.89 ? 0.19581 : 0.17913}
.nodeset v(xdut.xamp.xauxp.fnp)={vdd < 1.71 ? 0.16533 : vdd < 1.89 ? 0.19581 : 0.17913}
.nodeset v(xdut.xamp.xauxp.gs)={vdd < 1.71 ? 0.49254 : vdd < 1.89 ? 0.81250 : 0.87726}
.nodeset v(xdut.xamp.xauxp.p)={vdd < 1.71 ? 1.40493 : vdd < 1.89 ? 1.28951 : 1.40158}
.nodeset v(xdut.xamp.xauxp.qn)={vdd < 1.71 ? 0.58713 : vdd < 1.89 ? 0.52781 : 0.57238}
.nodeset v(xdut.xamp.xauxp.qp)={vdd < 1.71 ? 0.58713 : vdd < 1.89 ? 0.52781 : 0.57238}
.nodeset v(xdut.xamp.xauxp.rcn)={vdd < 1.71 ? 1.00818 : vdd < 1.89 ? 0.96141 : 0.99711}
.nodeset v(xdut.xamp.xauxp.rcp)={vdd < 1.71 ? 1.00818 : vdd < 1.89 ? 0.96141 : 0.99711}
.nodeset v(xdut.xamp.xauxp.tn)={vdd < 1.71 ? 1.47772 : vdd < 1.89 ? 1.63321 : 1.80960}
.nodeset v(xdut.xamp.xauxp.tp)={vdd < 1.71 ? 1.47772 : vdd < 1.89 ? 1.63321 : 1.80960}
.nodeset v(xdut.xamp.xauxp.vc2)={vdd < 1.71 ? 1.43618 : vdd < 1.89 ? 1.31873 : 1.39889}
.nodeset v(xdut.xamp.xauxp.vm)={vdd < 1.71 ? 0.60375 : vdd < 1.89 ? 0.54614 : 0.58864}
.nodeset v(xdut.xamp.xbias.core_n1)={vdd < 1.71 ? 0.16017 : vdd < 1.89 ? 0.18592 : 0.17605}
.nodeset v(xdut.xamp.xbias.core_n2)={vdd < 1.71 ? 0.20391 : vdd < 1.89 ? 0.24133 : 0.22395}
.nodeset v(xdut.xamp.xbias.core_p1)={vdd < 1.71 ? 1.46563 : vdd < 1.89 ? 1.61221 : 1.78638}
.nodeset v(xdut.xamp.xbias.core_p2)={vdd < 1.71 ? 1.46446 : vdd < 1.89 ? 1.61283 : 1.78716}
.nodeset v(xdut.xamp.xbias.core_source)={vdd < 1.71 ? 0.04607 : vdd < 1.89 ? 0.05507 : 0.04678}
.nodeset v(xdut.xamp.xbias.en_buf)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xbias.en_n)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xbias.hi_diode)={vdd < 1.71 ? 0.47766 : vdd < 1.89 ? 0.77798 : 0.85712}
.nodeset v(xdut.xamp.xbias.hi_head)={vdd < 1.71 ? 1.60527 : vdd < 1.89 ? 1.78829 : 1.96967}
.nodeset v(xdut.xamp.xbias.hi_link)={vdd < 1.71 ? 0.48154 : vdd < 1.89 ? 0.78442 : 0.86061}
.nodeset v(xdut.xamp.xbias.lo_diode)={vdd < 1.71 ? 0.65381 : vdd < 1.89 ? 0.60282 : 0.63440}
.nodeset v(xdut.xamp.xbias.lo_foot)={vdd < 1.71 ? 0.00253 : vdd < 1.89 ? 0.00306 : 0.00226}
.nodeset v(xdut.xamp.xbias.lo_link)={vdd < 1.71 ? 0.68939 : vdd < 1.89 ? 0.70239 : 0.72154}
.nodeset v(xdut.xamp.xbias.lo_top)={vdd < 1.71 ? 0.73079 : vdd < 1.89 ? 0.70614 : 0.72341}
.nodeset v(xdut.xamp.xbias.ncas_diode)={vdd < 1.71 ? 0.72133 : vdd < 1.89 ? 0.67173 : 0.70001}
.nodeset v(xdut.xamp.xbias.pcas_diode)={vdd < 1.71 ? 0.48866 : vdd < 1.89 ? 0.79215 : 0.86089}
.nodeset v(xdut.xamp.xbias.start)={vdd < 1.71 ? 0.00073 : vdd < 1.89 ? 0.00126 : 0.00182}
.nodeset v(xdut.xamp.xbias.start_pull)={vdd < 1.71 ? 1.45842 : vdd < 1.89 ? 1.58009 : 1.73787}
.nodeset v(xdut.xamp.xcmfb.cmm)={vdd < 1.71 ? 0.49501 : vdd < 1.89 ? 0.79857 : 0.87044}
.nodeset v(xdut.xamp.xcmfb.dsense)={vdd < 1.71 ? 0.50235 : vdd < 1.89 ? 0.80264 : 0.87421}
.nodeset v(xdut.xamp.xcmfb.tail)={vdd < 1.71 ? 0.12543 : vdd < 1.89 ? 0.24753 : 0.29524}
.nodeset v(xdut.xamp.xcmfb.vcms)={vdd < 1.71 ? 0.80418 : vdd < 1.89 ? 0.89693 : 0.98717}
.nodeset v(xdut.xamp.xinput.cm1)={vdd < 1.71 ? 0.38839 : vdd < 1.89 ? 0.65459 : 0.75061}
.nodeset v(xdut.xamp.xinput.dn)={vdd < 1.71 ? 0.66278 : vdd < 1.89 ? 0.61742 : 0.64558}
.nodeset v(xdut.xamp.xinput.dp)={vdd < 1.71 ? 0.66278 : vdd < 1.89 ? 0.61742 : 0.64558}
.nodeset v(xdut.xamp.xinput.preset_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xinput.preset_on)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xinput.tail)={vdd < 1.71 ? 0.14507 : vdd < 1.89 ? 0.27165 : 0.31623}
.nodeset v(xdut.xamp.xn)={vdd < 1.71 ? 1.36903 : vdd < 1.89 ? 1.56301 : 1.73710}
.nodeset v(xdut.xamp.xoutput.bst_n)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xoutput.bst_p)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xoutput.ccn)={vdd < 1.71 ? 0.80417 : vdd < 1.89 ? 0.89693 : 0.98717}
.nodeset v(xdut.xamp.xoutput.ccp)={vdd < 1.71 ? 0.80417 : vdd < 1.89 ? 0.89693 : 0.98717}
.nodeset v(xdut.xamp.xoutput.gnn)={vdd < 1.71 ? 0.69613 : vdd < 1.89 ? 0.65390 : 0.68070}
.nodeset v(xdut.xamp.xoutput.gnp)={vdd < 1.71 ? 0.69613 : vdd < 1.89 ? 0.65390 : 0.68070}
.nodeset v(xdut.xamp.xoutput.power_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xoutput.power_ok)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xoutput.preset_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xoutput.preset_on)={vdd < 1.71 ? -0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xp)={vdd < 1.71 ? 1.36903 : vdd < 1.89 ? 1.56301 : 1.73710}
.nodeset v(xdut.xamp.xsense.a)={vdd < 1.71 ? 0.80708 : vdd < 1.89 ? 0.89846 : 0.98858}
.nodeset v(xdut.xamp.xsense.b)={vdd < 1.71 ? 0.80708 : vdd < 1.89 ? 0.89846 : 0.98858}
.nodeset v(xdut.xamp.xsense.c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.chop_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.chop_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.connect)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.connect_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.connect_s)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.crossed)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.crossed_in)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_in_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.crossed_in_s)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.crossed_late)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_mid)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.crossed_ns)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.crossed_raw)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_s)={vdd < 1.71 ? 1.55166 : vdd < 1.89 ? 1.79999 : 1.98000}
.nodeset v(xdut.xamp.xsense.d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_in)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_in_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_in_s)={vdd < 1.71 ? 1.07071 : vdd < 1.89 ? 1.37609 : 1.45442}
.nodeset v(xdut.xamp.xsense.direct_late)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_mid)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_ns)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_raw)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_s)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.gate_a)={vdd < 1.71 ? 0.00044 : vdd < 1.89 ? 0.05384 : 0.00165}
.nodeset v(xdut.xamp.xsense.gate_b)={vdd < 1.71 ? 0.00044 : vdd < 1.89 ? 0.05384 : 0.00165}
.nodeset v(xdut.xamp.xsense.held)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.held_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.held_s1)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.held_s2)={vdd < 1.71 ? 1.55166 : vdd < 1.89 ? 1.79999 : 1.98000}
.nodeset v(xdut.xamp.xsense.held_s3)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.hold_c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.hold_d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.integrate_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.integrate_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.latch_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.latch_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.late)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.late_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.load_c)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.load_d)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.nref)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.on)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.on_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.out_x)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.out_y)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.pair_c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.pair_d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.pload)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.ref_p)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.reset)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.reset_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.reset_s)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.sa_dx)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.sa_dy)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.sa_source)={vdd < 1.71 ? 0.00014 : vdd < 1.89 ? 0.00749 : 0.00047}
.nodeset v(xdut.xamp.xsense.sa_tail)={vdd < 1.71 ? 0.15671 : vdd < 1.89 ? 0.19894 : 0.16676}
.nodeset v(xdut.xamp.xsense.sense)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.sense_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.sense_s)={vdd < 1.71 ? 0.00005 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.set_x)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.set_y)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.tail)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.vcas)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.vdd_diode)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.vdd_rep)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.vdd_vcas)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.vr)={vdd < 1.71 ? 0.35984 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xdut.xamp.xsense.x)={vdd < 1.71 ? 0.35984 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xdut.xamp.xsense.y)={vdd < 1.71 ? 0.35984 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xdut.xamp.xsense.zero)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.zero_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.zero_s)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.yn)={vdd < 1.71 ? 0.24350 : vdd < 1.89 ? 0.24798 : 0.25461}
.nodeset v(xdut.xamp.yp)={vdd < 1.71 ? 0.24350 : vdd < 1.89 ? 0.24798 : 0.25461}
