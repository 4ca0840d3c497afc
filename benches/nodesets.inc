* typed out by scripts/make_nodesets.py from the rest bench after 10 us at ss_cold, tt and ff_cold
* the supply picks the set, and at 1.62 V the cold set serves the hot corner too
.nodeset v(xdut.cm_ctrl)={vdd < 1.71 ? 0.49162 : vdd < 1.89 ? 0.79821 : 0.86973}
.nodeset v(xdut.gcn_n)={vdd < 1.71 ? 0.28860 : vdd < 1.89 ? 0.63369 : 0.70242}
.nodeset v(xdut.gcp_n)={vdd < 1.71 ? 1.00463 : vdd < 1.89 ? 0.95843 : 0.99514}
.nodeset v(xdut.sn)={vdd < 1.71 ? 0.80837 : vdd < 1.89 ? 0.89987 : 0.99002}
.nodeset v(xdut.sp)={vdd < 1.71 ? 0.80836 : vdd < 1.89 ? 0.89988 : 0.98999}
.nodeset v(xdut.xamp.gcn_p)={vdd < 1.71 ? 0.28860 : vdd < 1.89 ? 0.63369 : 0.70242}
.nodeset v(xdut.xamp.gcp_p)={vdd < 1.71 ? 1.00463 : vdd < 1.89 ? 0.95843 : 0.99514}
.nodeset v(xdut.xamp.m_n)={vdd < 1.71 ? 0.39361 : vdd < 1.89 ? 0.65968 : 0.75499}
.nodeset v(xdut.xamp.m_p)={vdd < 1.71 ? 0.39361 : vdd < 1.89 ? 0.65968 : 0.75499}
.nodeset v(xdut.xamp.naux)={vdd < 1.71 ? 0.67510 : vdd < 1.89 ? 0.62568 : 0.65754}
.nodeset v(xdut.xamp.nbias)={vdd < 1.71 ? 0.69885 : vdd < 1.89 ? 0.65177 : 0.67837}
.nodeset v(xdut.xamp.ncas)={vdd < 1.71 ? 0.88669 : vdd < 1.89 ? 0.87175 : 0.88777}
.nodeset v(xdut.xamp.o1n)={vdd < 1.71 ? 0.54700 : vdd < 1.89 ? 0.87160 : 0.95131}
.nodeset v(xdut.xamp.o1p)={vdd < 1.71 ? 0.54702 : vdd < 1.89 ? 0.87160 : 0.95130}
.nodeset v(xdut.xamp.paux)={vdd < 1.71 ? 0.44367 : vdd < 1.89 ? 0.72976 : 0.80709}
.nodeset v(xdut.xamp.pbias)={vdd < 1.71 ? 0.46655 : vdd < 1.89 ? 0.76695 : 0.84300}
.nodeset v(xdut.xamp.pcas)={vdd < 1.71 ? 0.28215 : vdd < 1.89 ? 0.54002 : 0.60954}
.nodeset v(xdut.xamp.vbn)={vdd < 1.71 ? 0.69952 : vdd < 1.89 ? 0.65390 : 0.68059}
.nodeset v(xdut.xamp.vpre)={vdd < 1.71 ? 0.55176 : vdd < 1.89 ? 0.87293 : 0.95271}
.nodeset v(xdut.xamp.vref_hi)={vdd < 1.71 ? 1.36355 : vdd < 1.89 ? 1.55828 : 1.73135}
.nodeset v(xdut.xamp.vref_lo)={vdd < 1.71 ? 0.24595 : vdd < 1.89 ? 0.25106 : 0.25784}
.nodeset v(xdut.xamp.xauxn.d1)={vdd < 1.71 ? 1.40560 : vdd < 1.89 ? 1.52854 : 1.71576}
.nodeset v(xdut.xamp.xauxn.fnn)={vdd < 1.71 ? 1.40677 : vdd < 1.89 ? 1.52909 : 1.71715}
.nodeset v(xdut.xamp.xauxn.fnp)={vdd < 1.71 ? 1.40677 : vdd < 1.89 ? 1.52909 : 1.71715}
.nodeset v(xdut.xamp.xauxn.gs)={vdd < 1.71 ? 0.68396 : vdd < 1.89 ? 0.63802 : 0.66886}
.nodeset v(xdut.xamp.xauxn.p)={vdd < 1.71 ? 0.60716 : vdd < 1.89 ? 0.81250 : 0.93305}
.nodeset v(xdut.xamp.xauxn.qn)={vdd < 1.71 ? 1.13071 : vdd < 1.89 ? 1.01243 : 1.11570}
.nodeset v(xdut.xamp.xauxn.qp)={vdd < 1.71 ? 1.13071 : vdd < 1.89 ? 1.01243 : 1.11570}
.nodeset v(xdut.xamp.xauxn.rcn)={vdd < 1.71 ? 0.28860 : vdd < 1.89 ? 0.63369 : 0.70242}
.nodeset v(xdut.xamp.xauxn.rcp)={vdd < 1.71 ? 0.28860 : vdd < 1.89 ? 0.63369 : 0.70242}
.nodeset v(xdut.xamp.xauxn.tn)={vdd < 1.71 ? 0.11529 : vdd < 1.89 ? 0.14119 : 0.13605}
.nodeset v(xdut.xamp.xauxn.tp)={vdd < 1.71 ? 0.11529 : vdd < 1.89 ? 0.14119 : 0.13605}
.nodeset v(xdut.xamp.xauxp.d1)={vdd < 1.71 ? 0.16146 : vdd < 1.89 ? 0.19579 : 0.18070}
.nodeset v(xdut.xamp.xauxp.fnn)={vdd < 1.71 ? 0.16440 : vdd < 1.89 ? 0.19572 : 0.18033}
.nodeset v(xdut.xamp.xauxp.fnp)={vdd < 1.71 ? 0.16440 : vdd < 1.89 ? 0.19572 : 0.18033}
.nodeset v(xdut.xamp.xauxp.gs)={vdd < 1.71 ? 0.49295 : vdd < 1.89 ? 0.81249 : 0.87684}
.nodeset v(xdut.xamp.xauxp.p)={vdd < 1.71 ? 1.40438 : vdd < 1.89 ? 1.28953 : 1.40254}
.nodeset v(xdut.xamp.xauxp.qn)={vdd < 1.71 ? 0.58688 : vdd < 1.89 ? 0.52778 : 0.57259}
.nodeset v(xdut.xamp.xauxp.qp)={vdd < 1.71 ? 0.58688 : vdd < 1.89 ? 0.52778 : 0.57259}
.nodeset v(xdut.xamp.xauxp.rcn)={vdd < 1.71 ? 1.00463 : vdd < 1.89 ? 0.95843 : 0.99514}
.nodeset v(xdut.xamp.xauxp.rcp)={vdd < 1.71 ? 1.00463 : vdd < 1.89 ? 0.95843 : 0.99514}
.nodeset v(xdut.xamp.xauxp.tn)={vdd < 1.71 ? 1.47872 : vdd < 1.89 ? 1.63337 : 1.80826}
.nodeset v(xdut.xamp.xauxp.tp)={vdd < 1.71 ? 1.47872 : vdd < 1.89 ? 1.63337 : 1.80826}
.nodeset v(xdut.xamp.xauxp.vc2)={vdd < 1.71 ? 1.43554 : vdd < 1.89 ? 1.31873 : 1.39954}
.nodeset v(xdut.xamp.xauxp.vm)={vdd < 1.71 ? 0.60349 : vdd < 1.89 ? 0.54614 : 0.58891}
.nodeset v(xdut.xamp.xbias.core_n1)={vdd < 1.71 ? 0.15927 : vdd < 1.89 ? 0.18583 : 0.17720}
.nodeset v(xdut.xamp.xbias.core_n2)={vdd < 1.71 ? 0.20262 : vdd < 1.89 ? 0.24124 : 0.22551}
.nodeset v(xdut.xamp.xbias.core_p1)={vdd < 1.71 ? 1.46659 : vdd < 1.89 ? 1.61238 : 1.78510}
.nodeset v(xdut.xamp.xbias.core_p2)={vdd < 1.71 ? 1.46543 : vdd < 1.89 ? 1.61300 : 1.78588}
.nodeset v(xdut.xamp.xbias.core_source)={vdd < 1.71 ? 0.04566 : vdd < 1.89 ? 0.05507 : 0.04719}
.nodeset v(xdut.xamp.xbias.en_buf)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xbias.en_n)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xbias.hi_diode)={vdd < 1.71 ? 0.47821 : vdd < 1.89 ? 0.77800 : 0.85654}
.nodeset v(xdut.xamp.xbias.hi_head)={vdd < 1.71 ? 1.60534 : vdd < 1.89 ? 1.78829 : 1.96963}
.nodeset v(xdut.xamp.xbias.hi_link)={vdd < 1.71 ? 0.48210 : vdd < 1.89 ? 0.78445 : 0.86002}
.nodeset v(xdut.xamp.xbias.lo_diode)={vdd < 1.71 ? 0.65334 : vdd < 1.89 ? 0.60281 : 0.63485}
.nodeset v(xdut.xamp.xbias.lo_foot)={vdd < 1.71 ? 0.00253 : vdd < 1.89 ? 0.00306 : 0.00227}
.nodeset v(xdut.xamp.xbias.lo_link)={vdd < 1.71 ? 0.68893 : vdd < 1.89 ? 0.70231 : 0.72294}
.nodeset v(xdut.xamp.xbias.lo_top)={vdd < 1.71 ? 0.72947 : vdd < 1.89 ? 0.70606 : 0.72482}
.nodeset v(xdut.xamp.xbias.ncas_diode)={vdd < 1.71 ? 0.72096 : vdd < 1.89 ? 0.67174 : 0.70038}
.nodeset v(xdut.xamp.xbias.pcas_diode)={vdd < 1.71 ? 0.48903 : vdd < 1.89 ? 0.79215 : 0.86052}
.nodeset v(xdut.xamp.xbias.start)={vdd < 1.71 ? 0.00074 : vdd < 1.89 ? 0.00126 : 0.00181}
.nodeset v(xdut.xamp.xbias.start_pull)={vdd < 1.71 ? 1.45842 : vdd < 1.89 ? 1.58009 : 1.73787}
.nodeset v(xdut.xamp.xcmfb.cmm)={vdd < 1.71 ? 0.49565 : vdd < 1.89 ? 0.79855 : 0.86972}
.nodeset v(xdut.xamp.xcmfb.dsense)={vdd < 1.71 ? 0.49969 : vdd < 1.89 ? 0.79888 : 0.86971}
.nodeset v(xdut.xamp.xcmfb.tail)={vdd < 1.71 ? 0.12660 : vdd < 1.89 ? 0.24866 : 0.29619}
.nodeset v(xdut.xamp.xcmfb.vcms)={vdd < 1.71 ? 0.80675 : vdd < 1.89 ? 0.89975 : 0.99001}
.nodeset v(xdut.xamp.xdac.bleed_n)={vdd < 1.71 ? 1.59656 : vdd < 1.89 ? 1.77151 : 1.95551}
.nodeset v(xdut.xamp.xdac.bleed_p)={vdd < 1.71 ? 1.59656 : vdd < 1.89 ? 1.77151 : 1.95551}
.nodeset v(xdut.xamp.xdac.casg)={vdd < 1.71 ? 0.14645 : vdd < 1.89 ? 0.31336 : 0.45208}
.nodeset v(xdut.xamp.xdac.d0)={vdd < 1.71 ? 1.34303 : vdd < 1.89 ? 1.41004 : 1.64452}
.nodeset v(xdut.xamp.xdac.d1)={vdd < 1.71 ? 1.34311 : vdd < 1.89 ? 1.41010 : 1.64456}
.nodeset v(xdut.xamp.xdac.d2)={vdd < 1.71 ? 1.34340 : vdd < 1.89 ? 1.40993 : 1.64521}
.nodeset v(xdut.xamp.xdac.d3)={vdd < 1.71 ? 1.34357 : vdd < 1.89 ? 1.41046 : 1.64483}
.nodeset v(xdut.xamp.xdac.d4)={vdd < 1.71 ? 1.34410 : vdd < 1.89 ? 1.41088 : 1.64514}
.nodeset v(xdut.xamp.xdac.d5)={vdd < 1.71 ? 1.34538 : vdd < 1.89 ? 1.41150 : 1.64638}
.nodeset v(xdut.xamp.xdac.d6)={vdd < 1.71 ? 1.34734 : vdd < 1.89 ? 1.41338 : 1.64703}
.nodeset v(xdut.xamp.xdac.d7)={vdd < 1.71 ? 1.35107 : vdd < 1.89 ? 1.41626 : 1.64929}
.nodeset v(xdut.xamp.xdac.d8)={vdd < 1.71 ? 1.35777 : vdd < 1.89 ? 1.42130 : 1.65354}
.nodeset v(xdut.xamp.xdac.d9)={vdd < 1.71 ? 1.36954 : vdd < 1.89 ? 1.43004 : 1.66141}
.nodeset v(xdut.xamp.xdac.dh)={vdd < 1.71 ? 1.34309 : vdd < 1.89 ? 1.40969 : 1.64503}
.nodeset v(xdut.xamp.xdac.div)={vdd < 1.71 ? 1.48200 : vdd < 1.89 ? 1.63230 : 1.84064}
.nodeset v(xdut.xamp.xdac.gate)={vdd < 1.71 ? 0.52296 : vdd < 1.89 ? 0.83084 : 0.89563}
.nodeset v(xdut.xamp.xdac.join_n)={vdd < 1.71 ? 1.34288 : vdd < 1.89 ? 1.40993 : 1.64443}
.nodeset v(xdut.xamp.xdac.join_p)={vdd < 1.71 ? 1.34301 : vdd < 1.89 ? 1.40963 : 1.64499}
.nodeset v(xdut.xamp.xdac.ota_mirror)={vdd < 1.71 ? 0.72660 : vdd < 1.89 ? 0.67662 : 0.70474}
.nodeset v(xdut.xamp.xdac.ota_out)={vdd < 1.71 ? 1.03695 : vdd < 1.89 ? 0.99127 : 1.02683}
.nodeset v(xdut.xamp.xdac.ota_tail)={vdd < 1.71 ? 1.43746 : vdd < 1.89 ? 1.38528 : 1.50478}
.nodeset v(xdut.xamp.xdac.pon_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xdac.rtop)={vdd < 1.71 ? 0.24356 : vdd < 1.89 ? 0.24825 : 0.25526}
.nodeset v(xdut.xamp.xdac.t0_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t1_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t2_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xdac.t3_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t4_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t5_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xdac.t6_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t7_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t8_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xdac.t9_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xdac.t_half_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xdac.u5a)={vdd < 1.71 ? 1.58288 : vdd < 1.89 ? 1.75465 : 1.94152}
.nodeset v(xdut.xamp.xdac.u5b)={vdd < 1.71 ? 1.60523 : vdd < 1.89 ? 1.78189 : 1.96465}
.nodeset v(xdut.xamp.xdac.u6)={vdd < 1.71 ? 1.59756 : vdd < 1.89 ? 1.77269 : 1.95660}
.nodeset v(xdut.xamp.xdac.u7)={vdd < 1.71 ? 1.59732 : vdd < 1.89 ? 1.77247 : 1.95633}
.nodeset v(xdut.xamp.xdac.udiva)={vdd < 1.71 ? 1.58466 : vdd < 1.89 ? 1.75693 : 1.94353}
.nodeset v(xdut.xamp.xdac.udivb)={vdd < 1.71 ? 1.60590 : vdd < 1.89 ? 1.78275 : 1.96540}
.nodeset v(xdut.xamp.xinput.cm1)={vdd < 1.71 ? 0.39361 : vdd < 1.89 ? 0.65968 : 0.75499}
.nodeset v(xdut.xamp.xinput.dn)={vdd < 1.71 ? 0.65946 : vdd < 1.89 ? 0.61444 : 0.64296}
.nodeset v(xdut.xamp.xinput.dp)={vdd < 1.71 ? 0.65946 : vdd < 1.89 ? 0.61444 : 0.64296}
.nodeset v(xdut.xamp.xinput.preset_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xinput.preset_on)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xinput.tail)={vdd < 1.71 ? 0.14641 : vdd < 1.89 ? 0.27286 : 0.31719}
.nodeset v(xdut.xamp.xn)={vdd < 1.71 ? 1.36994 : vdd < 1.89 ? 1.56310 : 1.73624}
.nodeset v(xdut.xamp.xoutput.bst_n)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xoutput.bst_p)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xoutput.ccn)={vdd < 1.71 ? 0.80673 : vdd < 1.89 ? 0.89976 : 0.98998}
.nodeset v(xdut.xamp.xoutput.ccp)={vdd < 1.71 ? 0.80675 : vdd < 1.89 ? 0.89974 : 0.99004}
.nodeset v(xdut.xamp.xoutput.gnn)={vdd < 1.71 ? 0.69666 : vdd < 1.89 ? 0.65390 : 0.68059}
.nodeset v(xdut.xamp.xoutput.gnp)={vdd < 1.71 ? 0.69665 : vdd < 1.89 ? 0.65390 : 0.68059}
.nodeset v(xdut.xamp.xoutput.power_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xoutput.power_ok)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xoutput.preset_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xoutput.preset_on)={vdd < 1.71 ? -0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xp)={vdd < 1.71 ? 1.36994 : vdd < 1.89 ? 1.56310 : 1.73624}
.nodeset v(xdut.xamp.xsense.a)={vdd < 1.71 ? 0.80836 : vdd < 1.89 ? 0.89988 : 0.98999}
.nodeset v(xdut.xamp.xsense.b)={vdd < 1.71 ? 0.80837 : vdd < 1.89 ? 0.89987 : 0.99002}
.nodeset v(xdut.xamp.xsense.blank)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.blank_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.blank_s1)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.blank_s2)={vdd < 1.71 ? 1.06506 : vdd < 1.89 ? 1.37608 : 1.45441}
.nodeset v(xdut.xamp.xsense.blank_s3)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.c)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.chop_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.chop_buf)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.connect)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.connect_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.connect_s)={vdd < 1.71 ? 0.12680 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.crossed)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.crossed_in)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_in_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.crossed_in_s)={vdd < 1.71 ? 0.26821 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.crossed_late)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_mid)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.crossed_ns)={vdd < 1.71 ? 0.24857 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.crossed_nt)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_raw)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.crossed_s)={vdd < 1.71 ? 1.51116 : vdd < 1.89 ? 1.79999 : 1.98000}
.nodeset v(xdut.xamp.xsense.d)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.delay_a)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.delay_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_in)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_in_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_in_s)={vdd < 1.71 ? 1.05620 : vdd < 1.89 ? 1.37607 : 1.45440}
.nodeset v(xdut.xamp.xsense.direct_late)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_mid)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_ns)={vdd < 1.71 ? -0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_nt)={vdd < 1.71 ? -0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.direct_raw)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.direct_s)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.gate_a)={vdd < 1.71 ? 0.01938 : vdd < 1.89 ? 0.04235 : 0.00088}
.nodeset v(xdut.xamp.xsense.gate_b)={vdd < 1.71 ? 0.02017 : vdd < 1.89 ? 0.04235 : 0.00088}
.nodeset v(xdut.xamp.xsense.held)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.held_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.held_s1)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.held_s2)={vdd < 1.71 ? 1.48273 : vdd < 1.89 ? 1.79999 : 1.98000}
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
.nodeset v(xdut.xamp.xsense.pair_c)={vdd < 1.71 ? 0.00876 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.pair_d)={vdd < 1.71 ? 0.00849 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.pload)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.ramp_a)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.ramp_a_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.ramp_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.ramp_b_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.ref_p)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.reset)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.reset_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.reset_s)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.sa_dx)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.sa_dy)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.sa_source)={vdd < 1.71 ? 0.03346 : vdd < 1.89 ? 0.00285 : 0.00023}
.nodeset v(xdut.xamp.xsense.sa_tail)={vdd < 1.71 ? 0.15299 : vdd < 1.89 ? 0.17598 : 0.14598}
.nodeset v(xdut.xamp.xsense.sense)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.sense_b)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.sense_s)={vdd < 1.71 ? 0.18562 : vdd < 1.89 ? 0.01307 : 0.00026}
.nodeset v(xdut.xamp.xsense.set_x)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.set_y)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.slow_a)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.slow_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.tail)={vdd < 1.71 ? 0.04184 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.vcas)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.vdd_diode)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.vdd_rep)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.vdd_vcas)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.vr)={vdd < 1.71 ? 0.36733 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xdut.xamp.xsense.x)={vdd < 1.71 ? 0.36733 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xdut.xamp.xsense.y)={vdd < 1.71 ? 0.36733 : vdd < 1.89 ? 0.22105 : 0.32130}
.nodeset v(xdut.xamp.xsense.zero)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.xsense.zero_b)={vdd < 1.71 ? 0.00000 : vdd < 1.89 ? 0.00000 : 0.00000}
.nodeset v(xdut.xamp.xsense.zero_s)={vdd < 1.71 ? 1.62000 : vdd < 1.89 ? 1.80000 : 1.98000}
.nodeset v(xdut.xamp.yn)={vdd < 1.71 ? 0.24336 : vdd < 1.89 ? 0.24800 : 0.25516}
.nodeset v(xdut.xamp.yp)={vdd < 1.71 ? 0.24336 : vdd < 1.89 ? 0.24800 : 0.25516}
